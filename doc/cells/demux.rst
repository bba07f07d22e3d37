demux
=====

The cell splits a slicer's decisions, one every 2 ns, into two outputs at 250 MHz. A retiming flip-flop samples the master divider's clock ``div`` on the falling edge of the slicer clock ``clk`` and gives ``rclk``. ``q1`` takes ``d`` on the rising edge of ``rclk``. ``q0`` takes ``d`` on the falling edge 2 ns before, and a latch that is transparent while ``rclk`` is high holds it until the rising edge. Both outputs therefore change together on the rising ``rclk`` edge, once per 4 ns, and ``q0`` carries the earlier of the two bits. Because ``rclk`` follows the slicer's own clock, every demux captures ``d`` about 1.2 ns after its slicer's rising clock edge, near the middle of the 2 ns for which ``d`` is valid, at every phase code and corner.

All three flip-flops are static master-slave flip-flops with transmission gates and clocked feedback inverters. The ``q1`` flip-flop drives its output inverter directly. The ``q0`` flip-flop drives a clocked inverter that opens on the same clock phases as the ``q1`` flip-flop's slave, with a clocked keeper and its own output inverter, so the two outputs leave the rising ``rclk`` edge within 60 ps of each other. The latch shuts on the falling ``rclk`` edge that opens the ``q0`` flip-flop's slave, a transmission gate and an inverter before the next bit reaches the latch input. The retiming flip-flop regenerates through its feedback loops, so a ``div`` edge close to the falling ``clk`` edge resolves into one clean ``rclk`` edge, either on that cycle or on the next. The internal net ``rclk`` is probed by the lane bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``d``
     - in
     - slicer decision, valid from 100 to 300 ps after the rising ``clk`` edge until the next one
   * - ``clk``
     - in
     - the slicer's CMOS clock, 500 MHz
   * - ``div``
     - in
     - master divider output, 250 MHz (``q`` of the master ``div2``, ``qh`` for the d1 and e1 demuxes)
   * - ``q0``, ``q1``
     - out
     - ``d`` taken at the falling ``rclk`` edge (``q0``) and at the rising edge 2 ns later (``q1``), both changing on the rising edge and held for 4 ns
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Figures
-------

``bench/demux_capture.spice`` clocks the cell at 500 MHz from a ramp source through 100 ohm (120 ps ramps) with ``div`` edges 100 ps after a rising ``clk`` edge. ``d`` is a PRBS7 sequence, one bit a cycle, with 60 ps edges through 100 ohm, changing 100, 200 and 300 ps after the rising ``clk`` edge. ``q0`` and ``q1`` are loaded with 10 fF. The deck reads each output 1.8 and 3.8 ns after the rising ``rclk`` edge that moves it and compares it with ``d`` at the falling ``clk`` edge that took it, so a bit lost at the falling ``rclk`` edge in between counts as an error. It also measures ``rclk`` and both outputs against the falling ``clk`` edge.

``bench/demux_window.spice`` moves one ``div`` edge from 300 ps before to 300 ps after the falling ``clk`` edge and measures ``rclk``. The window is the span of ``div`` edge positions, relative to the falling ``clk`` edge at vdd/2, from the position where the ``rclk`` delay has grown by 10 % to the position from which ``rclk`` waits for the next falling edge. At every position ``rclk`` makes exactly one transition, without a runt. The table is from both decks on the schematic (``tools/cellbench.py bench/demux_capture.spice tt ss ff`` and the same for ``demux_window``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits checked, errors
     - clk to rclk
     - rclk to q0, q1 (rise and fall)
     - Retiming window
     - Power
   * - tt
     - 198, 0
     - 194 ps
     - 317 to 342 ps, 315 to 329 ps
     - -25 to -12 ps
     - 61 uW
   * - ss
     - 198, 0
     - 250 ps
     - 415 to 474 ps, 438 to 439 ps
     - -40 to -20 ps
     - 56 uW
   * - ff
     - 198, 0
     - 160 ps
     - 256 to 258 ps, 236 to 265 ps
     - -16 to -4 ps
     - 66 uW

The table gives the window of a rising ``div`` edge. A falling ``div`` edge has its window 40 to 70 ps later (24 to 44 ps at tt, 28 to 48 ps at ss and 20 to 40 ps at ff), and ``rclk`` follows it 50 to 70 ps later than a rising one. Every ``div`` edge more than 50 ps from the falling ``clk`` edge (70 ps at ss) is therefore taken at its nominal delay, well inside the 300 ps that the lane's clock plan allows.

In the lane's clock network every demux keeps at least 347 ps of setup and hold at tt, 381 ps at ss and 319 ps at ff, at every data code and monitor code (``runs/phases/demux_tt.txt``, ``demux_ss.txt`` and ``demux_ff.txt``, made by ``tools/demux_timing.py`` on the schematic with the extracted DCO). Monitor code 0 sets the worst setup and the e1 demux, on ``qh``, the worst hold at every corner. The inputs load their drivers with about 7 fF (``d``), 2 fF (``clk``) and 3 fF (``div``).

Into the logic
--------------

The logic's first rank (``spice/first_rank.spice``, one ``sky130_fd_sc_hd__dfxtp_1`` of the kit on each output, behind four clock buffers that stand for the flow's clock tree) takes all ten demux outputs on the falling edge of ``clk250``, the master divider's ``qh``, through a tree whose root inverts. The tree delays that edge by 0.69 ns at tt, 0.93 ns at ss and 0.57 ns at ff (scratch deck of ``spice/first_rank.spice``). The d1 and e1 demuxes retime ``qh`` and the others ``q``, so every demux's outputs change in one half of the 4 ns frame, from the monitor at code 0 to the e1 demux, and the rank's edge falls in the other half. Over every data and monitor code the ``capture`` bench measured at least 462 ps of setup (e1) and 1283 ps of hold (monitor at code 0) at tt, ss and ff (``doc/capture.rst``, schematic with the extracted DCO). The rising edge of ``q`` left only 149 to 155 ps of hold at ss, and ``qh``'s rising edge or ``q``'s falling edge would land among the changes.

Schematic
---------

``cells/demux.sch`` is the source.
