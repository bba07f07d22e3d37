cml2cmos
========

The cell turns a differential CML clock from ``phase_sel`` into a rail-to-rail CMOS clock. It has no bias pin. Each input is AC-coupled through a 7 x 7 um ``cap_mim_m3_1`` into an inverter that a 120 um ``res_high_po_0p35`` from its output holds at its own trip point, so the decision level follows the inverter over corners and the input common mode does not matter. The two inverter outputs drive a second pair of inverters joined by a weak cross-coupled pair, which keeps the two sides complementary and puts the output edge at the crossing of ``inp`` and ``inn``. The ``inn`` side drives the output inverter (1.5/3.6 um) and the ``inp`` side an unloaded copy of it, so both sides see the same load.

Because the input is AC-coupled, a clock that stops leaves the output undefined. The high-pass corner of the coupling is well below 500 MHz (about 60 mV of droop per half cycle at tt), and a ring that starts from its balanced operating point needs no settling.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - CML clock, single-ended swing 300 to 450 mV below vdd
   * - ``out``
     - out
     - CMOS clock, high while ``inp`` > ``inn``
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Figures
-------

The deck ``bench/cml2cmos.spice`` drives the cell at 500 MHz from a ramp source through 500 ohm per leg (150 ps ramps, single-ended swing 400, 300 and 450 mV below vdd) and load ``out`` with 30 fF (a slicer clock input and its wire). At ss and ff the runner moves the resistors and capacitors high and low with the devices. Delay is from the input crossing to ``out`` at vdd/2, 30 cycles after the start.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, rising
     - Delay, falling
     - Duty cycle
     - Output rise, 10 to 90 %
     - Supply current
     - Power
   * - tt
     - 303 ps
     - 300 ps
     - 49.9 %
     - 137 ps
     - 107 uA
     - 0.19 mW
   * - ss
     - 433 ps
     - 450 ps
     - 50.9 %
     - 164 ps
     - 104 uA
     - 0.18 mW
   * - ff
     - 221 ps
     - 213 ps
     - 49.6 %
     - 116 ps
     - 121 uA
     - 0.23 mW

``bench/cml2cmos_mismatch.spice`` repeats the tt deck with the kit's mismatch models (``tt_mm``) for eight seeded samples. The rising delay spans 295 to 309 ps, the falling delay 278 to 307 ps and the duty cycle 48.6 to 50.4 %, so instances differ by about 15 ps.

The small-signal load of each input at 500 MHz, at the operating point, is about 3 fF in parallel with 17 kohm. The kit's MIM model carries no plate parasitic, and the coupling capacitor's bottom plate (``c1``) faces the input.

Schematic
---------

``cells/cml2cmos.sch`` is the source.
