bias
====

The bias cell mirrors the bench reference current to the seven consumers. The bench sinks 20 uA x bias_scale out of ``ibias_in`` through a diode-connected pmos (4 um by 2 um, two in parallel). Each output is an identical pmos that sources the same current into the consumer's own nmos diode. The 2 um length keeps the output error below 1% over the 0.5 to 1.2 V range of consumer diode voltages, so no cascode is used. A 0.45 pF MIM capacitor from the gate line to vdd holds the gate against output steps.

When ``en`` is low a transmission gate separates the gate line from the reference and a pmos pulls it to vdd, so every output stops. The reference current keeps flowing, because the bench sink is an ideal current source that needs a path.

Output assignment:

.. list-table::
   :header-rows: 1

   * - Output
     - Consumer
   * - ibias_out[0]
     - ctle
   * - ibias_out[1]
     - dco
   * - ibias_out[2]
     - slicer d0
   * - ibias_out[3]
     - slicer d1
   * - ibias_out[4]
     - slicer e0
   * - ibias_out[5]
     - slicer e1
   * - ibias_out[6]
     - monitor slicer

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ibias_in
     - inout
     - reference, the bench sinks 20 uA x bias_scale
   * - ibias_out[6:0]
     - out
     - 20 uA x bias_scale each, sourced into an nmos diode
   * - en
     - in
     - 1 enables the outputs (1.8 V CMOS)
   * - vdd, vss
     - inout
     - supplies

Figures
-------

From ``bench/bias_dc.spice``. Outputs 1 to 6 drive nmos diodes of 2 um by 0.5 um (the CTLE's input device) and output 0 drives a voltage probe.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reference current (uA)
     - 20.0
     - 17.0
     - 23.0
   * - output current at 0.8 V (uA)
     - 19.89
     - 16.89
     - 22.89
   * - output current at 0.5 V and 1.2 V (uA)
     - 19.98, 19.69
     - 16.98, 16.65
     - 22.98, 22.70
   * - consumer diode voltage (V)
     - 0.826
     - 0.810
     - 0.838
   * - supply current, enabled (uA)
     - 159.2
     - 135.2
     - 183.1
   * - power, enabled (mW)
     - 0.287
     - 0.231
     - 0.346
   * - output current with en low (nA)
     - 0.002
     - 0.016
     - 0.002

The power exceeds the 0.2 mW budget. Seven outputs and the reference at 20 uA draw 160 uA from vdd, which is 0.288 mW at 1.8 V whatever the circuit, so the budget needs either smaller output currents or a share of the output current booked to the consumers.

Source
------

Schematic ``cells/bias.sch``, symbol ``cells/bias.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
