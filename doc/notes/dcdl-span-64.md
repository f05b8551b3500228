# Coarse span around code 64

Calibration enables injection at coarse code 64 and walks from there in strides of four codes. The first enable can leave the zero of early anywhere within half a ring period (±250 ps at 2.0 GHz), with up to 40 ps of static phase error on top, so the line must reach 310 ps on each side of code 64 at every corner. The dcdl bench prints this as span64_ps, twice the shorter of delay(127) - delay(64) and delay(64) - delay(0), and the row delay_span_64 holds it to at least 620 ps.

## Failure

With a unit load of 0.75 µm × 1 µm the whole coarse span at fast was 615 ps, so the span around code 64 was about 610 ps, short of the 620 ps that the calibration walk needs. The delay_span row (500 ps over all 128 codes) did not show this.

## Fix

The gate of every coarse unit is now 0.82 µm × 1 µm, which adds about 6% to the span and 12% to the largest step. The fine units are unchanged.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| span around code 64, span64_ps | 829.6 | 1164.4 | 650.0 | at least 620 |
| coarse span, span_ps | 836.3 | 1174.1 | 654.0 | at least 500 |
| largest coarse step, step_max_ps | 8.13 | 10.45 | 7.24 | at most 12 |
| smallest coarse step, step_min_ps | 5.38 | 8.73 | 3.92 | above 0 |
| largest fine step, fine_step_max_ps | 1.39 | 1.84 | 1.08 | at most 2 at slow |
| fine span less the largest coarse step, fine_cover_ps | 0.91 | 1.84 | -0.24 | at least 0 |

Figures from the dcdl bench on the schematic, `signoff sim signoff/jamclk.toml dcdl --corner C --samples 0 -j 1` (runs/dcdl.*.txt).

At fast the fine span (7.01 ps) falls 0.24 ps short of the largest coarse step (7.24 ps, from code 79 to 80, where segment 5 replaces fifteen binary units), so the fine code no longer covers every coarse step there, as the architecture's budget for the delay line asks. Before the change the largest step at fast was 5.90 ps. The coarse steps are resolved to about 0.5 ps by the bench. This is not a row of the specification and is listed as open; widening the fine unit would bring the largest fine step at slow (1.84 ps) close to its 2 ps limit.

