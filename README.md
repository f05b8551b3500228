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

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest band at the low end of vctrl | 1.11 GHz | 0.73 GHz | 1.72 GHz | at most 2.0 GHz | ring bench |
| highest band at the high end of vctrl | 6.67 GHz | 4.47 GHz | 9.51 GHz | at least 4.0 GHz | ring bench |
| smallest overlap of adjacent bands | 50 % | 47 % | 49 % | at least 3 % | ring bench |
| fractional tuning k, over bands | 0.87 to 0.98 /V | 0.95 to 1.10 /V | 0.75 to 0.83 /V | within 2.4:1 | ring bench |
| peak pull of the injection at 4.0 GHz, pulses 8 ns apart | 37.7 ps (0.47 %) | 41.9 ps (0.52 %) | 22.6 ps (0.28 %) | 20 ps (0.25 %) | injlock bench |
| alpha of the injection, output site | 0.95 | 1.05 | 0.57 | under 1.8 | injlock bench |
| coarse delay step, largest | 7.3 ps | 9.8 ps | 5.9 ps | at most 12 ps | dcdl bench |
| coarse delay span | 788 ps | 1106 ps | 615 ps | at least 500 ps | dcdl bench |
| coarse delay step, smallest | 5.0 ps | 8.3 ps | 3.7 ps | above 0 | dcdl bench |
| fine delay step, largest | 1.39 ps | 1.84 ps | 1.08 ps | at most 2 ps at slow | dcdl bench |
| divider counting right at N = 16, 32, 63 | 5 GHz | 5 GHz | 5 GHz | at least 5 GHz | divider bench |
| static phase error of detector and pump | 15.2 ps | 15.2 ps | 22.3 ps | at most 40 ps | pump bench |
| the same over 20 mismatch samples | 29.9 ps worst | | | at most 40 ps | pump bench |
| bias unit current times R_rsil | 0.248 V | 0.250 V | 0.252 V | 0.225 to 0.275 V | bias bench |
| bias start-up from a 0.5 ns supply ramp, latest output | 21 ns | 23 ns | 16 ns | within 1 us | bias bench |
| transistor loop at N = 32, settling run and ten cycles | locked | not locked | not locked | locked | loop bench |
| reference spur in the ten cycles | -24.8 dBc | not measured | -35.3 dBc | at most -35 dBc | loop bench |
| power, both supplies | 45.4 mW | | 70.0 mW | at most 70 mW at typical | loop bench |
| spine swing at the spine load | 535 mV | 477 mV | 578 mV | at least 400 mV | loop bench |
| full transistor settling run from the presets, N = 32 / N = 16 | locked after 8 / 14 cycles | | | locked | `make loop32-full`, `make loop16-full` |

Every figure comes from the schematic with estimated wire loads. The ring, injection, divider, bias and loop figures come from `signoff sim` runs of the committed benches at each corner, and the delay-line and pump figures from the same runs at typical, each recorded with its command in `runs/`. The delay-line and pump figures at slow and fast and the mismatch figure come from a clean-clone CI run (`.ci/run`) of commit 313b7b3, whose loop, ring and injection figures also agree with the table. The full settling runs come from the make targets named in the table. Nothing in the table comes from a model or from an extracted layout, since neither exists yet.

At typical the loop bench trims the open-loop ring at band 22 to 4.006 GHz, N f_ref raised by the centre of the measured pull map (12.3 ps a pulse), and trims it once more on the whole deck. Its settling run with the behavioural ring locks through the transistor pump 0.15 us after the first reference edge with injection off, and with injection on, tracking moves vint the right way against a detuning of each sign. The ten transistor cycles then keep 32 ring cycles in every reference cycle and follow the 20 ps reference step by 5.5 ps in the first cycle and 19.5 ps after ten. The whole deck runs at about 48 ms a time step with KLU (runs/loop.tt.txt, runs/loop-solver.tt.txt). The spur of those cycles is dominated by the slow follow of the step and is not a steady-state figure. At slow the ring of the whole deck stays 0.12 % off its target after two trims and slips a cycle, and at fast the ring follows the reference step by 30.07 ps, just over the 30 ps that the sign test allows, and tracking answers the detuning with the wrong sign (runs/loop.slow.txt, runs/loop.fast.txt). The slow figures were printed up to the spur, where that run stopped, and its spine swing was read from the run's waveform over the same window as the bench's measure; the bench now leaves the spur out when the ring is off N f_ref and prints the rest.

Every row of the specification that is not met, and every part not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Use

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner and prints its figures (the same as `make loop`) |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/jamclk.toml` |

Other targets: `make tables` rebuilds the sizing tables, `make bench BENCH=ring CORNER=slow` runs one bench at one corner, and `make loop32-full` and `make loop16-full` run a whole transistor settling run at typical and record it in `runs/`. The loop bench takes about 50 minutes of CPU a corner, most of it in the ten transistor cycles at about 48 ms a time step at typical.

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `.ci/run` installs the Python packages into `.venv` and runs `make test`.

## Sign-off

`signoff` is the project's sign-off tool, and the project does not check again what it checks. It runs every bench of `signoff/jamclk.toml` at the typical, slow and fast corners of the specification, the mismatch samples, and the planted faults, and it judges each figure against the locked limits in `signoff/jamclk.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. While a row stands in `signoff/pending`, the verdict is SIGNOFF OPEN at best.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, with the reason for each size beside the device; `divider.sp` and `jamclk.sp` are the parents |
| `sizing/` | the Python that builds the gm/ID, collector-current and CML delay tables, and the tables themselves |
| `benches/` | the ring, injection, delay-line, divider, pump and bias decks, the supply-ramp bench (`ramp.py`), and the loop bench (`loop.py`, with `loopsim.py` and the behavioural stand-ins in `loop/`) and its full settling run (`loop_full.py`) |
| `model/` | the spur, jitter and injection-pull extraction on edge times, and the device rating check |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds the project's own inputs and `faults/` the planted faults |
| `runs/` | recorded figures and CPU times of bench runs |
| `doc/` | the design review table and the notes on design failures |

## References

The pump follows the charge-pump method of the RFID synthesizer dissertation abstract (a microelectronic frequency synthesizer for radio-frequency identification systems, chapter 2). The divider and detector structures follow the wideband synthesizer blocks dissertation abstract (high-frequency wideband CMOS IP blocks of frequency synthesizers, chapters 2 and 3). Both are in Russian and are cited here by subject in translation.
