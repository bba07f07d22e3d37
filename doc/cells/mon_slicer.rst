mon_slicer
==========

The monitor slicer is the slicer of ``cells/slicer.sch`` with a reference input pair. The reference pair (3 um by 0.15 um, two fingers, equal to the input pair) has ``refn`` on the ``xp`` side and ``refp`` on the ``xn`` side, so the latch decides on (inp - inn) - (refp - refn). ``outp`` is high when the input difference is above the reference difference. The reference pair has its own clocked tail, equal to the input pair's, so the gain from the reference to the threshold does not depend on how far the ladder's common mode is from the CTLE's. The trim pair, the trim DAC and the output latch are those of the slicer (see ``doc/cells/slicer.rst``).

The clock is gated inside the cell by a NAND with ``en`` and an inverter. When ``en`` is low the latch stays in precharge and the third input of the NOR latch holds ``outp`` low and ``outn`` high. The bias current and the trim DAC are never switched. The bias cell's outputs share one pmos gate line with the DCO's, and a switch that cut ``ibias`` drove its mirror output into triode, which moved that line by 9 mV for tens of nanoseconds and the DCO by 0.8% (tt, 10 ps limit, clock network with the lane's receivers). The DAC's diode and gates also hold about 8 pF, which took more than 100 ns to charge again after each enable. Gating costs 40 uA of DAC current while the monitor is off.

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
   * - refp, refn
     - in
     - reference pair from the ladder
   * - clk
     - in
     - CMOS clock, high evaluates and low precharges
   * - en
     - in
     - 1 runs the slicer; 0 stops its clock (1.8 V CMOS)
   * - outp, outn
     - out
     - decision, held for the whole cycle; outp high when inp - inn is above refp - refn plus the trim threshold; 0 and 1 while en is low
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

Thresholds, trim and enable figures are from ``bench/slicer_mon.spice``. The reference comes from the ladder cell, and the threshold is found by bisection on a DC input difference, 15 halvings of a 600 mV window, at the second clock edge. The ladder value is read at that edge. The bias current comes from a pmos mirror stand-in, as from the bias cell. The inputs are driven through 50 ohm per leg at 1.35 V, the clock with 60 ps ramps through 100 ohm, and each output is loaded with 8 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - threshold at levels 0, 7, 8, 9, 15 (mV)
     - -190.8, -23.9, -0.05, +23.9, +166.9
   * - ladder at the sampling edge, same levels (mV)
     - -194.0, -24.2, -0.02, +24.2, +169.7
   * - threshold per ladder level, levels 0 to 15 (mV)
     - 23.84
   * - trim LSB at level 8, end to end (mV)
     - 1.354
   * - threshold at codes -64 and +63, level 8 (mV)
     - -86.5, +85.5
   * - supply current at 500 MHz, en high, same decision every cycle (uA)
     - 116.2
   * - power with the bias current, same conditions (uW)
     - 245
   * - supply current, en low (uA)
     - 39.8
   * - current into ibias, en high and low (uA)
     - 19.8, 19.8
   * - outp and outn, en low (V)
     - 0.000, 1.800

The threshold per level is 0.7% below the ladder's 24.00 mV step, because the reference pair has slightly less gain than the input pair at the ladder's common mode and the monitor's kickback shifts the sampled ladder value. The trim LSB is 8% below the slicer's 1.47 mV and inside the 1 to 2 mV window.

Decision figures are from ``bench/slicer_mon_decision.spice`` at tt and ss, set up as the slicer's decision decks with both reference inputs at the input common mode. The decision time runs from the rising edge of ``clk`` at the pin, so it includes the clock gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - decision time, 5 mV input (ps)
     - 578
     - 760
   * - decision time, 2 mV input (ps)
     - 602
     - 791
   * - supply current at 500 MHz, data toggling (uA)
     - 139.5
     - 131.3
   * - power with the bias current (uW)
     - 287
     - 254
   * - input capacitance, clock low and high (fF)
     - 2.16, 4.49
     - 2.15, 4.38

Decisions at ff
---------------

At ff with trim code 0, the ladder at level 8 and a DC input of +2 to +6 mV, a deck with a 40 ps time-step limit gave bursts of ones that repeated every 12 to 16 edges, and the bisected offset read +6.5 mV. This is a property of the simulation, not of the cell. ``bench/mon_slicer_ff.spice`` puts the monitor and a data slicer on the same +2 mV input (50 ohm per leg, bias cell, ladder at level 8) and counts the ones of 24 decisions at three step limits:

.. list-table::
   :header-rows: 1

   * - Step limit
     - ones of the data slicer
     - ones of the monitor
   * - 40 ps
     - 24
     - 11
   * - 20 ps
     - 24
     - 24
   * - 10 ps
     - 24
     - 24

The run is ``python3 tools/cellbench.py bench/mon_slicer_ff.spice ff`` (schematic, ff, no mismatch, 57 s).

At 20 and 10 ps every decision of both slicers is a one. Runs of the same circuit at -2 mV and 0 mV with a 20 ps limit put both thresholds between -2 and 0 mV. Only the 40 ps run shows the bursts, and clocking the data slicer of that deck through two inverters removed the monitor's bursts as well, because the step placement changed. The monitor is the sensitive one because its tail and precharge switch on the clock gate's output 75 ps after the pin, away from the breakpoints of the bench's clock source, and it regenerates more slowly than the data slicer (144 ps against 77 ps from the clock's 50% point to ``sn`` falling at ff). The ladder node is slow as well: the common mode of ``refp`` and ``refn`` creeps up by about 10 mV over the first 20 edges as the reference pair's kickback settles. It moves both references together and gave no more than 30 uV of difference between them.

No change was made to the cell. Every deck that judges the monitor's threshold at ff must use a step limit of 20 ps or less. ``bench/slicer_trim.spice`` does, and at ff its monitor residual without mismatch went from 13.25 mV at 40 ps to 0.25 mV at 20 ps for about the same CPU time (``runs/attempts/slicer_residual_offset/1.txt``).

Source
------

Schematic ``cells/mon_slicer.sch``, symbol ``cells/mon_slicer.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
