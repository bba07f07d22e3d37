# kunzite-eyemap

Kunzite-eyemap is a 1 GBd NRZ receiver slice in SKY130 at 1.8 V, built at transistor level as product IP. It takes a differential pad pair through a 100 ohm termination and a one-stage CTLE to half-rate StrongARM slicers, and demultiplexes the decisions to 250 MHz words. A four-stage CML ring DCO gives eight clock phases, and every slicer clock passes through its own phase selector. A fifth, monitor slicer with a 16-level threshold ladder scans the eye into a digital eye-diagram memory, which trains the receiver and is then gated off.

```
 pad ─ rx_term ─ ctle ─┬─ slicer d0,d1 (0°,180°) ── demux ×2 ─┐
 (200 fF, ESD,  (zero  ├─ slicer e0,e1 (90°,270°) ─ demux ×2 ─┼─ 10 bits, 250 MHz ─ logic ─ 8 bits, 125 MHz
  2×50 Ω, vcm)  at its └─ mon_slicer ─ demux ────────────────┘
                input)     ▲ ladder (16 levels)
 dco (4 stages, ph[7:0]) ─ phase_sel ×6 ─ cml2cmos ×6 ─ slicer and divider clocks
                                          └─ div2 (master, 250 MHz) ─ div2 (125 MHz)
 bias ◄─ bench current (20 µA × bias_scale)
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads) in ngspice. None comes from a layout or from the real-number model, which do not exist yet. The lane figures are from `signoff run signoff/eyemap.toml`, bench `lane` or `lane_short`, with codes from a short sweep (`runs/codes.toml`, records in `runs/sweep/`).

| Figure | Limit | tt, long channel | tt, short channel | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | not run (the DCO reaches 496.2 MHz) | not run (DCO at 502.6 MHz) |
| bits compared after 100 UI | at least 127 | 140 | 140 | | |
| CTLE output eye height | at least 60 mV at ss | 552 mV | 727 mV | not run | |
| CTLE output eye width | at least 0.55 UI at ss | 0.909 UI | 0.995 UI | not run | |
| receiver energy, monitor gated | at most 24 pJ/bit | 9.75 pJ/bit | 9.75 pJ/bit | | |
| channel loss at 500 MHz | 14 to 14.5 dB, 2 to 2.5 dB | 14.20 dB | 2.20 dB | | |
| channel pulse against inverse FFT | at most 5% | 0.007% | 0.237% | | |

The ss and ff lane runs are open items: at ss the DCO's top code runs at 496.2 MHz, and at ff the swept codes put it 0.5% fast in the lane bench's own clock run (a numerical accuracy problem, see `doc/design_notes.rst`), so the lane bench refuses both rather than run off 1 GBd. The model rows, the logic, the flow, the DCO layout and the faults are not built yet.

![eye at the CTLE output, tt, long channel](doc/img/eye_lane_tt.png)

A lane run compares some 140 bits after 100 UI of settling. That is a functional check of the transistors and proves no low error rate, and ngspice's devices add no noise in a transient. The error-rate margins belong to the model, which is not built yet.

The datasheet (`doc/datasheet.rst`) has the energy of each block, the channels, the clock phases and the cells at each corner. `signoff/pending` lists every row and part that is not met or not built, with its reason.

## Commands

The main job runs the transistor lane at the typical corner on the long channel and prints its errors, eye and energy:

    make lane

The test command builds the netlists, runs the unit tests and the eye-memory testbench, then the whole sign-off, and prints the open items:

    make test

Both need the tools of this machine's image on `PATH` (ngspice, xschem and Icarus Verilog) with the SKY130A PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make` installs the two Python packages it needs (numpy and pytest) when they are missing. `.ci/run` installs everything and calls `make test`.

## Cost

The PRBS run of the lane simulates about 257 UI of some 1,600 transistors and took 3.65 CPU seconds a UI at tt (`lane_cpu_s_per_ui` of the lane bench), about 16 CPU minutes. The clock and front-end runs before it add about 5 minutes. Expanding the kit's device subcircuits alone takes about 80 s a deck. `signoff run` runs the four lane benches in parallel. The whole of `.ci/run` on a clean clone took about 19 minutes on 8 cores, 18 of them in the sign-off.

## Sign-off

`signoff` judges the project against the locked limits in `signoff/eyemap.limits.toml`, which is an exact copy of the specification's limits and must stay equal to it. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and `make test` prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics and symbols |
| `spice/` | the lane, joining the leaf cells |
| `channel/` | the long and short channel ladders and their fitting script |
| `bench/` | ngspice testbenches of the cells and the bench transmitter |
| `tools/` | the lane and channel benches, the code sweep, the phase scan, measurement code |
| `rtl/`, `tb/` | the eye memory and its self-checking testbench |
| `tests/` | unit tests of the measurement code, and test cases |
| `runs/` | recorded sweeps and scans |
| `doc/` | datasheet, cell pages, design review and design notes |
