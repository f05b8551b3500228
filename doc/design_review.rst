Design review
=============

The plan in the architecture was checked before any circuit work by working concrete cases through it at the worst corner, and every fault that could be shown is listed below with the fix that the plan now carries and the test or run that covers it.
The ring, injection, delay-line, divider, pump, bias, supply-ramp and loop benches run at the typical, slow and fast corners in CI. Every transient bounds its largest step at 50 steps a cycle of its fastest clock, which keeps the npn13G2 self-heating nodes from stopping whole-chip runs with a NaN (doc/notes/time-step-self-heating.md).
The model and logic benches are later work, so every case that needs them is still pending.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 27 17 15

   * - no.
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - The ring range was set at typical only. rsil spreads from 6.02 to 7.98 Ω/sq with +3100 ppm/K and cap_cmim by ±10 %, so the load product is 0.68 times typical at fast and 1.49 times at slow. A typical range of 1.7 to 5.3 GHz then misses 2.0 GHz at fast and 4.0 GHz at slow.
     - serious
     - The typical schematic covers 1.2 to 6.6 GHz in 32 geometric bands. div23 counts to 1.2 times the fast-corner top (about 13 GHz) and div4 to 170 MHz (the architecture, sections Ring and Blocks).
     - ring bench (range_low, range_high), divider bench (divider_speed), crossing runs
     - ring bench meets both range rows at all three corners with the output injection in ilro (1.11 to 6.67 GHz at typical, 0.73 to 4.47 GHz at slow, 1.72 to 9.51 GHz at fast). The divider bench counts 16, 32 and 63 at 5 GHz at all three corners. The crossing runs are later work.
   * - 2
     - Tail current hardly tunes an rsil-loaded CML stage, because its delay stays near 0.69 R_L C_L at any current. k comes out at 0.02 to 0.05 /V against the 0.25 to 0.6 /V needed, and a 3:1 tail range drives the swing to 600 to 890 mV at slow, which forward-biases the base-collector junctions.
     - serious
     - Each tail is fixed and proportional to 1/R_rsil, which keeps the swing near 300 mV. vtoi steers a share of the tail into a cross-coupled pair on the same loads. k is measured per band and must stay within 2.4:1 (the architecture, section Ring).
     - ring bench prints k per band and the swing, and the model reads k
     - k is 0.87 to 0.98 /V at typical and 0.75 to 1.10 /V over all corners (ratio well inside 2.4:1). The model bench is later work.
   * - 3
     - At α = 0.4 the peak pull at 4.0 GHz is 8 ps (0.1 %), well short of the 20 ps that a ±0.25 % locking range needs. With α near 1, a search that ends one 12 ps coarse step away gives −26 dBc, since early alone cannot tell which neighbour is nearer.
     - serious
     - Injection is sized by peak pull, with α about 1 and under 1.8 at the strongest corner and ib_inj taken from the tail reference. A 3-bit fine code of at most 2 ps at slow is searched last. The spur budget is 20 log10(α f_out ε) with ε about 2 ps, which is −42 dBc (the architecture, section Loop).
     - injlock bench (injection_range), dcdl bench fine step and span, loop bench ref_spur through the spur extraction, whose sawtooth case checks the 20 log10 form
     - The delay line meets its rows at all three corners (coarse step at most 9.75 ps, span at least 615 ps, fine step at most 1.84 ps). With current pulsed into the stage 1 output through a cascode, the peak pull with pulses 8 ns apart is 37.7 ps at typical, 41.9 ps at slow and 22.6 ps at fast, so injection_range is met at every corner (0.28 % at fast, the weakest). alpha by the output-site formula is 0.57 to 1.05.
   * - 4
     - The transistor loop in CI cannot settle from the model's presets. A two-point fit of f(vctrl) misses by up to 2.2 %, outside the locking range, and the model's dcode misses by 15 to 50 ps (−22 to −32 dBc). Forty cycles at about 12 ms a time step neither absorb this nor show 64 cycles of inwin.
     - serious
     - The two-run form is used from the start. vctrl is trimmed by a short open-loop secant on the transistor ring to a third of the locking range, and dcode is corrected from one short transistor run with hold on. Ten transistor cycles, started in lock, show the count, the sign of the correction, the spur, the power and the swing (the architecture, section Verification).
     - loop bench (lock_tt, lock, ref_spur), full transistor settling at typical as a recorded make target
     - loop bench built in this two-run form, with a free run of the whole deck that trims vctrl once more and places dcode. lock_tt is met at typical (32 ring cycles in every reference cycle, 5.5 ps and then 19.5 ps of follow after a 20 ps step). At slow the whole deck's ring stays 0.12 % off its target and slips, and at fast the follow reaches 30.07 ps, so lock is pending there. The full transistor settling runs at typical lock after 8 cycles (N = 32) and 14 cycles (N = 16).
   * - 5
     - Finding the locking range by bisection costs about 14 ilro runs of 4 minutes, about an hour a corner, and the model and loop benches repeated every block bench. The total is far over the time CI allows.
     - serious
     - injlock uses one phase-response transient and two confirming runs. The model and loop benches run only the fits they need, and every bench has a CPU budget (the architecture, section Budgets).
     - CPU time of each bench, recorded with its figures at each landing
     - CPU times are recorded in the runs folder. The whole deck takes about 42 ms a time step with KLU against 53 ms with the sparse solver (runs/loop-solver.tt.txt). The model bench is later work.
   * - 6
     - A plain binary band search can land one spacing plus 1.6 % from the target, beyond the 5.6 % reach at slow, and rsil's −0.31 %/K drift rails vctrl within about 15 K. Acquire had no timeout, fallback had no way back to the band search, and a late vcc made every count zero, so the top band was chosen.
     - serious
     - The nearer of two neighbouring bands is kept after one extra count, and the reach budget is about 12 % each way. Acquire restarts the band search after 12 µs and sets band_fail on a second failure. The bias step ends only once div4 has toggled, and the vctrl window comparators start a band step in the run state (the architecture, sections Ring and Sequences).
     - logic bench cases with a late vcc, an acquire timeout and vctrl out of its window, and a model case with a temperature ramp
     - later work (logic and model benches)
   * - 7
     - The div4 count was read 32 ns after its enable fell, with one or two increments at 31 MHz still pending, and the binary count crossed domains unsynchronised, so 63 to 64 could read as 127 or 0. One misread sends the search 8 bands away.
     - serious
     - A done toggle returns from the div4 domain through two flops, and the count is read only after it (the architecture, section Sequences).
     - logic bench case with random div4 phase and frequency, and the Icarus reset test
     - later work (logic bench)
   * - 8
     - lv devices exceed their 1.6 V rating from vcc. The lv drain in vtoi sat at vcc − V_SG, 1.73 to 1.88 V at fast, and a floating band-switch drain rose to about 2 V through cap_cmim while vcc ramped.
     - serious
     - sg13_hv cascodes are placed above every lv device that faces vcc, and every band-switch drain has an rppd bleed to ground (the architecture, sections Blocks and Ring).
     - every bench prints the largest terminal voltage of each device, and the rating test holds them to the kit's ratings, including a supply-ramp run
     - the loop bench holds every device to its rating over the ten transistor cycles, and the ramp bench does the same while vcc ramps before vdd. No lv or hv device is over its rating in operation at typical. In the ramp one kit flip-flop device reaches 1.655 V at fast, and npn13G2 tail and bias devices sit above 1.6 V vce while their bias lines are still down (doc/notes/npn-vce-rating.md), so those rows are pending.
   * - 9
     - A bang-bang tracking pulse of 5 fC on C2 kicks vctrl by 0.78 mV, which is 3.1e-4 of frequency or about 9 ps of phase. It leaves ±1 ps of dither and sidebands of −39 to −41 dBc at ±62.5 MHz.
     - moderate
     - A tracking source of about I_cp/16 drives the C1 node (vint) directly, which moves the frequency by about 1e-6 a pulse (the architecture, section Loop).
     - loop bench spur over the first four harmonics of the reference and of half the reference, and the model's spur
     - the loop bench's spur covers the half-reference offsets. The model bench is later work.
   * - 10
     - When the reference stops in fallback or acquire, the detector's down output stays high and discharges vctrl in about 4 µs while lock stays set.
     - moderate
     - A missing-reference counter in the div4 domain asserts hold, clears lock and sets ref_lost (the architecture, section Sequences).
     - logic bench case with the reference stopped
     - later work (logic bench)
   * - 11
     - The calibration walk stepped from coarse code 124 to 128, which wraps to 0 in 7 bits and moves the injection by about 500 ps.
     - moderate
     - The next code is checked against 0 to 127 before each step, and cal_fail is set at either end (the architecture, section Sequences).
     - logic bench case with the zero of early beyond the span
     - later work (logic bench)
   * - 12
     - A 4-bit binary band bank has a 10.4 % step at the top, so the top overlap falls to 1.2 % at k = 0.25 /V over 0.44 V of control.
     - moderate
     - Geometric band units are decoded from a 5-bit code (the architecture, section Ring).
     - ring bench (band_overlap)
     - smallest overlap 47 % (slow) to 50 % (typical) at the ring bench.

Second reading
--------------

A second reading of the plan found four more cases. The fix for the second is part of the loop bench. The other three are rules entered for the logic, which is not built yet, so they are listed as pending until the logic bench shows them.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 27 17 15

   * - no.
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - Tracking and calibration share the early/late flop. When the delay line drifts after calibration, the ring follows the moved injection instant and tracking pulls its free-running frequency away from N f_ref until div lines up with ref again. The drift is then held as a detuning, with a standing offset between ring and injection and a reference spur, and nothing starts a new calibration.
     - serious
     - Tracking must never hold a delay drift. The logic will repeat calibration from a fresh PLL acquisition (injection off, pump on the detector), which removes the detuning before the code is searched again. The interval, in reference cycles, is chosen from the delay line's drift over temperature on the dcdl bench.
     - logic bench case with the delay drifting after calibration, and the model's spur before and after the repeated calibration
     - pending (logic not built)
   * - 2
     - Every loop row passes with the pump's polarity reversed. The transistor loop runs with injection on, where the detector's pulses never reach the pump, so the pump's sign is never exercised.
     - serious
     - The loop bench's settling run starts with injection off and a frequency offset and must lock through the transistor pump. Then, with tracking on and a known detuning, vint must move in the direction that removes it.
     - loop bench settling run (lock_tt, lock)
     - the settling run locks through the transistor pump with injection off at every corner. With injection and tracking on and a detuning of each sign, vint moves the right way at typical and slow and the wrong way at fast, with a tracking share far below its design (doc/notes/loop-settling-run.md). No planted fault with the polarity swapped has been run yet. The fast corner and the tracking charge are listed as pending
   * - 3
     - Fallback has no drift or lock supervision. As the temperature changes, vctrl runs into a rail and the clock leaves N f_ref while lock stays set.
     - serious
     - In fallback the logic will watch vctrl's window and the lock window as in the run state. vlo or vhi for 16 cycles steps the band toward the centre by the rule of case 4 and acquires again, and inwin low on 4 of 8 cycles clears lock until 64 consecutive cycles in the window set it again.
     - logic bench case in fallback with vctrl leaving its window and with lock lost, and a model case in fallback with a temperature ramp
     - pending (logic not built)
   * - 4
     - An ordinary band step during warm-up overspeeds the fabric by about 5 %. As the die warms the ring slows, vctrl climbs to vhi and the band steps up. At the same vctrl the new band runs one spacing (about 5.5 %) faster, so the live clock runs above N f_ref until the loop pulls it back.
     - serious
     - Before a step to a higher band the logic will preset vctrl to vdd/2 and step the band only once vctrl has settled there. The reach of each band from vdd/2 (about 12 %) exceeds the band spacing, so the new band starts below the present frequency and the loop pulls it up from below. A step to a lower band keeps vctrl and slows the clock at once.
     - model case with a temperature ramp through an upward band step, which records the clock's peak frequency across the step and the overshoot of the acquisition after it, and a logic bench case that checks the preset before every upward step
     - pending (logic not built)
