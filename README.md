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

RESULTS_TABLE

## Commands

The main job runs the transistor lane at the typical corner on the long channel and prints its errors, eye and energy:

    make lane

The test command builds the netlists, runs the unit tests and the eye-memory testbench, then the whole sign-off, and prints the open items:

    make test

Both need the tools of this machine's image on `PATH` (ngspice, xschem, Icarus Verilog, Yosys) with the SKY130A PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make` installs the two Python packages it needs (numpy and pytest) when they are missing. `.ci/run` installs everything and calls `make test`.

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
