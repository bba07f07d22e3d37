slicer
======

The slicer is a StrongARM latch followed by an SR latch. While ``clk`` is low, four pmos devices precharge the latch outputs (``sn``, ``sp``) and the drains of the input pair (``xp``, ``xn``) to vdd, so no state is carried from one cycle to the next. On the rising edge the tail (2 um) turns on, the input pair (3 um by 0.15 um, two fingers) discharges ``xp`` and ``xn``, and the cross-coupled pair regenerates. The side of the larger input falls, so ``sn`` falls when inp > inn. An inverter on each latch output drives a NOR latch, which keeps the decision until the next evaluation and sets ``outp`` high when inp > inn. The inverters matter: a latch gate loading ``sn`` and ``sp`` directly has a capacitance that depends on the stored state, and that was seen to bias each decision toward the previous one.

Trim
----

A trim pair (1.5 um, half the input pair) sits in parallel with the input pair and has its own clocked tail (1 um). Its gates ``tp`` and ``tn`` hang from vdd through a poly resistor network, and a current DAC pulls binary-weighted currents from them. The separate tail keeps the trim gain independent of the input common mode, because the trim pair's current no longer depends on how the input pair shares a tail with it.

The DAC unit is an nmos of 0.5 um by 8 um. The ``ibias`` current (20 uA x bias_scale) flows into a diode of 64 units, so a unit carries 0.31 uA x bias_scale. Bits 0 to 5 (1 to 32 units) steer their current to ``tp`` when set and to ``tn`` when clear. The sign bit (64 units) steers to ``tn`` when set. A fixed unit on ``tn`` removes the half step, so the difference of the two currents is exactly 2 x code units for a two's complement code from -64 to +63. The total current is constant, which holds the common mode of ``tp`` and ``tn``.

Each trim gate sees about 5 kohm (res_high_po, 0.35 um by 4.4 um) to a shared node, which a further 8.8 kohm connects to vdd. The trim voltage is a current from the bias cell times a poly resistance, and the corners move the bias current as a bandgap current over a poly resistor would, so the product, and the LSB, stay nearly constant. The common mode of the trim gates is 0.45 V below vdd, as is the CTLE output common mode. A positive code lowers ``tp`` against ``tn`` and so raises the decision threshold. A 72 fF MIM capacitor on each trim gate holds it against kickback.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - data from the CTLE output, common mode 1.2 to 1.45 V
   * - clk
     - in
     - CMOS clock, high evaluates and low precharges
   * - outp, outn
     - out
     - decision, held for the whole cycle; outp high when inp - inn is above the threshold
   * - trim[6:0]
     - in
     - threshold code in two's complement, -64 to +63 (1.8 V CMOS)
   * - ibias
     - in
     - 20 uA x bias_scale from the bias cell, sunk by the internal diode
   * - vdd, vss
     - inout
     - supplies

Figures
-------

The trim figures are from ``bench/slicer_offset.spice`` at each corner. The threshold is found by bisection on a DC input difference, 14 halvings of a 400 mV window, at codes -64, -32, -1, 0, 1, 32 and 63. The end-to-end LSB is the threshold span from code -64 to code +63 divided by 127. The decision figures are from ``bench/slicer_decision.spice`` at each corner, with the sign of the input flipping every cycle. Decision time runs from the clock's rising 50% point to the 50% point of ``outp``, the worst of three edges in either direction. Power includes the 20 uA bias current at vdd. Input capacitance is the small-signal value at 1 GHz with the clock held low or high. Every deck drives the inputs through 50 ohm per leg at a common mode 0.45 V below vdd, drives the clock with 60 ps ramps through 100 ohm, and loads each output with 8 fF for the demux input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trim LSB, end to end (mV)
     - 1.469
     - 1.433
     - 1.518
   * - trim LSB about code 0 (mV)
     - 1.538
     - 1.501
     - 1.575
   * - threshold at codes -64 and +63 (mV)
     - -93.9, +92.7
     - -91.6, +90.3
     - -97.1, +95.7
   * - threshold at code 0 (mV)
     - -0.04
     - -0.06
     - -0.04
   * - decision time, 5 mV input (ps)
     - 441
     - 584
     - 335
   * - decision time, 2 mV input (ps)
     - 466
     - 616
     - 353
   * - supply current at 500 MHz (uA)
     - 103.4
     - 96.3
     - 111.4
   * - power with the bias current (uW)
     - 222
     - 194
     - 255
   * - input capacitance, clock low and high (fF)
     - 2.16, 4.50
     - 2.15, 4.39
     - 2.19, 4.59

At tt the end-to-end LSB is 1.55, 1.47 and 1.45 mV for input common modes of 1.2, 1.35 and 1.45 V, so the trim gain barely depends on the CTLE's common mode. The trim DAC takes 40 uA of the supply current at tt. The threshold at code 0 is zero for a device without mismatch, because the cell is symmetric and the DAC currents balance.

Trim search
-----------

``bench/slicer_trim.spice`` is the ``slicer_trim`` bench of ``signoff/eyemap.toml``, and the row ``slicer_residual_offset`` holds its figure ``residual_offset_mv`` to at most 10 mV over 20 mismatch samples. The deck is the receiver's front end as the trim sees it. The bench transmitter idles at its common mode behind 50 ohm per leg, ``rx_term`` and the CTLE (boost code 0) follow, and the bias cell feeds the CTLE and all five slicers from the bench current. The four slicers and the monitor (reference from the ``ladder`` cell at level 8) hang on the CTLE outputs, each with its own clock source (60 ps edges through 100 ohm, all on the same edge) and its own demux input load. That load is the demux's two capture gates and the inverters behind them, one gate pair on, built from the kit's devices of ``cells/demux.sch``. The whole demux cell doubled the CPU time of a run.

The trim runs with ``zero`` set, so the slicers see the CTLE's own offset, output common mode and output impedance. It follows ``rtl/trim.sv``: a successive approximation in offset binary from bit 6 down to bit 0, where a trial bit is kept when the slicer decides one. The logic counts 64 decisions a step and keeps the bit on more than 32 ones. ngspice's devices are silent, so the deck takes one decision a step, the one of the second clock edge after the operating point, which lets the ladder and the CTLE output carry the first edge's kickback. The code is the trial value with its top bit inverted, as in the logic.

The residual is then found in data mode. ``zero`` is cleared and the CTLE's DC gain from the transmitter to its output is measured from two operating points at +-10 mV. A bisection of 6 halvings over +-16 mV at the slicer input (0.5 mV bins) moves the transmitter's differential level, divided by that gain. The pads are shared, so each distinct trial level gets its own clock cycle after a first cycle for the kickback, and the level steps 0.5 ns after the previous decision. The residual is the threshold left at the trimmed code, referred to the slicer input, against the CTLE output with zero input on the pads. It therefore includes any change of the CTLE's offset between zero mode and data mode. A search that ends at either edge reports 16 mV. The deck prints each slicer's code and residual (slicer 0 to 4 are d0, d1, e0, e1 and the monitor), the CTLE's zero-mode output offset ``ctle_zero_mv`` and gain ``ctle_gain``, which differ between samples, and the worst magnitude as ``residual_offset_mv``.

The time-step limit is 20 ps. At 40 ps the monitor's decisions at ff depend on where the steps fall (``doc/cells/mon_slicer.rst``).

The results below are from ``signoff sim signoff/eyemap.toml slicer_trim`` with the bench entry added, run on the schematic with 20 mismatch samples (seeds 1 to 20) at each corner, with a 20 ps step limit. ``signoff run`` draws its 20 samples at tt only, because the row names no corners, so ss and ff are design runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - residual_offset_mv, worst of 20 samples
     - 1.75
     - 1.75
     - 1.75
   * - residual_offset_mv, range over the samples
     - 0.75 to 1.75
     - 0.75 to 1.75
     - 0.75 to 1.75
   * - residual_offset_mv without mismatch
     - 0.25
     - 0.25
     - 0.25
   * - CTLE zero-mode output offset, range (mV)
     - -10.4 to +11.1
     - -10.0 to +10.6
     - -10.7 to +11.4
   * - trim codes d0, d1, e0, e1
     - -27 to +28
     - -28 to +29
     - -27 to +28
   * - trim code of the monitor
     - -38 to +30
     - -41 to +37
     - -43 to +57
   * - CTLE gain, transmitter to CTLE output
     - 0.470 to 0.484
     - 0.506 to 0.522
     - 0.427 to 0.440

Every residual lies between -1.75 and +0.25 mV, within about one LSB below zero, because the logic keeps the largest code whose threshold is still below the input. The monitor's trim code reached +57 of +63 in one ff sample, so its trim range has less margin than the data slicers'. A run costs 45 to 60 CPU seconds (measured with ``time`` on single runs, tt and ff), about 10 s of it reading the netlist, so the 20 samples of the row take about 17 CPU minutes.

``tests/faults/slicer_trim_bit_weight.patch`` draws the unit source of trim bit 5 with 16 units instead of 32. On a patched copy the bench read 16 mV (the window edge) in 19 of the 20 samples at tt, so the row fails. ``tests/test_slicer_trim.py`` runs the deck on behavioural stand-ins of the cells with known offsets, trim LSB and CTLE offsets, and checks the codes, the residuals and their sign, the worst of five in both orders, the window edge, a missing cell, and that the demux input load still has the devices of ``cells/demux.sch``.

Source
------

Schematic ``cells/slicer.sch``, symbol ``cells/slicer.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
