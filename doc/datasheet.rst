Kunzite-eyemap datasheet
========================

Kunzite-eyemap is a 1 GBd NRZ receiver slice in SKY130 at 1.8 V. It takes a differential pad pair through a 100 ohm termination and a one-stage CTLE with four boost codes to half-rate StrongARM slicers, and demultiplexes their decisions to 250 MHz. A four-stage CML ring DCO at 500 MHz gives eight phases, each slicer clock passes through its own phase selector of 62.5 ps steps, and a monitor slicer with a 16-level ladder feeds the digital eye memory.

Every figure on this page names the run that made it and says whether it comes from the schematic (xschem netlists with junction areas and estimated wire loads, in ngspice) or from the real-number model. Nothing comes from a layout yet.

Operating conditions
--------------------

====== ======= ========= ========= ============ ==============
Corner Process Supply    Temp      R and C      Bias current
====== ======= ========= ========= ============ ==============
tt     tt      1.80 V    27 C      typical      20 uA
ss     ss      1.71 V    105 C     high         17 uA
ff     ff      1.89 V    -40 C     low          23 uA
====== ======= ========= ========= ============ ==============

Lane
----

The lane benches characterise the blocks at the corner (``tools/characterise.py``), train the logic on the real-number model, and run the whole transistor lane with the codes that the logic chose. Figures from ``signoff run signoff/eyemap.toml`` on a clean clone, benches ``lane`` and ``lane_short``, schematic.

=================================== ================== ================== ================== ===================
Figure                              tt, long           ss, long           tt, short          limit
=================================== ================== ================== ================== ===================
trained boost, band, fine           2, 6, 71           1, 12, 129         0, 6, 71
trained data phase, trims           0, all 0           0, e1 -1, rest 0   0, all 0
DCO half-rate period (UI)           999.80 ps          1001.12 ps         999.75 ps
PRBS7 bit errors                    0                  0                  0                  0
bits compared after 40 UI           140                140                140                at least 127
eye height at the CTLE output       549.4 mV           450.0 mV           711.1 mV           at least 60 mV (ss)
eye width at the CTLE output        0.909 UI           0.932 UI           0.997 UI           at least 0.55 UI (ss)
model eye height, width             552.5 mV, 0.912 UI 450.6 mV, 0.934 UI 710.5 mV, 0.998 UI
model against transistor eye (%)    0.56, 0.32         0.13, 0.17         0.09, 0.04         at most 20
d0 landing against the data code    0.5 ps             0.2 ps             1.6 ps             at most 31 ps
model edge phase, lane edge phase   +3.4, -2.9 ps      +4.7, -3.1 ps      -0.3, -2.8 ps
receiver energy, monitor gated      11.14 pJ/bit       11.14 pJ/bit       11.12 pJ/bit       at most 24 pJ/bit (tt)
=================================== ================== ================== ================== ===================

Each bench reads its codes from its own model run (``model/train_long/codes.toml`` or ``model/train_short/codes.toml`` in its run folder). The ff lane is run by the same command, and ``signoff/pending`` says where it stands.

.. image:: img/eye_lane_tt.png

The plot is from ``signoff sim signoff/eyemap.toml lane --corner tt`` (549 mV, 0.909 UI, a run before the ring's enable step was added to the bench).

The bench transmitter sends PRBS7 at 800 mVppd into 100 ohm with 60 ps edges and 200 fF of pad. It idles at its common mode until the DCO has settled (50 ns) and is then timed from the DCO's own period and phase at the corner. The clock run is the lane deck with the same idle, so both decks take the same time steps up to the first transmitted edge. The edge clocks are put on the median data crossing of the transistor front run, taken over one whole PRBS7 period, as a locked bang-bang loop holds them, and the d0 clock's landing is measured against that crossing. The lane settles for 40 UI and then compares the bits at the demux outputs. A run of a few hundred bits proves no low error rate, and ngspice's devices add no noise in a transient.

Model
-----

The logic is trained on the real-number model (``model/``, Verilator) with parameters made in ngspice at the corner (``doc/model.rst``, ``doc/characterise.rst``). Figures from ``signoff run signoff/eyemap.toml``, bench ``model``.

================================================ ============ ============ ============ ==================
Figure                                           tt           ss           ff           limit
================================================ ============ ============ ============ ==================
lock from bands 0, 7, 15 and band-6 targets      27.6 us      27.6 us      27.6 us      at most 40 us
training, long channel                           0.689 ms     0.689 ms     0.689 ms     at most 5 ms
training, short channel                          0.689 ms     0.689 ms     0.689 ms     at most 5 ms
margin at 1e-12, long channel                    0.826 UI     0.855 UI     0.832 UI     at least 0.25 UI
margin at 1e-12, short channel                   0.907 UI     0.926 UI     0.872 UI     at least 0.4 UI
random jitter assumed                            3 ps rms     3 ps rms     3 ps rms
input-referred noise (slicer ``.noise``)         0.816 mV     0.879 mV     0.740 mV
================================================ ============ ============ ============ ==================

The margins are estimates from the model's noiseless samples, its CDR phase record, the noise and the random jitter above (``tools/margin.py``). The training time is the same on both channels, because the length of a scan is set by its dwell and pixel count. In model time at tt, bring-up takes 23.45 us of frequency acquisition, 2.1 to 3.1 us of CDR lock and 1.45 us of trim (logic bench, ``doc/logic.rst``).

Oscillator
----------

From ``signoff run signoff/eyemap.toml``, bench ``dco``, schematic, at the converged time step of 10 ps (``runs/numerics/``), with the bench current fed through the bias cell as in the lane.

================================================ ============ ============ ============ ===============
Figure                                           tt           ss           ff           limit
================================================ ============ ============ ============ ===============
lowest frequency                                 284.0 MHz    230.2 MHz    332.5 MHz    at most 500 MHz
highest frequency                                774.3 MHz    559.7 MHz    1027.6 MHz   at least 500 MHz
code nearest 500 MHz (band, fine)                6, 66        12, 127      2, 172
fine step in that band (%)                       0.042-0.051  0.025-0.031  0.073-0.096  at most 0.1
fine steps that do not raise the frequency       0            0            0            0
smallest band overlap, share of the fine range   0.50         0.51         0.49
largest pull over selector codes and enable (%)  0.0046       0.0029       0.0076       at most 0.02
dco power, selectors and cml2cmos power          2.73, 4.52 mW 3.35, 4.61 mW 2.52, 4.64 mW
================================================ ============ ============ ============ ===============

At the lane's 40 ps step limit the period is 0.146% (tt), 0.120% (ss) and 0.134% (ff) longer than at 10 ps. The lane, its clock run and the characterisation share the 40 ps limit, so trained codes carry between them.

Model
-----

The logic is trained on the real-number model (``model/``, Verilator) with parameters made in ngspice at the corner (``doc/model.rst``, ``doc/characterise.rst``). Figures from ``signoff sim signoff/eyemap.toml model --corner C``.

================================================ ============ ============ ============ ==================
Figure                                           tt           ss           ff           limit
================================================ ============ ============ ============ ==================
lock from bands 0, 7, 15 and band-6 targets      27.6 us      27.6 us      27.6 us      at most 40 us
training, long channel                           0.689 ms     0.689 ms     0.689 ms     at most 5 ms
training, short channel                          0.689 ms     0.689 ms     0.689 ms     at most 5 ms
margin at 1e-12, long channel                    0.826 UI     0.855 UI     0.832 UI     at least 0.25 UI
margin at 1e-12, short channel                   0.907 UI     0.926 UI     0.872 UI     at least 0.4 UI
random jitter assumed                            3 ps rms     3 ps rms     3 ps rms
input-referred noise (slicer ``.noise``)         0.816 mV     0.879 mV     0.740 mV
================================================ ============ ============ ============ ==================

The margins are estimates from the model's noiseless samples, its CDR phase record, the noise and the random jitter above (``tools/margin.py``). The training time is the same on both channels, because the length of a scan is set by its dwell and pixel count. In model time at tt, bring-up takes 23.45 us of frequency acquisition, 2.1 to 3.1 us of CDR lock and 1.45 us of trim (logic bench, ``doc/logic.rst``).

Oscillator
----------

From ``signoff sim signoff/eyemap.toml dco --corner C``, schematic, at the converged time step of 10 ps (``runs/numerics/``).

================================================ ============ ============ ============ ===============
Figure                                           tt           ss           ff           limit
================================================ ============ ============ ============ ===============
lowest frequency                                 285.1 MHz    230.9 MHz    334.0 MHz    at most 500 MHz
highest frequency                                776.9 MHz    560.7 MHz    1031 MHz     at least 500 MHz
code nearest 500 MHz (band, fine)                5, 181       12, 118      2, 167
fine step in that band (%)                       0.044-0.054  0.025-0.031  0.072-0.096  at most 0.1
fine steps that do not raise the frequency       0            0            0            0
smallest band overlap, share of the fine range   0.50         0.51         0.49
largest pull over selector codes and enable (%)  0.0044       0.0029       0.0076       at most 0.02
================================================ ============ ============ ============ ===============

These runs fed the DCO from an ideal bench current. The bench now feeds it through the bias cell, as the lane does, and ``signoff run`` gives its figures at each landing. At the lane's 40 ps step limit the period is 0.146% (tt), 0.120% (ss) and 0.134% (ff) longer than at 10 ps. The lane, its clock run and the characterisation share the 40 ps limit, so trained codes carry between them. The DCO draws 2.77 mW at tt and the six selectors with their cml2cmos 4.52 mW.

Energy by block
---------------

From the supply source of each block over the compared bits, tt, long channel, trained codes (``energy_*_pj`` of the lane bench, ``signoff sim signoff/eyemap.toml lane --corner tt``, schematic).

================================================ =============
Block                                            pJ/bit
================================================ =============
rx_term (vcm divider)                            0.063
ctle                                             2.748
four slicers with trim                           0.634
monitor (slicer, ladder), gated                  0.000
five demuxes                                     0.260
dco with its tap followers                       2.739
six phase selectors and six cml2cmos             4.331
dividers                                         0.112
bias                                             0.251
total                                            11.138
================================================ =============

The monitor's selector stays on while the monitor is gated (``monitor_selector_gate`` in ``signoff/pending``), and its share is in the selectors' line. The logic's power comes from the flow, which is not built yet, so it is not included.

Channels
--------

The channels are the project's own RLGC ladders with skin and dielectric branches (``channel/``). No compliance with a standard is claimed.

========= ======================= ===================== ===================
Channel   Loss at 500 MHz         Loss at 1 GHz         Pulse error
========= ======================= ===================== ===================
long      14.20 dB                26.1 dB               0.007 %
short     2.20 dB                 3.5 dB                0.237 %
========= ======================= ===================== ===================

Loss is the differential insertion loss between 50 ohm terminations, and the pulse error is the transient pulse against the inverse FFT of the ladder's own S21, as a share of the pulse peak (``tools/channel_bench.py``).

.. image:: img/channel_loss.png

Clock phases
------------

The 16 monitor and 8 data phases are measured at the slicer clock pins in one stepped run of the DCO with its six selectors, cml2cmos and slicer clock loads (``tools/phase_scan.py CORNER``, ``runs/phases/``, schematic). The phases are monotonic at every corner.

====== ================== ================== ======================
Corner Monitor steps (ps) Data steps (ps)    Within 62.5 +- 20 ps
====== ================== ================== ======================
tt     59.1 to 66.4       59.1 to 69.3       yes
ss     30.3 to 73.4       37.8 to 73.5       no
ff     50.4 to 86.0       50.6 to 89.0       no
====== ================== ================== ======================

At ss and ff the steps at the tap boundaries fall outside the window (``phase_steps_corners`` in ``signoff/pending``). The edge clock sits 500.7 ps after the d0 clock at tt.

Cells
-----

The figures below come from the cell testbenches, run through ``tools/cellbench.py bench/NAME.spice CORNER``.

=================== ====================================== ============ ============ ============
Cell                Figure                                 tt           ss           ff
=================== ====================================== ============ ============ ============
rx_term             differential input resistance          100.1 ohm    117.1 ohm    84.4 ohm
rx_term             pad capacitance per leg                200.3 fF     217.2 fF     182.7 fF
rx_term             vcm                                    1.200 V      1.140 V      1.260 V
ctle                peaking at 500 MHz, codes 0 and 3      3.0, 11.4 dB 4.2, 10.9 dB 1.9, 11.1 dB
ctle                output common mode                     1.347 V      1.259 V      1.451 V
ctle                zero-mode residual with data on pads   109 uVpp     109 uVpp     83 uVpp
slicer              trim LSB, end to end                   1.469 mV     1.433 mV     1.514 mV
slicer              trim range                             -93.9/+92.7  -91.6/+90.3  -96.8/+95.5
slicer              decision time, 5 mV input              441 ps       584 ps       338 ps
ladder              level step (level 8 at 0 mV)           24.00 mV     22.87 mV     25.07 mV
cml2cmos            delay, duty cycle                      303 ps, 49.9 % 433 ps, 50.9 % 221 ps, 49.6 %
div2                clock to q                             268 ps       341 ps       213 ps
demux               PRBS capture errors                    0            0            0
=================== ====================================== ============ ============ ============

The termination is untrimmed poly, so its resistance follows the resistor corner. The ladder is a string from vdd, so its step follows the supply.
