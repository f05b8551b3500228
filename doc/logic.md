# jamclk_ctrl

jamclk_ctrl is the sequencer of jamclk. It brings the loop up from cold (bias wait, band search, acquisition, injection-timing calibration), runs injection mode with gated frequency tracking and a background trim of the delay code, and falls back to the plain PLL when calibration fails or lock is lost. It is synthesisable SystemVerilog in rtl/ and runs on the buffered reference, except for the div4 counter and the missing-reference watch, which run on div4.

| file | module | contents |
|---|---|---|
| rtl/jamclk_ctrl.sv | jamclk_ctrl | top: input flops, falling-edge output register, hold and lock gating by the missing-reference watch |
| rtl/jamclk_seq.sv | jamclk_seq | state machine, band search, acquisition, calibration, gating, trim and watches |
| rtl/jamclk_regs.sv | jamclk_regs | register file and read mux |
| rtl/jamclk_count.sv | jamclk_count | div4-domain counter for the band search |
| rtl/jamclk_refwatch.sv | jamclk_refwatch | div4-domain missing-reference watch |
| rtl/jamclk_sync.sv, rtl/jamclk_reset.sv | jamclk_sync, jamclk_reset | two-flop synchronisers and reset release |

## Ports

The clock port is named ref_clk, because ref is a reserved word of SystemVerilog. Every other name is the one of the architecture.

| port | direction | meaning |
|---|---|---|
| ref_clk | in | buffered 125 MHz reference, the clock of the logic |
| rst_n | in | reset, asserted asynchronously and released on the second ref_clk edge |
| addr[2:0], wdata[15:0], write | in | register write, sampled on the rising edge of ref_clk |
| rdata[15:0] | out | read data of the register at addr, combinational |
| div4 | in | divided clock for the band search and the missing-reference watch |
| early, inwin, vlo, vhi | in | detector and window-comparator flags, each through two flops |
| en | out | bias enable |
| band[4:0], n[5:0], dcode[9:0] | out | band, divide ratio and delay code (coarse[9:3], fine[2:0]) |
| preset, hold, inj_en, track | out | vctrl preset, pump hold, injection on, tracking mode of the detector |
| lock, fallback | out | status flags |

dcode, inj_en, hold and track are registered on the falling edge of ref_clk. The injection pulse leaves the delay line up to 1.84 ns after the rising edge at typical (the longest delay of the dcdl bench, runs/dcdl.tt.txt), and the tracking pulse ends within about 1 ns of it, so a change at the falling edge, 4 ns after the rising one, cannot cut a pulse. The longest delay at slow has not been recorded. An asynchronous reset is the one exception, and hold and lock also follow the missing-reference watch directly.

## Registers

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | 0 start, 2:1 mode, 3 auto_recal | 0 | start low holds the logic in idle with en low. Mode 0 is injection, 1 fallback only, 2 manual codes, and 3 is stored as 1. A change of mode takes effect in every state (see Mode changes). |
| 1 | NDIV | 5:0 n | 32 | a value from 16 to 32 (bits 15:6 clear) is taken, clears n_error and restarts from the band search; any other value sets n_error and keeps n |
| 2 | BAND | 4:0 band | 16 | write: the manual band, which restarts the sequence in mode 2. Read: the manual band in mode 2, otherwise the band in use. |
| 3 | DCODE | 9:0 dcode | 512 | write: the manual code, taken at once in the run state of mode 2. Read: the manual code in mode 2, otherwise the code in use. |
| 4 | STATUS | 0 lock, 1 inj_lock, 2 fallback, 3 cal_done, 4 cal_fail, 5 band_fail, 6 ref_lost, 7 n_error, 11:8 state | 0 | read only; while the reference is missing, past the band search, ref_lost reads 1 and lock and inj_lock read 0 from the div4-domain watch |

Addresses 5 to 7 read as zero. A write in the first two ref_clk cycles after rst_n rises is lost, because the register file is still held by the reset release. cal_fail, band_fail and ref_lost are cleared by a start from idle and by a restart, and cal_fail also by a change to mode 0.

## States

| state | name | en | preset | hold | inj_en | track | leaves for |
|---|---|---|---|---|---|---|---|
| 0 | idle | 0 | 1 | 0 | 0 | 0 | bias when start is set |
| 1 | bias | 1 | 1 | 0 | 0 | 0 | search after 8 toggles of div4 |
| 2 | search | 1 | 1 | 0 | 0 | 0 | acquire with the chosen band |
| 3 | acquire | 1 | 0 | 0 | 0 | 0 | calibration, run (mode 2) or fallback on lock; on time-out search or fallback, or after a band step fallback or step back |
| 4 | calibration | 1 | 0 | 1 | 1 | 0 | run, or fallback with cal_fail or on mode 1 |
| 5 | run | 1 | 0 | 1, 0 one cycle in 16 | 1, 0 one cycle in 16 | 1 | step, fallback (loss of lock, mode 1), calibration (trim at an end, mode 0 written) |
| 6 | fallback | 1 | 0 | 0 | 0 | 0 | step, calibration (auto_recal, mode 0 written) |
| 7 | step | 1 | 1 toward a faster band and on a step back | 1 | 0 | 0 | acquire, or fallback after a step back |
| 8 | reference lost | 1 | 0 | 1 | 0 | 0 | fallback when div4 sees the reference again |

lock is set in run and in fallback once the loop is locked, and inj_lock in run. fallback is set in mode 1 from the start, after cal_fail, after a loss of lock, after band_fail and after a lost reference, and is cleared by a successful calibration. A low start returns every state to idle, and a restart (valid n, a change to mode 2, a manual band in mode 2) sends every state after bias to the band search. In mode 2 the search state only sets the manual band under preset, without counting.

## Cold start

| step | action |
|---|---|
| bias | en and preset on; wait for 8 toggles of div4 (through two flops), so that vcc is up and the ring runs |
| band search | preset must have been on for 512 cycles (4.1 us) before the first count; binary search from the top bit, keeping a trial band whose count is at most 64; then the last band at or below 64 and the one above it are compared and the nearer to 64 is kept, with one extra count where either is not known (5 or 6 counts of about 2.3 us) |
| acquire | preset off, injection off, detector drives the pump; lock is inwin on 64 consecutive cycles |
| calibration | hold and injection on at coarse 64, fine 0, then the walk below |
| run | injection gated, tracking and trim on, lock and inj_lock set |

Each count opens the div4 counter for 256 cycles. The enable crosses into the div4 domain through two flops, and its first edge there clears the counter to one. When the enable falls, the counter stops and toggles done, which returns through two flops. The count is read only after that toggle, so the binary value is stable when it crosses. A count whose done toggle has not returned after 128 cycles reads as zero. Every band change waits 16 cycles before the count, and the chosen band is kept under preset for 16 more cycles.

An acquire of a cold start or restart that does not lock within 1500 cycles (12 us) restarts the band search. A second time-out sets band_fail and leaves the loop in fallback, where it keeps trying to lock with no time-out.

An acquire that times out after a band step never searches, because the clock is live and the search visits faster bands with lock clear. It sets band_fail and enters fallback with lock clear in the slower of the two bands. After a step to a slower band it stays there. After a step to a faster band it steps back under preset first, because the band it left at vhi is the slower one. Returning to a faster band left at vlo would start the ring about one band reach above N f_ref (about 1.12 N f_ref under preset), so that is never done.

## Mode changes

A write of CTRL that changes the mode between 0 and 1 takes effect in every state after idle, the bias wait included, and keeps the band and vctrl. Only a cold start, a write of n or a change to mode 2 goes through the band search.

| new mode | bias, search, acquire, step, reference lost | calibration, run | fallback |
|---|---|---|---|
| 1 | fallback set; the first lock enters fallback | injection off, fallback, lock cleared until the detector shows it again | stays |
| 0 | cal_fail cleared (and fallback in bias and search); the first lock starts the calibration | a run entered in mode 2 calibrates at the same band | calibration at once if locked, otherwise after the relock |

A change from mode 2 to mode 0 or 1 keeps the manual band in the same way.

## Calibration

Each step waits 16 cycles, then counts early over 16 cycles, and early is the majority when it was seen on 9 or more. The first majority sets the direction (early moves the code up). The coarse code then steps by 4 while the majority stays the same. When it changes, the stride halves and the direction turns, down to a stride of 1. A change at a stride of 1 ends the walk on the code of the pair where early was seen, and the fine code is then found bit by bit from the top, keeping a bit while early remains.

Before each step the next coarse code is checked against 0 to 127. A step that would leave the range halves the stride in the same direction, and a single step that would leave it sets cal_fail, turns injection and hold off and enters fallback. The walk therefore reaches a zero at codes 125 to 127, which a walk in strides of 4 from 64 would otherwise step over.

## Run state

In every window of 16 cycles one injection pulse is left out, at a place from 4 to 11 chosen by an 8-bit LFSR. track stays high, which keeps the detector's pulses away from the pump, and hold stays high except for the one cycle that ends two edges after the gap. The detector's tracking pulse at that edge takes its sign from the early of the free-running cycle, so one tracking pulse a window reaches vint with the sign of the frequency error.

The trim counts early on the edges that follow an injected pulse. After 256 such samples it moves dcode up one fine step when more than 128 were early and down one step when fewer than 128 were, and the 10-bit arithmetic carries the fine code into the coarse code. When the trim would pass 0 or 1023 in mode 0, calibration starts again from code 64, where the next zero lies one ring period away. Mode 2 has no trim and takes dcode from the DCODE register.

## Watches

The watches act in run and fallback. The missing-reference watch also acts in acquire, calibration and step.

| watch | trigger | action |
|---|---|---|
| loss of lock | inwin low on 4 of the last 8 cycles | run: injection and tracking off, hold off, lock and inj_lock cleared, fallback set. Fallback: lock cleared until 64 cycles of inwin. With auto_recal set, in mode 0 and with cal_fail clear, calibration follows the relock. |
| vctrl window | vlo or vhi on 16 consecutive cycles (not in mode 2, not while band_fail is set) | band step toward the centre (vhi to a faster band), then acquire, then calibration unless in fallback. At band 0 or 31 the band stays and band_fail is set. |
| missing reference | 6 div4 cycles with no change of a heartbeat that toggles every 8 reference cycles | hold asserted, lock cleared and, past the band search, STATUS ref_lost set and inj_lock cleared directly from the div4 domain; when the reference returns, the sequencer sets ref_lost and fallback and the loop relocks in fallback |

A band step clears lock and inj_lock and turns injection off on the cycle it starts. The band moves 4 cycles later, after inj_en has fallen. A step to a faster band first asserts preset and waits until it has been on for 512 cycles, so the new band starts below N f_ref.

Near lock div4 runs at f_ref/4, so the 64 ns heartbeat levels are all seen there and the watch fires within about 250 ns of the last edge. Far from lock (band search at a slow band) a level can be missed, and the hold that follows does nothing under preset.

## Clock domains

| signal | from | to | scheme |
|---|---|---|---|
| div4, early, inwin, vlo, vhi | analog | ref_clk | two flops |
| counter enable | ref_clk | div4 | two flops, first edge clears |
| counter done | div4 | ref_clk | toggle through two flops; the 9-bit count is read after it and is static then |
| heartbeat | ref_clk | div4 | two flops |
| missing | div4 | ref_clk | two flops for the state machine; directly into hold and lock |
| dcode, inj_en, hold, track | ref_clk rising | ref_clk falling | one register |
| rst_n | pin | ref_clk, div4 | asynchronous assert, release through two flops in each domain |

## Transistor loop wrapper

The transistor loop bench runs jamclk_ctrl through ngspice's d_cosim (simulation="ivlng") in the wrapper loop_ctrl of benches/loop/ctrl_run.sv. The wrapper has one input and one output vector, because vlnggen reorders separate ports. The bench writes loop_params.svh (`localparam int BAND = 22; localparam int DIVIDE = 32;`) into a folder and builds the wrapper with `iverilog -g2012 -I <folder> -s loop_ctrl -o ctrl.vvp rtl/*.sv benches/loop/ctrl_run.sv`.

| vector | bits, msb first |
|---|---|
| din[15:0] | refclk, div4, early, inwin, vlo, vhi, dcode_preset[9:0] |
| dout[25:0] | band[4:0], n[5:0], dcode[9:0], en, preset, hold, inj_en, track |

The node list of each vector in the deck starts at its msb. ngspice does not check the node count against the vector width, and a 27-bit dout on 26 nodes ran with every output shifted by one bit, so the lists must have exactly 16 and 26 nodes.

From time 0 the wrapper forces every flop of jamclk_ctrl to the run state of mode 0 as a finished calibration leaves it: band BAND, n DIVIDE, lock, inj_lock and cal_done set, inj_en, hold and track high, and dcode following dcode_preset. It releases them at the first rising edge of refclk, and the RTL runs freely from that edge on. With d_cosim's output delay of 1 ns the deck sees these values from 1 ns. Before the first edge the reference is absent while div4 runs, so the missing-reference watch is held quiet until then. Without that hold, and with div4 at f_ref/4 from time 0, it fired when the first edge came 120 ns after time 0 and did not at 100 ns. The product RTL has no test input for any of this.

Reference edges are counted from 0 at the first rising edge. The wrapper places the first gated edge at 12 by starting the slot counter at 0 with the gate place at 12, and a define of LOOP_FIRST_GATE in loop_params.svh moves it to any edge from 1 to 13. From the slot's wrap at edge 15 the LFSR, started at its reset value 0x5a, places one gate in each window of 16 as in the product. The first 64 edges then have their pulses left out at edges 12, 22, 40 and 53, and the pump opens for the tracking pulse at edges 14, 24, 42 and 55. In a run of 14 cycles (edges 0 to 13) the one gate is at edge 12, and its tracking edge falls just after the run.

tests/test_loop_ctrl.py checks these outputs and edges with an Icarus testbench (benches/loop/ctrl_run_tb.sv) and with the wrapper in a small d_cosim deck, and checks that the watch stays quiet with the first edge 5 ns and 400 ns after time 0.

## Verification

The logic bench (`python3 benches/logic.py`, bench logic of signoff/jamclk.toml) compiles the RTL with a behavioural loop model and a self-checking testbench in Icarus (`iverilog -g2012`), runs every case in one simulation, and then runs a separate reset test. It prints failures, cases, missed_cases, unknown_outputs and every figure that the testbench reports (a `logic.figure` line), and lists missed cases on stderr. A case that misses stays in the list and raises failures.

The model (benches/logic/loop_model.sv) takes one step at each reference edge. The ring frequency of each band follows f_low · exp(k (vctrl − 0.35 V)) with f_low and k interpolated from the ring record. Phase error is carried from edge to edge, and the detector and pump move vint and vctrl through the filter. The pull of an injection pulse is a sine of peak α T/2π about its centre, both scaled from 4 GHz by the ring period, with its lock point at the last pulse's delay (dcdl record). The ring settles where the pull cancels the free-running step, and a phase error from there falls by (1 − α) with each pulse. A pulse is lost, and the ring runs free, when the free-running step and the centre together exceed the peak pull. early, inwin, vlo and vhi follow from the phase error and vctrl, and a stopped reference leaves the pump's down current on. The peak output frequency is recorded on every cycle after the first lock of a case, under preset or not.

The model's numbers are written by benches/logic/fits.py into tests/cases/logic_fits_pkg.sv, which says so in its first line. The tracking charges (4.48 fC up, 4.33 fC down) and the pull's centre (7.6 ps) and α (0.82) come from the 4.0 GHz map of the model bench's typical fits (runs/model.tt.fits.json). The model pulls along a sinusoid, so its α is the one whose peak pull, α T/(2π), equals the amplitude of the map's first harmonic, the slow corner's α (0.28, with the kit cells' extracted layouts) from runs/injlock.slow.txt, and the bands, pump and delay line from runs/ring.tt.txt, runs/pump.tt.txt and runs/dcdl.tt.txt. The filter and preset resistor are those of ip/filter.sp and ip/pump.sp, and the lock window is the detector's measured ±60 ps. The bench refuses to run when the package is not what fits.py writes from the current records. Note that the map's own slope at its lock phase is lower (0.13 from the two-harmonic curve, 0.31 from the measured pulses about it) and the transistor step response at typical gives about 0.41, so the bench runs at a stronger pull than the transistors show. With α = 0.31 the sinusoid's peak pull falls to 12.5 ps, and three cases then miss (zero_near_code_end, trim_end_recalibration and window_run_warm_up).

Every case also checks three invariants on every change: dcode and inj_en move only while ref_clk is low; lock and inj_en are low whenever the band moves; and preset has been on for at least 500 cycles whenever the band moves to a faster one.

| case | what is checked |
|---|---|
| cold_start_n16, n24, n32 | states bias, search, acquire, calibration, run in order; nearest band; run within 30 us; lock, inj_lock and cal_done; 100 gaps in 1600 cycles; injected phase error under two fine steps plus 1 ps |
| alpha_slow_corner | the cold start at N = 32 with the slow corner's α |
| calibration_cannot_succeed | 1.55 ps coarse steps and zeros half a ring period away: cal_fail at coarse 0 or 127, fallback with lock, no step over 4 codes, no second calibration after a phase hit with auto_recal set |
| zero_near_code_end | zero near code 126: the walk reaches 126 and the phase error after calibration is under two fine steps plus 1 ps |
| trim_end_recalibration | path delay drifting by 0.4 ps/us: the trim follows one fine step at a time to the end of the code, calibration restarts from 64 and lands on the next zero, one 2 GHz period below the end (near code 52) |
| late_vcc | vcc 6 us after start: bias waits, then a normal cold start |
| acquire_timeout | dead pump from a cold start: the search restarts after 12 us, the second time-out sets band_fail and fallback, injection never turns on |
| window_run_warm_up | ring slowing in run: three band steps, each followed by acquire, calibration and run; peak output at most 1.01 N f_ref |
| window_fallback_drift | mode 1, ring slowing by 40 % and then speeding up by 60 %: steps up and down, lock again after each, no calibration or injection, peak output at most 1.01 N f_ref |
| dead_pump_after_step_warming | run at N = 32 near vhi, the ring slowing, and the pump dead from the step on: one step up, a time-out, one step back under preset, then fallback with band_fail and lock clear, no search, peak output at most 1.01 N f_ref |
| dead_pump_after_step_cooling | the same near vlo with the ring speeding up: one step down, a time-out, fallback in the slower band with band_fail and lock clear, no search |
| mode_1_then_0_in_bias, mode_0_then_1_in_bias | n = 24, CTRL with start and one mode, the other mode three cycles later in the bias wait: mode 0 last ends in run after calibration with fallback clear; mode 1 last ends locked in fallback with the fallback flag and output set, no calibration or injection |
| mode_change_from_run | run at N = 32, then mode 1: fallback with injection off at once and lock again; then mode 0: calibration and run; the band, no search, no step and no preset throughout, peak output at most 1.01 N f_ref |
| reference_stopped | reference stopped for 5 us in run: hold on and lock off within 1.5 us, vint held, ref_lost and fallback after the return |
| reference_stopped_fallback | the same in fallback, where the pump's down current runs until hold: hold within 400 ns, ref_lost set and lock clear in STATUS then, and vint within 80 mV |
| reference_outage_status | reference stopped in run: STATUS, read with no reference clock, shows ref_lost with lock and inj_lock clear within 5 us and for 4 us more; after the return ref_lost stays set on every cycle and the loop ends in fallback |
| manual_codes | mode 2: written band and code used, no calibration or trim, a written code taken in run, a written band restarts |
| bad_n_write | n of 15, 33, 0 and 63: n_error set, n and the run state kept; then n of 20 restarts and lands on the right band |
| reset_mid_sequence | reset in calibration: reset values at once, idle until start, then a normal cold start |
| random_div4_phase | 8 searches with random n, div4 phase and ring frequency (±3 %): every count read equals the model's div4 edges within 2, nearest band each time |
| phase_hit_mode1_auto_recal | 2 ns reference phase step in mode 1 with auto_recal: lock cleared, relock in fallback, never calibration or injection |
| phase_hit_mode0_auto_recal | the same in mode 0: calibration once after the relock, then run |

The drift cases are compressed in time. In the run-state window case the ring slows by 0.01 % a microsecond, 6.5 times the rate of a die warming by 5 K/ms, and tracking with the fitted tracking charges keeps up with it. The fallback case drifts by 0.05 % and 0.2 % a microsecond. The dead-pump cases start from run with vctrl 4 mV inside its window, and the ring frequency is held as it moves there, as if tracking had followed a slow drift. The model has no noise and no early-flop offset.

The reset test (benches/logic/reset_tb.sv) starts the RTL with every flop unknown, unknown analog inputs and a still div4. It checks every output at every address while rst_n is low and after its release, first with div4 still and then with div4 running at f_ref/4, inwin high and early given by a zero at code 560. It then writes n and start and follows the sequence through bias, search, acquire and calibration to run. The div4-domain count, done toggle and missing-reference flag are checked with the outputs. It counts the ports that were ever unknown, and the bench refuses a reset test that did not pass through states 0 to 5.

| figure | value |
|---|---|
| failed checks | 0 |
| cases | 25, none missed |
| unknown outputs after reset | 0 |
| cold start to run, N = 16 / 24 / 32 | 20.85 / 20.91 / 19.25 us |
| injected phase error after calibration, N = 16 / 24 / 32 | 1.17 / 1.06 / 1.25 ps |
| cold start to run and phase error at the slow corner's α, N = 32 | 20.00 us, 1.26 ps |
| peak output through band steps, run / fallback | 1.0084 / 1.0083 N f_ref |
| peak output with a dead pump after a step, warming / cooling | 1.0000 / 1.0002 N f_ref |
| peak output through a change of mode from run | 1.0000 N f_ref |
| hold after a stopped reference in fallback | 213 ns, vint 37.4 mV lower |
| ref_lost in STATUS after a stopped reference in run | 260 ns |
| counts checked against the model | 40 |
| CPU time | 23.1 s (Icarus 13.0) |

Every figure is from one run (`signoff sim signoff/jamclk.toml logic --corner tt --samples 0 -j 1 --out build/logic/run3`, runs/logic.txt).

Yosys (`read_slang rtl/*.sv --top jamclk_ctrl; synth -top jamclk_ctrl; stat`) maps the design to 1934 generic cells, 267 of them flip-flops, with no latch and no warning from the SystemVerilog reader. The design has not been through the OpenROAD flow.
