# jamclk

jamclk is the fabric clock IP of a network-on-chip switch die in IHP SG13G2. It multiplies a 125 MHz reference by an integer N from 16 to 32, giving 2.0 to 4.0 GHz on the clock spine. A four-stage npn13G2 CML ring is injection-locked to delayed reference edges, and a charge-pump loop holds its free-running frequency at N times the reference. With injection off the same loop runs alone as a plain integer-N PLL (fallback). Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables that `sizing/` builds from ngspice sweeps.

```
 ref_in ─► refbuf ─┬──────────────────────────────────────► pfd ─► pump ─► filter ─► vtoi ─► ring tails
                   │                                        ▲  │    ▲ hold, preset, track   │
                   └─► dcdl ─► pulser ─► stage 1 tail        │  │ early, inwin, vlo, vhi     │
                        ▲ dcode    ▲ inj_en                  │  ▼                            │
                                                (logic)  ◄───┼── div4 ◄─┐                    │
                                      band, dcode, n, modes  │          │                    │
 bias ─► every analog block                      cml2cmos ◄──┴── divider ◄── cmlbuf ◄── ring ─► spine ─► clkp, clkn
                                                  (div)         (5 × div23)
```

## Results

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest band at the low end of vctrl | 1.12 GHz | 0.73 GHz | 1.73 GHz | at most 2.0 GHz | ring bench |
| highest band at the high end of vctrl | 6.79 GHz | 4.54 GHz | 9.71 GHz | at least 4.0 GHz | ring bench |
| smallest overlap of adjacent bands | 49 % | 46 % | 48 % | at least 3 % | ring bench |
| fractional tuning k, over bands | 0.86 to 0.98 /V | 0.93 to 1.10 /V | 0.75 to 0.84 /V | within 2.4:1 | ring bench |
| peak pull of the injection at 4.0 GHz | 14.2 ps (0.18 %) | 9.6 ps (0.12 %) | 10.0 ps (0.12 %) | 20 ps (0.25 %) | injlock bench, not met |
| coarse delay step, largest | 7.3 ps | 9.8 ps | 5.9 ps | at most 12 ps | dcdl bench |
| coarse delay span | 788 ps | 1106 ps | 615 ps | at least 500 ps | dcdl bench |
| coarse delay step, smallest | 5.0 ps | 8.3 ps | 3.7 ps | above 0 | dcdl bench |
| fine delay step, largest | 1.39 ps | 1.84 ps | 1.08 ps | at most 2 ps at slow | dcdl bench |
| divider counting right at N = 16, 32, 63 | 5 GHz | run stops | 5 GHz | at least 5 GHz | divider bench |
| static phase error of detector and pump | 15.2 ps | 15.2 ps | 22.3 ps | at most 40 ps | pump bench |
| the same over 20 mismatch samples | 29.9 ps worst | | | at most 40 ps | pump bench |
| bias unit current times R_rsil | 0.248 V | 0.251 V | 0.252 V | within 10 % | private bias check |
| bias start-up from a 0.5 ns supply ramp | 16 ns | 17 ns | 13 ns | within 1 us | private bias check |
| transistor loop, lock at N = 32 | not measured | not measured | not measured | locked | loop bench, stops with a NaN |

All figures come from the schematic with estimated wire loads. The ring, delay-line, divider, pump and injection figures are from `signoff sim` and `signoff run` runs of the committed benches, with CPU times in `runs/`. The bias figures come from a check script that was not committed, as `runs/bias.tt.txt` says. The loop bench trims the open-loop ring to 3.9974 GHz at band 22 and vctrl = 0.59 V (k = 0.94 /V) at typical, and then its first whole-chip transient stops, as described in `doc/notes/divider-converter-saturation.md`. Nothing in the table comes from the model or from an extracted layout, since neither exists yet.

Every row of the specification that is not met, and every part not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Use

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner and prints its figures |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/jamclk.toml` |

Other targets: `make tables` rebuilds the sizing tables, `make bench BENCH=ring CORNER=slow` runs one bench at one corner, and `make loop32-full` and `make loop16-full` run a whole transistor settling run at typical and record it in `runs/`.

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`. `.ci/run` installs the Python packages into `.venv` and runs `make test`.

## Sign-off

`signoff` is the project's sign-off tool, and the project does not check again what it checks. It runs every bench of `signoff/jamclk.toml` at the typical, slow and fast corners of the specification, the mismatch samples, and the planted faults, and it judges each figure against the locked limits in `signoff/jamclk.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. While a row stands in `signoff/pending`, the verdict is SIGNOFF OPEN at best.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, with the reason for each size beside the device; `divider.sp` and `jamclk.sp` are the parents |
| `sizing/` | the Python that builds the gm/ID, collector-current and CML delay tables, and the tables themselves |
| `benches/` | the ring, delay-line, divider and pump decks and the loop bench (`loop.py`) with its behavioural stand-ins |
| `model/` | the spur and jitter extraction on edge times, and the device rating check |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds the project's own inputs and `faults/` the planted faults |
| `runs/` | recorded figures and CPU times of bench runs |
| `doc/` | the design review table and the notes on design failures |

## References

The pump follows the charge-pump method of the RFID synthesizer dissertation abstract (a microelectronic frequency synthesizer for radio-frequency identification systems, chapter 2). The divider and detector structures follow the wideband synthesizer blocks dissertation abstract (high-frequency wideband CMOS IP blocks of frequency synthesizers, chapters 2 and 3). Both are in Russian and are cited here by subject in translation.
