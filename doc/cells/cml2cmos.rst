cml2cmos
========

The cell turns a differential CML clock from ``phase_sel`` into a rail-to-rail CMOS clock. It has no bias pin. The input is taken DC coupled by an NMOS pair (4/0.15 um) on a ``res_high_po_0p35`` tail with ``res_high_po_0p35`` loads of about 15.6 kohm. The tail current follows the input's high level, so the pair hands on a swing of about 0.45 V at tt whatever the selector's swing. The selector's limiting stages give it 0.55 to 0.65 V a leg at every code and corner (``phase_sel.rst``), so its delay does not follow the code. Each pair output is AC-coupled through a 5 x 5 um ``cap_mim_m3_1`` into an inverter that a 120 um ``res_high_po_0p35`` from its output holds at its own trip point, so the pair's offset is blocked and the decision level follows the inverter over corners. The two inverter outputs drive a second pair of inverters joined by a weak cross-coupled pair (L = 0.3 um), which keeps the two sides complementary and puts the output edge at the crossing of ``inp`` and ``inn``. The ``inn`` side drives the output inverter (1.26/3.0 um). The ``inp`` side carries a copy of it with its drains on the rails, so both sides see the same gate load and no extra node switches.

Because the inverters are AC-coupled, a clock that stops leaves the output undefined. A ring that starts from its balanced operating point needs no settling.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - CML clock, single-ended swing 75 to 530 mV below vdd
   * - ``out``
     - out
     - CMOS clock, high while ``inp`` > ``inn``
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Figures
-------

The deck ``bench/cml2cmos.spice`` drives the cell at 500 MHz from a ramp source through 500 ohm per leg (150 ps ramps, single-ended swing 440, 140 and 530 mV below vdd at tt, ss and ff, the selector's output at its first load step) and loads ``out`` with 30 fF (a slicer clock input and its wire). At ss and ff the runner moves the resistors and capacitors high and low with the devices. Delay is from the input crossing to ``out`` at vdd/2, 30 cycles after the start. Figures are from the schematic (``tools/cellbench.py bench/cml2cmos.spice CORNER``).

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
     - 389 ps
     - 389 ps
     - 50.0 %
     - 161 ps
     - 139 uA
     - 0.25 mW
   * - ss
     - 551 ps
     - 570 ps
     - 51.0 %
     - 191 ps
     - 128 uA
     - 0.22 mW
   * - ff
     - 283 ps
     - 274 ps
     - 49.5 %
     - 140 ps
     - 168 uA
     - 0.32 mW

The delay hardly follows the input swing. ``bench/cml2cmos_swing.spice`` gives 393.5, 389.9 and 388.4 ps at tt for 0.3, 0.4 and 0.45 V a leg, 524, 519 and 518 ps at ss and 287, 285 and 285 ps at ff. Below 0.3 V the pair no longer steers its whole tail and the delay grows, to 439 ps at tt and 609 ps at ss for 75 mV. At ss, 1.71 V and -40 C the cell still toggles at 75 mV (1,051 ps, 50.9 % duty cycle).

``bench/cml2cmos_mismatch.spice`` repeats the tt deck with the kit's mismatch models (``tt_mm``) for eight seeded samples. The rising delay spans 382 to 397 ps, the falling delay 383 to 407 ps and the duty cycle 49.3 to 50.9 %, so instances differ by about 25 ps.

Each input is the gate of a 4/0.15 um NMOS, a few fF. The kit's MIM model carries no plate parasitic, and each coupling capacitor's bottom plate (``c1``) faces the pair's output.

Schematic
---------

``cells/cml2cmos.sch`` is the source.
