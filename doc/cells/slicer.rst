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

``bench/slicer_trim.spice`` trims the four slicers and the monitor slicer (reference at ladder level 8) in one transient per step. For each slicer a 7-step binary search finds the smallest code whose threshold is above 0 V, with the input difference at 0 V, and a 10-step bisection over +-40 mV then finds the threshold left at that code. Every run takes one evaluation from the precharged state. The deck prints the worst magnitude as ``residual_offset_mv``. Because the chosen code leaves the threshold just above 0 V, the residual is at most one LSB; at tt without mismatch it is 1.60 mV.

Source
------

Schematic ``cells/slicer.sch``, symbol ``cells/slicer.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
