ladder
======

The ladder sets the monitor slicer's reference. A res_high_po string runs from vdd to vss with 17 taps, ``t0`` to ``t16``, 12 mV apart at 20 uA. The 16 segments between the taps are identical (res_high_po_1p41, 1.4 um long, about 600 ohm). A 17.7 kohm resistor above the string and three of 20.8 kohm below it put the centre tap ``t8`` at 1.35 V, the CTLE output common mode at tt.

Two transmission-gate trees of 16 to 1 select the outputs. For level k, ``refp`` takes tap k and ``refn`` takes tap 16 - k, so refp - refn = (k - 8) x 24 mV. Level 8 connects both outputs to ``t8`` through equal paths that carry no DC current, so it reads exactly 0 mV, and the steps above and below it are equal because the segments are. Each gate has a 0.42 um nmos and a 2 um pmos, since the nmos is barely on at 1.35 V. A 72 fF MIM capacitor on each output holds the level against the monitor slicer's kickback.

When ``en`` is low an nmos at the bottom of the string opens. No current flows and every tap, and both outputs, rise to vdd.

The string is a divider from vdd, so the step scales with the supply (22.9 mV at ss, 25.1 mV at ff). The common mode follows vdd in the same way as the CTLE output common mode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - refp, refn
     - out
     - reference pair for mon_slicer, refp - refn = (level - 8) x 24 mV at tt
   * - level[3:0]
     - in
     - level code 0 to 15, binary (1.8 V CMOS)
   * - en
     - in
     - 1 enables the string current
   * - vdd, vss
     - inout
     - supplies

Figures
-------

Levels, common mode and current are from ``bench/ladder_levels.spice`` at each corner, by an operating point at each of the 16 codes. Settling is from ``bench/ladder_settle.spice``: the code steps from 0 to 15 with 60 ps edges while a mon_slicer clocked at 500 MHz loads the outputs, and the output is read at each rising clock edge. The settling time is the first edge after the step from which every sample is within 0.5 mV of the last one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step, mean over the 15 steps (mV)
     - 24.000
     - 22.868
     - 25.070
   * - smallest and largest step (mV)
     - 23.999, 24.001
     - 22.868, 22.869
     - 25.069, 25.070
   * - level 8 (mV)
     - 0.000
     - 0.000
     - 0.000
   * - levels 0 and 15 (mV)
     - -192.0, +168.0
     - -182.9, +160.1
     - -200.6, +175.5
   * - output common mode (V)
     - 1.350
     - 1.283
     - 1.417
   * - string current (uA)
     - 19.99
     - 16.44
     - 24.52
   * - current with en low (nA)
     - 0.28
     - 1.08
     - 0.24
   * - settling after a step from level 0 to 15 (ns)
     - 10.9
     -
     -
   * - shift of the sampled level by kickback, level 15 (mV)
     - 0.4
     -
     -

The settled level at the sampling edge is 168.4 mV against 168.0 mV at DC, because the monitor's kickback charge is not fully returned within a cycle. The output ripple between edges is 6.2 mV peak to peak.

Source
------

Schematic ``cells/ladder.sch``, symbol ``cells/ladder.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
