Design review
=============

The plan in the architecture was checked before any circuit work by working concrete cases through it at the worst corner, and every fault that could be shown is listed below with the fix that the plan now carries and the test or run that covers it.
The ring, injection, delay-line, divider, pump, bias, supply-ramp and loop benches run at the typical, slow and fast corners in CI. Every transient bounds its largest step at 50 steps a cycle of its fastest clock, which keeps the npn13G2 self-heating nodes from stopping whole-chip runs with a NaN (doc/notes/time-step-self-heating.md).
The logic bench runs the RTL in Icarus, and the model bench runs the loop model with the logic at the three corners.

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
     - ring bench meets both range rows at all three corners with the output injection in ilro (1.11 to 6.67 GHz at typical, 0.73 to 4.47 GHz at slow, 1.72 to 9.51 GHz at fast). The divider bench counts 16, 32 and 63 at 5 GHz at all three corners. The crossing runs are recorded in runs/crossing.txt.
   * - 2
     - Tail current hardly tunes an rsil-loaded CML stage, because its delay stays near 0.69 R_L C_L at any current. k comes out at 0.02 to 0.05 /V against the 0.25 to 0.6 /V needed, and a 3:1 tail range drives the swing to 600 to 890 mV at slow, which forward-biases the base-collector junctions.
     - serious
     - Each tail is fixed and proportional to 1/R_rsil, which keeps the swing near 300 mV. vtoi steers a share of the tail into a cross-coupled pair on the same loads. k is measured per band and must stay within 2.4:1 (the architecture, section Ring).
     - ring bench prints k per band and the swing, and the model reads k
     - k is 0.87 to 0.98 /V at typical and 0.75 to 1.10 /V over all corners (ratio well inside 2.4:1). The model bench fits k per band at each corner and runs the loop model from it.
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
     - loop bench built in this two-run form, with a free run of the whole deck that trims vctrl once more and places dcode. In the CI run of f015b25 the loop locks at typical and slow (32 ring cycles in every reference cycle; 8.2 ps and then 21.1 ps of follow after a 20 ps step at typical, 4.2 ps and 17.6 ps at slow), and at fast the ten cycles follow by 5.4 ps and then 30.5 ps, just over the sign test's 30 ps, so lock is pending there. The full transistor settling runs at typical locked after 8 cycles (N = 32) and 14 cycles (N = 16) before the ring's wire loads were raised.
   * - 5
     - Finding the locking range by bisection costs about 14 ilro runs of 4 minutes, about an hour a corner, and the model and loop benches repeated every block bench. The total is far over the time CI allows.
     - serious
     - injlock uses one phase-response transient and two confirming runs. The model and loop benches run only the fits they need, and every bench has a CPU budget (the architecture, section Budgets).
     - CPU time of each bench, recorded with its figures at each landing
     - CPU times are recorded in the runs folder, bench by bench and corner by corner for the whole CI in runs/ci-cpu.txt. The whole deck takes about 42 ms a time step with KLU against 53 ms with the sparse solver (runs/loop-solver.tt.txt). In the clean-clone CI of 2fe0a88 alone on 8 cores the loop bench took 24.7, 24.1 and 29.8 CPU-minutes at typical, slow and fast, over its 25 at fast, and the model bench 7.0, 7.3 and 8.1, within its 20, since the two benches share their transistor fits (doc/notes/loop-cpu.md).
   * - 6
     - A plain binary band search can land one spacing plus 1.6 % from the target, beyond the 5.6 % reach at slow, and rsil's −0.31 %/K drift rails vctrl within about 15 K. Acquire had no timeout, fallback had no way back to the band search, and a late vcc made every count zero, so the top band was chosen.
     - serious
     - The nearer of two neighbouring bands is kept after one extra count, and the reach budget is about 12 % each way. Acquire restarts the band search after 12 µs and sets band_fail on a second failure. The bias step ends only once div4 has toggled, and the vctrl window comparators start a band step in the run state (the architecture, sections Ring and Sequences).
     - logic bench cases with a late vcc, an acquire timeout and vctrl out of its window, and a model case with a temperature ramp
     - the logic bench passes its cases with a late vcc, an acquire timeout and vctrl leaving its window in the run state (runs/logic.txt), and the model holds lock through a warm-up at 5 K/ms at every corner (runs/model.*.txt)
   * - 7
     - The div4 count was read 32 ns after its enable fell, with one or two increments at 31 MHz still pending, and the binary count crossed domains unsynchronised, so 63 to 64 could read as 127 or 0. One misread sends the search 8 bands away.
     - serious
     - A done toggle returns from the div4 domain through two flops, and the count is read only after it (the architecture, section Sequences).
     - logic bench case with random div4 phase and frequency, and the Icarus reset test
     - the logic bench passes its case with a random div4 phase and frequency (40 counts), and the reset test finds no unknown output (runs/logic.txt)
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
     - the loop bench's spur covers the half-reference offsets. The model's spur at the end of the 5 K/ms warm-up is −59.0 to −68.9 dBc over the corners (runs/model.*.txt).
   * - 10
     - When the reference stops in fallback or acquire, the detector's down output stays high and discharges vctrl in about 4 µs while lock stays set.
     - moderate
     - A missing-reference counter in the div4 domain asserts hold, clears lock and sets ref_lost (the architecture, section Sequences).
     - logic bench case with the reference stopped
     - the logic bench passes its cases with the reference stopped in the run state and in fallback, where hold comes 254 ns after the last edge, and STATUS shows ref_lost during the outage (runs/logic.txt)
   * - 11
     - The calibration walk stepped from coarse code 124 to 128, which wraps to 0 in 7 bits and moves the injection by about 500 ps.
     - moderate
     - The next code is checked against 0 to 127 before each step, and cal_fail is set at either end (the architecture, section Sequences).
     - logic bench case with the zero of early beyond the span
     - the logic bench passes its cases where calibration cannot succeed and where the zero lies near a code end (runs/logic.txt)
   * - 12
     - A 4-bit binary band bank has a 10.4 % step at the top, so the top overlap falls to 1.2 % at k = 0.25 /V over 0.44 V of control.
     - moderate
     - Geometric band units are decoded from a 5-bit code (the architecture, section Ring).
     - ring bench (band_overlap)
     - smallest overlap 47 % (slow) to 50 % (typical) at the ring bench.

Second round
------------

A second reading of the plan worked the run-state sequences through at the worst corner and found four cases (13 to 16). The plan's fixes for them, together with the output injection site that the first transistor loop measured, were then read again and worked by hand, which found five more (17 to 21). The numbering continues that of the first round.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 27 17 15

   * - no.
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 13
     - Tracking and calibration shared the early/late flop. At N = 32 after calibration a 25 K warm-up makes div 20 ps late. Tracking then detunes the ring until early reads zero, so the injection must pull 17 ps a cycle (0.21 %, about −23 dBc), lock breaks beyond 31 ps of drift, and inwin still looks perfect.
     - serious
     - Tracking senses frequency only on gated cycles, where one injection pulse in 16 is left out at a pseudo-random place. dcode is trimmed in the background from the injected cycles, one fine step after a majority of 256 samples, with the fine code carrying into the coarse code (the architecture, sections Loop and Sequences).
     - model case with path-delay and ring drift after calibration at 5 K/ms, and the logic bench's cases on gating and the trim
     - The logic bench passes its cases on gated tracking and on the background trim, including the trim that reaches a code end and restarts calibration from 64 (runs/logic.txt). In the model with the logic, lock is held through a warm-up at 5 K/ms after calibration at all three corners, with a spur of −60.8, −59.0 and −68.9 dBc (runs/model.*.txt).
   * - 14
     - Every loop row passed with the pump's polarity reversed, because with injection on the detector's pulses never reach the pump, and a swapped tracking pair needs about 20 µs to leave the locking range.
     - serious
     - The loop bench's settling run starts with injection off and a frequency offset and must lock through the transistor pump. Then, with tracking on and a known detuning of each sign, vint must move the way that removes it.
     - loop bench settling run, and the model run with the tracking pair in both polarities
     - The settling run locks through the transistor pump with injection off at every corner. It then walks dcode with the pump on hold until div rests where the early flop decides, as calibration does, and takes half of what the map's first harmonic can pull on its narrower side as the detuning of each sign. In the clean-clone CI of 2c0810e early read late under the negative and early under the positive detuning at every corner (0 and 1 at typical and slow, 0 and 0.91 at fast), and vint moved +28.3 and −27.9 µV a cycle at typical, +32.6 and −33.6 at slow and +28.8 and −19.9 at fast. Before the walk, early read late under both signs at typical in the CI of 743b4fc (doc/notes/loop-one-run.md). The model_tracking_polarity row holds the model with the tracking pair swapped to a loss of lock, and the planted fault that swaps the pair in the pump is caught by the pump bench and by the polarity bench.
   * - 15
     - Fallback had no drift or lock supervision. Started at −40 °C in mode 1 and warmed to 27 °C, the ring slows by about 21 % against a band reach of about 12 %, while lock stays set.
     - serious
     - The loss-of-lock, vctrl-window and missing-reference watches run in fallback as in the run state. A window hit steps the band and acquires again without calibration.
     - logic bench case with drift across several bands in fallback
     - The logic bench passes its case of drift across six bands in fallback, with a peak output of 1.0083 N f_ref in its loop model (runs/logic.txt). The model case in fallback with a temperature ramp is not run yet, so the item stays pending.
   * - 16
     - A band step during warm-up put 4.2 GHz on the spine, 5.5 % over N f_ref, with lock still set, until the loop pulled it back. This happens about every 20 K.
     - serious
     - Lock is cleared and injection turned off before any band step, and vctrl is preset before a step to a faster band (see 19).
     - model with the logic: peak output frequency through a band step, at most 1.01 N f_ref (own row)
     - The logic bench checks that lock is cleared and injection is off before every band step. In the model with the logic the peak output through the band steps of a fast warm-up is 1.0114 N f_ref at typical and 1.0104 at slow, from the fallback loop overshooting as it acquires after a step to a faster band, and 1.2017 at fast, where an acquire timeout restarted the band search with lock clear (runs/model.*.txt). The row model_band_step_peak is pending.
   * - 17
     - The tracking pulse was sized at 2e-6 of frequency. The 1 MHz crossover fixes I_cp · R · k at 0.05 and the zero fixes R · C1, so 0.31 fC gives 7.5e-7 whatever k is. One pulse every 128 ns then slews 5.9e-6 per µs against the 1.55e-5 per µs of a die warming by 5 K/ms, and lock breaks after about 260 µs.
     - serious
     - About 4 fC a pulse (I_cp/2 for 300 ps), about 1e-5 of frequency, which slews more than four times faster than the drift (the architecture, section Loop).
     - pump bench prints the tracking charge of each sign, and the model case of 13 at 5 K/ms
     - The pump bench prints the tracking charge of each sign with own rows of 2 to 8 fC. It is 4.5 and 4.0 fC at typical, 5.8 and 5.5 fC at slow and 4.0 and 3.4 fC at fast, after the tracking pulse was widened and the tracking pair made half the main pair (doc/notes/pump-tracking-charge.md). The model case of 13 holds lock at 5 K/ms at every corner.
   * - 18
     - With one lock point per ring period, the first enable at code 64 can leave the zero of early anywhere within ±250 ps at 2.0 GHz, plus 40 ps of static error. A 500 ps span (3.9 ps a code) stops the upward walk at code 124, so about 11 % of cold starts at N = 16 and fast end in cal_fail.
     - serious
     - The coarse span is at least 620 ps at every corner, which is half a period, the static error and one stride on each side of code 64. The background trim stops at the code ends and restarts calibration from 64.
     - delay-line bench own row for the span around code 64, and the logic bench case with the zero near a code end
     - The dcdl bench prints the span around code 64 as an own row (delay_span_64). It is 830, 1164 and 650 ps at typical, slow and fast (runs/dcdl.*.txt). The logic bench passes its cases with the zero near a code end and with the trim reaching an end (runs/logic.txt).
   * - 19
     - The tracking pulse takes its sign from early, so nothing can command a downward slew before a faster band, and 1.5 band steps would leave the new band only 2.6 % low.
     - serious
     - preset parks vctrl at vdd/2 before a step to a faster band, so acquisition starts some 10 % low. After a write of n or a cold start the output is not valid until lock is set.
     - model with the logic: peak frequency through a band step (as 16), and the logic bench's check of the preset before every faster band
     - The logic bench checks the preset before every step to a faster band. The model with the logic misses the 1.01 N f_ref of 16, so the item stays pending with that row.
   * - 20
     - In mode 1 with auto_recal set, a reference phase hit fires the loss-of-lock watch, and the relock starts a calibration that turns injection on. After cal_fail the logic reruns a calibration that is known to fail.
     - moderate
     - auto_recal acts only in mode 0 and with cal_fail clear.
     - logic bench case with a phase hit in mode 1 and auto_recal set
     - The logic bench passes its cases with a phase hit in mode 1 and in mode 0 with auto_recal set (runs/logic.txt).
   * - 21
     - The peak-pull formula kept the tail site's α · T/(4π). With output injection it is α · T/(2π), so 44 ps at 4.0 GHz is α = 1.1 (not 2.2), 20 ps at the weakest corner is α = 0.5, and the injection bandwidth in the jitter budget is about 10 MHz.
     - moderate
     - The formula is taken per site. α stays under 1.8 (72 ps) at the strongest corner, and the jitter budget uses α = 0.5.
     - injlock bench prints α by the output-site formula, and the model's jitter estimate at the weakest corner's α
     - The injlock bench prints α by the output-site formula, 0.25, 0.28 and 0.03 at typical, slow and fast with the kit cells' extracted layouts, where the pulser's runt leaves injection_range pending (review row 36). The noise budget takes α at the lock point of each output from the model bench's pull maps (doc/noise.md). Its jitter estimates, 13.7 ps with injection and 20.5 ps in fallback at typical in the clean-clone CI of 1f893e9, miss their limits because of the noise of vtoi on the tail lines, so those rows are pending.

Third round
-----------

A review of the logic, model and corner landing found the cases 22 to 29 in the recorded runs, a .noise of vtoi and Icarus runs of the logic, and the plan's fixes for them, read once more and worked by hand, gave 30 to 35. Rows 22 to 24, 30, 31 and 35 belong to the redesign of the tuning path and the injection strength that comes next.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 27 17 15

   * - no.
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 22
     - Every stage steers its whole 1 mA tail, so k is 0.87 to 0.97 /V against the planned 0.4 /V, the fallback crossover is 2.2 MHz, and vtoi alone gives 7.3 ps with injection and 19.6 ps in fallback at typical. Its fixed current sources, npn core, split pair and hv mirrors each give 3 to 4 ps, the vctrl transconductors 0.84 ps.
     - serious
     - Steer about half of each tail from the loop, the rest from a fixed line. A larger steering core and degenerated MOS mirrors. k near 0.5 /V.
     - jitter_injection and jitter_fallback at every corner, and a .noise ranking of vtoi's devices before and after
     - Open. A first attempt (six of each stage's ten tail units steered, four on a filtered fixed line, a steering core four times larger and 0.3 V of degeneration in the input mirror) gave k of 0.56 to 0.63 /V at typical and cut vtoi's part to 2.44 ps with injection and 6.93 ps in fallback in a .noise ranking by device (7.09 and 19.1 ps before), and the model bench on it estimated 4.12, 4.94 and 4.71 ps with injection and 9.09, 12.05 and 8.08 ps in fallback at typical, slow and fast. With a bias cell and cmlbuf that were taken out again, the transistor loop missed lock at typical and slow. With main's bias and cmlbuf and 100 fallback cycles in the settling run it met lock at typical and slow (model_agreement 2.5 % and 11.6 %), but the fast corner, the model bench on those cells and a clean-clone CI have not been run, so it has not landed (doc/notes/tuning-path-attempt.md). jitter_injection and jitter_fallback stay pending at 13.7, 11.8 and 15.1 ps and 20.5, 23.2 and 18.6 ps (clean-clone CI of 1f893e9).
   * - 23
     - ib_cp spreads from 11.8 to 43.2 µA over the crossings (3.7 to 1), so with k's own spread the fallback crossover leaves the factor of two about its design value that keeps 60° of margin.
     - serious
     - ib_cp from a source whose spread, together with k's, keeps the crossover within 0.7 to 1.5 MHz.
     - model bench prints the crossover and margin at every corner and crossing
     - Open. The model bench prints the crossover and margin of the worse band at every corner, 2.21 MHz and 61.7°, 2.44 MHz and 60.1°, and 2.22 MHz and 61.7° at typical, slow and fast (clean-clone CI of 1f893e9), and the crossings are not run. A bias cell that sets ib_cp by vt over two units of the filter resistor's geometry held I_cp R_zero k within 1.34 to 1 over the corners and crossings, but the divider bench then miscounted at slow, so it was taken out (doc/notes/bias-crossings.md).
   * - 24
     - The injection pulse is five inverter delays wide, 18, 49 and 72 ps at fast, typical and slow, so α from the peak pull spreads from 0.57 to 1.10 and the weakest corner sets the jitter.
     - serious
     - The pulse width follows the ring's stage delay, so that α at the lock point stays within 0.7 to 1.3 at every corner and crossing.
     - injlock bench prints α at the lock point from a small phase step at every corner and crossing
     - Open. A pulser whose width is set by an rppd and cap_cmim delay gave α at the lock point of 0.75 to 1.09 at every corner and crossing on the injection bench, with injection_range met, but its pull is a sawtooth that the model's one-harmonic map reads at about twice that α, so it waits for a pull table in the model (doc/notes/pulser-tracking.md).
   * - 25
     - The pull map fitted five coefficients to 7 pulses. Its second harmonic (29.0 ps) exceeded its first (24.6 ps), so its steepest slope read α = 1.66 where the transistor step gave 0.41, and at slow the model moved 28 ps where the transistors moved 4.2 ps. One 4.0 GHz map served every N.
     - serious
     - At least four pulses for each fitted coefficient, one harmonic unless the residual needs two, maps at 2.0 and 4.0 GHz, and α as the slope at the lock phase.
     - model_agreement at every corner, and the loop bench prints α at the lock point beside the step's
     - The map takes 12 pulses for one harmonic and 20 for two, and every map at every corner has needed the second (doc/notes/model-pull-map.md). The model bench fits maps at 2.0 and 4.0 GHz and scales the nearer one with the ring period. The loop bench prints alpha_lock from its map beside alpha_step from the transistors (map 0.53, 1.02, 0.25 and step 0.48, 0.56, 0.27 at typical, slow and fast in the clean-clone CI of 2c0810e). model_agreement: 6.9 %, 8.0 %, 32.6 % at typical, slow and fast (CI of 2c0810e), met at typical and slow.
   * - 26
     - The ten transistor cycles held track on and hold off, so the tracking source fired on every edge where the logic opens it once in 16 (vint fell 321 µV over the run at typical). div sat on the reference source's edge, 184.7 ps ahead of the buffered reference, so early never changed. At fast the ring had not settled before the step (2.4 ps a cycle at α 0.27), and the remaining settling added to the step. The model's side had no tracking.
     - serious
     - jamclk_ctrl in the transistor deck through d_cosim, from the run state. A start with early balanced, at the lock phase and within 1e-4 of frequency, with the ring moving under 1 ps in the cycle before the step. The model's side with the same pump fit.
     - lock and model_agreement at every corner, with the share of early printed
     - jamclk_ctrl drives dcode, hold, inj_en and track through d_cosim in one whole-deck run (doc/notes/loop-one-run.md), the pump is on hold, and vint moved -6.8, -7.8, -7.0 µV at typical, slow and fast over the run. div is placed 18 ps ahead of the buffered reference, where the early flop decides (early_share 0.08, 0.00, 0.31). Lock needs the ring to move under 1 ps in the cycle before the step (0.48, 0.45, 2.16 ps at typical, slow and fast). lock: in the clean-clone CI of 2c0810e the row was met at typical and slow, the settling run's tests included, and at fast the ring still moved 2.16 ps in the cycle before the step (pending). The model's side runs with the loop bench's own pump fit and the pump on hold.
   * - 27
     - An acquire that timed out after a band step restarted the full band search on a live clock: 1.047 N f_ref at typical (the bench read 1.0000, because it recorded the peak only without preset) and 1.2017 in the model at fast.
     - serious
     - No band search after a step. The logic sets band_fail and stays in fallback in the slower band, and the peak is recorded on every cycle after the first lock.
     - logic bench cases with a dead pump after a step each way, and model_band_step_peak
     - The logic bench's dead-pump cases pass, with a peak of 1.0000 N f_ref warming and 1.0002 cooling (runs/logic.txt). model_band_step_peak: 1.0104, 1.0289 and 1.0282 N f_ref at typical, slow and fast (CIs of 743b4fc and 2c0810e), pending.
   * - 28
     - A mode written during the bias wait was lost: mode 1 and then mode 0 read mode 0 but ended in fallback, and the reverse order ended in fallback with the fallback flag low.
     - moderate
     - A change of mode takes effect in any state.
     - logic bench cases with both orders
     - Both cases pass (runs/logic.txt).
   * - 29
     - ref_lost was set only once the reference returned, and STATUS read inj_lock 1 and ref_lost 0 during the outage.
     - moderate
     - STATUS takes ref_lost, and clears inj_lock, from the div4-domain counter while the reference is missing.
     - logic bench checks STATUS during the outage
     - The case passes; ref_lost shows 260 ns after the reference stops (runs/logic.txt).
   * - 30
     - A fixed tail line filtered near 10 kHz (16 µs) would be at 6 %, 58 % and 79 % of its value after the bias wait, the band search and calibration, so the band search would count the ring 4 to 14 % slow and calibration would see the ring drift by 1 %.
     - serious
     - The filter's resistor is bypassed while en is low and through the bias wait, which ends once the line has settled, and the model carries the line's settling.
     - model cold starts at every N and corner
     - Open, with the fixed line of row 22. In the first attempt the filter was shorted while en was low and for 83 to 115 ns after en rose, and the fixed lines were within 5e-5 of their current at 130 ns at every corner (doc/notes/tuning-path-attempt.md).
   * - 31
     - At vdd = 1.14 V (a control range of ±0.22 V) k = 0.5 /V reaches 11.6 % and 10.4 % against the 12.1 % planned for 25 K of drift, and one I_cp per corner leaves k's allowed 2.4:1 wider than the crossover's 2.14:1 window.
     - serious
     - 15 K of drift per band (9 % reach, k at least 0.43 /V at the weakest corner), and k within 1.8:1 inside a corner.
     - ring bench prints the reach at the low supply, and the crossover at every corner
     - Open, with row 22. The first attempt gave k of at least 0.48 /V at fast and within 1.16 to 1 inside each corner, and a reach of 13.1 to 16.5 % at vdd = 1.14 V at slow in bands 0 and 31 (doc/notes/tuning-path-attempt.md).
   * - 32
     - The ten cycles' trim to a third of the locking range left δ up to 8.3e-4, which injection pulls back by 6.7 ps a period, a spur of −31.5 dBc that measures the trim and not the design.
     - serious
     - Trim to within 1e-4 and print δ beside the spur.
     - ref_spur at every corner with δ printed
     - The reference period is set to N free ring periods from the run itself, so no pull is needed on average, and the trim error left is the drift of the div period (trim_delta 3.0e-05, 3.0e-06, 2.4e-05). A run held at N f_ref (1 + centre/T_ref) instead read −31.7 dBc at typical, the sawtooth of its 5.9 ps centre. ref_spur: -43.8 dBc, -35.8 dBc, -47.7 dBc at typical, slow and fast over the settled cycles (CI of 2c0810e), met.
   * - 33
     - A timeout after a step to a slower band (cooling) returned under preset to the faster band, one reach above N f_ref (about 1.12 N f_ref), and a change to mode 1 from run would have run the band search on a live clock.
     - serious
     - After a timeout the logic stays in the slower band, and a change of mode from run or fallback keeps the band and vctrl. Only a cold start or a write of n searches.
     - model cases of a cool-down with a timeout and of a mode change from run
     - The logic bench's cases pass (1.0002 N f_ref cooling with a dead pump, 1.0000 through a mode change from run). The model cases are not run yet (review-band-step-overspeed in signoff/pending).
   * - 34
     - The per-bench CPU budgets summed to 77 minutes a corner (231 for three) before the mismatch samples, the faults and the extracted runs, and the ten cycles took 31,145 steps where the measured cycles need 17,000, the rest start-up and pull-in at the largest step.
     - serious
     - 200 CPU-minutes for the whole of CI as the bound, and one start-up for every whole-deck run.
     - CI's CPU recorded bench by bench
     - One whole-deck run now pays the start-up once (doc/notes/loop-one-run.md), and the loop, model and polarity benches make their shared transistor fits once a corner (model/store.py). A clean-clone CI of 2fe0a88 alone on 8 cores took 31.5 minutes and 159.1 CPU-minutes, 78.5 of them in the loop bench and 22.5 in the model bench, recorded bench by bench in runs/ci-cpu.txt, and a clean clone of 0cd68a0 pinned to 2 cores took 84 minutes and 163 CPU-minutes beside other simulations (doc/notes/loop-cpu.md).
   * - 35
     - In fallback at slow with a 1 MHz crossover the ring alone gives about 8.8 ps (6.2 ps with twice the tail) and the steering path 8.2 ps after its redesign, 10.4 ps in all against the 10 ps limit, and α above 1 is no better than 2 − α.
     - serious
     - The ring's noise ranked by device and lowered (twice the tail), a crossover near 1.2 MHz, the steering path within 4 ps, α within 0.7 to 1.3, and the discrete high-pass in the budget.
     - jitter_fallback at every corner with the ring's part printed
     - Partly. The budget takes α at the lock point of each output and shapes the ring side by the discrete high-pass (doc/noise.md). The ring's noise is not ranked by device yet, and the tail current is unchanged. jitter_fallback: 20.5, 23.2 and 18.6 ps at typical, slow and fast (clean-clone CI of 1f893e9), pending.
   * - 36
     - With extracted kit cells the switch gate peaks at 0.55 to 0.61 V, and injection_range misses everywhere.
     - serious
     - Whole edges on the switch and a pull map keeping the measured shape.
     - injection_range and injection_lock, kit cells extracted
     - Open, both pending (doc/notes/ring-pulser.md).
   * - 37
     - With its top-level load, div from an inv_2 gave 52.4 ps phase error at slow and cold and 46.8 ps in mismatch.
     - serious
     - cml2cmos ends in an inv_4, and the pump bench loads both nets as the top level.
     - phase_error_slow_cold, phase_error_mismatch
     - Met (doc/notes/pfd-div-edge.md).
