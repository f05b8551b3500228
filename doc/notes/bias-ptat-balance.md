# Bias tap temperature balance

The tap vt is a fraction of an npn13G2 base-emitter voltage plus a share of the beta-multiplier current, and the unit current is vt over the rsil replica. With 20 uA of beta-multiplier current into the tap, I_u times R_rsil came out at 0.239 V (tt), 0.256 V (slow) and 0.230 V (fast), a spread of 5.3%, because the PTAT share was too strong.

The balance needs the PTAT term at about 0.3 times the divider ratio, that is an injected current times the upper divider resistor of about 0.3 V. The injection was cut to 10 uA (xmt, two units) with the 26.8 kohm upper resistor, and the lower resistor was raised to 33.5 um so that vt stays at 0.25 V. The spread is now 0.7%.
