# jamclk

jamclk is the fabric clock IP of a network-on-chip switch die in IHP SG13G2. It multiplies a 125 MHz reference by an integer N from 16 to 32, giving 2.0 to 4.0 GHz on the clock spine. A four-stage npn13G2 CML ring is injection-locked to delayed reference edges, and a charge-pump loop holds its free-running frequency at N times the reference. With injection off the same loop runs alone as a plain integer-N PLL (fallback). Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables that `sizing/` builds from ngspice sweeps.

```
 ref_in ─► refbuf ─┬──────────────────────────────────────► pfd ─► pump ─► filter ─► vtoi ─► ring tails
                   │                                        ▲  │    ▲ hold, preset, track   │
                   └─► dcdl ─► pulser ─► stage 1 output      │  │ early, inwin, vlo, vhi     │
                        ▲ dcode    ▲ inj_en                  │  ▼                            │
                                                (logic)  ◄───┼── div4 ◄─┐                    │
                                      band, dcode, n, modes  │          │                    │
 bias ─► every analog block                      cml2cmos ◄──┴── divider ◄── cmlbuf ◄── ring ─► spine ─► clkp, clkn
                                                  (div)         (5 × div23)
```

## Results

| figure | typical | slow | fast | limit | run | source |
|---|---|---|---|---|---|---|
| lowest band at the low end of vctrl | 1.12 GHz | 0.74 GHz | 1.72 GHz | at most 2.0 GHz | ring bench | schematic |
| highest band at the high end of vctrl | 7.46 GHz | 5.01 GHz | 10.67 GHz | at least 4.0 GHz | ring bench | schematic |
| smallest overlap of adjacent bands | 48 % | 45 % | 47 % | at least 3 % | ring bench | schematic |
| fractional tuning k, over bands | 0.87 to 0.97 /V | 0.93 to 1.10 /V | 0.75 to 0.85 /V | within 2.4:1 | ring bench | schematic |
| injection locking range from zero pull at 4.0 GHz, pulses 8 ns apart | 0.104 %, fails | 0.114 %, fails | 0.014 %, fails | at least 0.25 % | injlock bench | schematic, kit cells extracted |
| injection lock 0.25 % below and above 32 f_ref | fails on both sides | fails on both sides | fails on both sides | locked | injlock bench | schematic, kit cells extracted |
| peak of the injection switch's gate / half-range of the pull | 0.61 V / 10.0 ps | 0.60 V / 11.1 ps | 0.55 V / 1.2 ps | | injlock bench | schematic, kit cells extracted |
| alpha of the injection, output site | 0.25 | 0.28 | 0.03 | under 1.8 | injlock bench | schematic, kit cells extracted |
| coarse delay step, largest | 8.1 ps | 10.4 ps | 7.2 ps | at most 12 ps | dcdl bench | schematic |
| coarse delay step, smallest | 5.4 ps | 8.7 ps | 3.9 ps | above 0 | dcdl bench | schematic |
| coarse delay span | 836 ps | 1174 ps | 654 ps | at least 500 ps | dcdl bench | schematic |
| coarse span around code 64 | 830 ps | 1164 ps | 650 ps | at least 620 ps | dcdl bench | schematic |
| fine delay step, largest | 1.39 ps | 1.84 ps | 1.08 ps | at most 2 ps at slow | dcdl bench | schematic |
| divider counting right at N = 16, 32, 63 | 5 GHz | 5 GHz | 5 GHz | at least 5 GHz | divider bench | schematic |
| static phase error of detector and pump, ref and div loaded as in the top level | 15.8 ps | 26.0 ps | 25.9 ps | at most 40 ps | pump bench | schematic |
| the same at slow process, -40 C and low supplies | | 29.7 ps | | at most 40 ps | pump bench | schematic |
| the same over 20 mismatch samples | 30.6 ps worst | | | at most 40 ps | pump bench | schematic |
| tracking charge a pulse, source / sink | 4.5 / 4.0 fC | 5.7 / 5.5 fC | 4.1 / 3.4 fC | 2 to 8 fC | pump bench | schematic |
| bias unit current times R_rsil | 0.247 V | 0.250 V | 0.252 V | 0.225 to 0.275 V | bias bench | schematic |
| bias start-up from a 0.5 ns supply ramp, latest output | 22 ns | 25 ns | 17 ns | within 1 us | bias bench | schematic |
| transistor loop at N = 32, settling run and ten cycles | locked | locked | not locked (ring moved 2.16 ps before the step) | locked | loop bench | schematic with a behavioural ring in the settling run |
| reference spur over the settled cycles | -43.8 dBc | -35.8 dBc | -47.7 dBc | at most -35 dBc | loop bench | schematic |
| power, both supplies | 45.4 mW | 29.6 mW | 69.9 mW | at most 70 mW at typical | loop bench | schematic |
| spine swing at the spine load | 532 mV | 451 mV | 577 mV | at least 400 mV | loop bench | schematic |
| model against transistors, 20 ps phase step | 6.9 % | 8.0 % | 32.6 % | at most 20 % | loop bench | model and schematic |
| alpha at the lock point, pull map / transistor step | 0.53 / 0.48 | 1.02 / 0.56 | 0.25 / 0.27 | | loop bench | schematic |
| cold start to injection lock, worst of N = 16 to 32 | 22.9 us | 22.8 us | 26.3 us | at most 30 us | model bench | model |
| fallback phase margin, worse band | 61.7 deg | 60.1 deg | 61.7 deg | at least 60 deg (stretch) | model bench | model |
| fallback crossover, worse band | 2.21 MHz | 2.44 MHz | 2.22 MHz | 0.7 to 1.5 MHz (review rows 23 and 31) | model bench | model |
| warm-up at 5 K/ms after calibration, lock held and spur | held, -64.5 dBc | held, -56.1 dBc | held, -68.8 dBc | held, at most -35 dBc | model bench | model |
| peak output frequency through band steps | 1.0104 N f_ref | 1.0289 N f_ref | 1.0282 N f_ref | at most 1.01 N f_ref | model bench | model |
| fitted pump holds lock against a detuning, swapped pump loses it | 1 | 1 | 1 | 1 | polarity bench | model |
| rms jitter 10 kHz to 62.5 MHz with injection, at alpha at the lock point | 13.7 ps | 11.8 ps | 15.1 ps | at most 5 ps | model bench (noise budget) | estimate from the schematic |
| the same in fallback | 20.5 ps | 23.2 ps | 18.6 ps | at most 10 ps | model bench (noise budget) | estimate from the schematic |
| full transistor settling run from the presets, N = 32 / N = 16 | locked after 8 / 14 cycles | | | locked | `make loop32-full`, `make loop16-full` | schematic, the ring before its wire loads were raised |
| logic bench: failed checks, cases, unknown outputs after reset | 0, 25, 0 | | | 0, at least 6, 0 | logic bench | RTL |

Every block figure comes from a `signoff sim` run of the committed bench at that corner, recorded with its command and CPU time in `runs/`, and the loop and model figures come from a clean-clone CI run (`.ci/run`) of commit 2c0810e, recorded in `runs/loop.*.txt` (attempt 7) and read from the same run's model-bench and polarity-bench logs. The ring carries wire loads of 11 to 18 fF a node taken from a floorplan of the stages and band units (doc/notes/ring-wire-loads.md), so that an extracted ring keeps its range. The model bench fits the ring, injection, pump and delay line on the schematic at its corner and then runs the loop model with the logic. The jitter figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/noise.md). They take each output's alpha at the lock point from the model bench's pull maps and come from the clean-clone CI of 1f893e9, as do the crossover figures. They are set by the noise of vtoi on the tail lines and do not meet their limits yet. A steering path that steers six of each stage's ten tail units brought them to 4.1 to 4.9 ps with injection in the model bench, and the transistor loop locks with it at typical and slow once the settling run's fallback loop gets 100 cycles. It has not landed, because the fast corner, the model bench on its final cells and a clean-clone CI have not been run (doc/notes/tuning-path-attempt.md). The logic figures come from the logic bench in Icarus (`runs/logic.txt`). None of the project's blocks is drawn yet. The injection bench takes the kit's standard cells from their extracted layouts, and every other bench takes them from the kit's schematic netlists. The pulser's switch gate sees a runt, so the injection locking range and lock fail at every corner (doc/notes/ring-pulser.md). With the kit cells' schematics the runt is higher (0.69 V at typical) and the pull reaches 0.49 %, which is what the model, loop and polarity benches see. The logic bench runs its slow-corner case at the injection bench's slow alpha of 0.28 and meets it, with little margin: with the pump record before the div edge was repaired it missed (runs/logic.txt).

The loop bench runs the whole transistor deck once (doc/notes/loop-one-run.md). It starts from zero and stops after each div edge until two div periods agree within 3e-5, then sets the reference period to the last div period, so that each injection pulls by nothing on average, as tracking leaves the product. It places the first reference edge and dcode from the ring's own edges, with div 18 ps ahead of the buffered reference, where the early flop decides, and goes on through three pull-in cycles, the 20 ps step and ten cycles. jamclk_ctrl drives dcode, hold, inj_en and track through d_cosim from the run state, and its first gated cycle falls past the run's end, so the pump stays on hold. In the clean-clone CI run of 2c0810e the ten cycles kept 32 ring cycles in every reference cycle at every corner, and the ring moved 0.48, 0.45 and 2.16 ps in the cycle before the step at typical, slow and fast, so the ten cycles met every test at typical and slow and missed the 1 ps at fast, where the transistors' α is 0.27. The spur over the settled cycles met its row at every corner, and the model followed the step within 6.9 and 8.0 % at typical and slow and 32.6 % at fast. The settling run before it, with a behavioural ring, locks through the transistor pump with injection off, walks dcode with the pump on hold until div rests where the early flop decides, as calibration does, and then checks that early answers each sign of detuning and that tracking moves vint the right way. In that run early read late under the negative and early under the positive detuning at every corner (0 and 1 at typical and slow, 0 and 0.91 at fast), and vint moved +28.3 and −27.9 µV a cycle at typical (doc/notes/loop-one-run.md). A clean-clone CI of 2fe0a88, in which the loop, model and polarity benches share their transistor fits (model/store.py), gave the same loop figures and model rows alone on 8 cores in 31.5 minutes of wall time and 159.1 CPU-minutes, against 121 minutes and 478 CPU-minutes for 4083265 and the 200 CPU-minutes aimed at, so that a 2-core machine finishes within CI's 120 minutes; runs/ci-cpu.txt holds its CPU bench by bench. A clean clone of 0cd68a0 pinned to 2 cores took 84 minutes and 163 CPU-minutes on a machine that was running other simulations beside it (doc/notes/loop-cpu.md).

Every row of the specification that is not met, and every part not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Use

| command | what it does |
|---|---|
| `make` | one cold start of the loop model with the logic at N = 32 and typical, from the block fits of the recorded typical model-bench run (`runs/model.tt.fits.json`), in under a minute (`make N=16` for another ratio) |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/jamclk.toml` |

Other targets: `make loop`, `make model` and `make logic` run the loop, model and logic benches at one corner (`CORNER=slow`), `make bench BENCH=ring CORNER=slow` runs any bench, `make tables` rebuilds the sizing tables, and `make loop32-full` and `make loop16-full` run a whole transistor settling run at typical and record it in `runs/`. The plots in `doc/` are drawn by `benches/plot_ring.py`, `benches/loop/plot_lock.py` and `model/plot_noise.py` from recorded runs. They need matplotlib, which CI does not install.

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models and XSPICE d_cosim, OpenVAF, Icarus Verilog, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `.ci/run` installs Icarus Verilog from the distribution when it is missing, installs the Python packages into `.venv`, runs `make test`, and prints the CPU time of the whole run.

## Sign-off

`signoff` is the project's sign-off tool, and the project does not check again what it checks. It runs every bench of `signoff/jamclk.toml` at the typical, slow and fast corners of the specification, the mismatch samples, and the planted faults, and it judges each figure against the locked limits in `signoff/jamclk.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. While a row stands in `signoff/pending`, the verdict is SIGNOFF OPEN at best.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, with the reason for each size beside the device; `divider.sp` and `jamclk.sp` are the parents |
| `rtl/` | jamclk_ctrl and its submodules in synthesisable SystemVerilog (doc/logic.md) |
| `sizing/` | the Python that builds the gm/ID, collector-current and CML delay tables, and the tables themselves |
| `benches/` | the ring, injection, delay-line, divider, pump and bias decks, the supply-ramp bench (`ramp.py`), the loop bench (`loop.py`, with the whole-deck and settling decks, the behavioural stand-ins and the logic's wrapper for d_cosim in `loop/`) and its full settling run (`loop_full.py`), the model bench (`model.py`), its single cold start (`coldstart.py`) and the polarity bench (`polarity.py`), the logic bench (`logic.py`, with the loop model and testbenches in `logic/`), and the CPU record of a signoff run (`cpu_record.py`) |
| `model/` | the ngspice runner and raw-file reader (`spice.py`), the ring, pull-map and delay-line runs on transistors (`blocks.py`) and the block fits, the loop model (Verilog-A ring, XSPICE detector, divider and pump, and the logic through d_cosim, doc/model.md), the noise budget (doc/noise.md), the spur, jitter and injection-pull extraction on edge times, and the device rating check |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds the project's own inputs and `faults/` the planted faults |
| `runs/` | recorded figures and CPU times of bench runs |
| `doc/` | the design review table, the references of the logic, model and noise budget, the notes on design failures, and plots of the tuning curves, a lock transient and the phase noise by source |

## References

The pump follows the charge-pump method of the RFID synthesizer dissertation abstract (a microelectronic frequency synthesizer for radio-frequency identification systems, chapter 2). The divider and detector structures follow the wideband synthesizer blocks dissertation abstract (high-frequency wideband CMOS IP blocks of frequency synthesizers, chapters 2 and 3). Both are in Russian and are cited here by subject in translation.
