Kunzite-eyemap datasheet
========================

Kunzite-eyemap is a 1 GBd NRZ receiver slice in SKY130 at 1.8 V. It takes a differential pad pair through a 100 ohm termination and a one-stage CTLE with four boost codes to half-rate StrongARM slicers, and demultiplexes their decisions to 250 MHz. A four-stage CML ring DCO at 500 MHz gives eight phases, each slicer clock passes through its own phase selector of 62.5 ps steps, and a monitor slicer with a 16-level ladder feeds the digital eye memory.

Every figure on this page comes from the schematic (xschem netlists with junction areas and estimated wire loads) in ngspice, and names the run that made it. Nothing here comes from a layout or from the real-number model, which do not exist yet.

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

Figures from ``signoff run signoff/eyemap.toml``, benches ``lane`` and ``lane_short``, schematic.

=================================== ================= ================== ===================
Figure                              tt, long channel  tt, short channel  limit
=================================== ================= ================== ===================
DCO half-rate period (UI)           999.87 ps         999.94 ps
PRBS7 bit errors                    0                 0                  0
bits compared after 100 UI          140               140                at least 127
eye height at the CTLE output       552 mV            727 mV             at least 60 mV (ss)
eye width at the CTLE output        0.909 UI          0.995 UI           at least 0.55 UI (ss)
d0 clock against the bit centre     -284 ps           +212 ps
receiver energy, monitor gated      9.75 pJ/bit       9.75 pJ/bit        at most 24 pJ/bit
=================================== ================= ================== ===================

At ss the DCO's top code runs at 496.2 MHz in the lane, and at ff the swept codes put it at 502.6 MHz. The lane bench refuses a DCO more than 0.2% from 500 MHz, so neither corner has lane figures yet. The d0 clock does not land on the bit centre that the bench aims at, most likely because the DCO's simulated frequency is not converged at the lane's 40 ps step limit (see the design notes). The lane still compares every bit without error with that offset.

.. image:: img/eye_lane_tt.png

The bench transmitter sends PRBS7 at 800 mVppd into 100 ohm with 60 ps edges and 200 fF of pad, timed from the DCO's own period and phase at the corner so that the data crossings fall on the edge slicers' clocks, as a locked bang-bang loop holds them. The lane settles for 100 UI and then compares at least 127 bits at the demux outputs. The codes come from a short sweep (``tools/sweep_codes.py``, records in ``runs/sweep/``), not from the logic, which does not exist yet. A run of a few hundred bits proves no low error rate, and ngspice's devices add no noise in a transient.

Energy by block
---------------

From the supply source of each block over the compared bits, tt, long channel (``energy_*_pj`` of the lane bench).

================================================ =============
Block                                            pJ/bit
================================================ =============
rx_term (vcm divider)                            0.063
ctle                                             2.748
four slicers with trim                           0.621
monitor (slicer, ladder), gated                  0.000
five demuxes                                     0.216
dco                                              1.849
six phase selectors and six cml2cmos             3.889
dividers                                         0.112
bias                                             0.251
total                                            9.751
================================================ =============

The monitor is gated off in these runs. The logic is not built yet, so its power is not included.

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

The 16 monitor phases and 8 data phases were measured at the slicer clock pins in the lane at tt (``tools/phase_scan.py tt``, ``runs/phases/tt.txt``). Monitor steps are 56.9 to 67.1 ps and data steps 58.9 to 67.1 ps, monotonic. Every demux's retimed clock rises 181 to 190 ps after its slicer clock falls, at every code. The scan was not run at ss and ff.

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
