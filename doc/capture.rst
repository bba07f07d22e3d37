Capture at the first rank
=========================

The logic's first rank takes all ten demux outputs on the falling edge of ``clk250``, the master divider's ``qh``, after the clock tree that the flow will build (``spice/first_rank.spice``, where the kit's ``dfxtp_1`` flip-flops are clocked at ``clk_leaf``). Each demux changes both its outputs on the rising edge of its own ``rclk``, which follows its slicer's clock, so the outputs move with the data and monitor codes while ``clk_leaf`` stays where the divider puts it. The ``capture`` bench measures how far every output's changes stay from the capturing ``clk_leaf`` edge over every code, at each corner, and the headroom of the clock network's CML tails in the same run.

Setup is the time from an output's change to the next rising ``clk_leaf`` edge, and hold the time from the last rising ``clk_leaf`` edge to the change, both between 50% crossings. They are raw margins: the flip-flop's own setup and hold must fit inside them, which is why each must be at least 150 ps.

The bench
---------

``tools/capture_bench.py`` runs under signoff as the command bench ``capture`` of ``signoff/eyemap.toml``. It takes the corner from signoff's environment, works in its own run folder, and reads no other bench's output. Its deck holds the DCO (the merged extraction of the drawn layout), the lane's six phase selectors and their ``cml2cmos``, the five slicers, the monitor slicer with its ladder at level 8, the five demuxes, both dividers and the first rank, connected as in ``spice/rx_lane.spice``. The first rank's ``clk250`` is the master divider's ``qh`` (``divb`` in the deck), and its clock tree inverts at the root, and the kit's cells for it are written into the run folder, because signoff's netlist holds only the project's cells. Every run uses one thread and the lane's 40 ps step limit, except at ff, where the bench runs at 20 ps. At 40 ps the monitor slicer at ff took wrong decisions with ±150 mV at its input when its clock edge fell about 40 ps after e1's (monitor code 1), so its outputs skipped frames, and at 20 ps it took none. At tt, before the selectors had their limiting stages, the whole bench at 20 ps moved every setup and hold by 16 ps or less against 40 ps (``runs/capture/tt_20ps.txt``), and cost 429 CPU s against 256 s.

The DCO code is found in the run folder. A ``.dc`` sweep gives the DAC current of every code, and a 40 ns transient of the DCO alone at the start code gives its frequency. The selectors, the receivers and the stimulus slow the ring against the DCO alone (by 0.46% at tt and 0.43% at ss in these runs), so the search aims the DCO alone above 500 MHz by the corner's ratio. While a trial is more than 0.06% from that target, the next code is the one whose current the last two trials put there (the first trial scales its current by the frequency ratio). After at most four trials the nearest code is kept. The start codes are the results of these runs, so the search normally ends at its first or second trial. The loaded ring in the capture run must be within 0.2% of 500 MHz, the lane's window. When it is not, the ratio measured in that run moves the code and the capture run is made once more, and a second miss fails the bench.

The capture run steps the codes in 16 segments after 18 ns of settling. In segment k the monitor is at code k and both data selectors at code k modulo 8, so every monitor code is read once and every data code twice. The edge selectors and the divider's selector keep code 0, as in the lane. The three moving selectors share no path to the demuxes, and the ring's pull over their codes is below 0.02%. They do share the ring's taps, and the same data code read in its two segments, beside monitor codes k and k + 8, differs by up to 15 ps at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - settling before the first segment
     - 18 ns
   * - segment
     - 9.6 ns, every change read from the code step
   * - part of a segment that must hold a rise and a fall of every output
     - its last 8.1 ns
   * - slicer input
     - 125 MHz square, ±150 mV differential through 600 ohm a leg, common mode vdd - 0.45 V
   * - step limit
     - 40 ps at tt and ss, 20 ps at ff

Every change of an output counts from the code step on, so the worst includes the code step's own transient, which a lane sees whenever the logic moves a code. A selector settles within about 5 ps of its new phase 2.5 ns after a step at tt. Before the selectors had their limiting stages, the d1 clock overshot its new phase by 25 ps 1.7 ns after a step. A change within about 1.5 ns of the step still comes from the former code, because an output follows its slicer's clock about 1.3 ns later. Two frames after that must hold a rising and a falling change of every output, because an output's rising and falling changes lie up to 43 ps apart (mq0 at tt), and a segment that read one direction alone would miss the other.

Slicer input
~~~~~~~~~~~~

The capture timing does not depend on the data, because each demux retimes its slicer's decision onto its ``rclk``. The data only has to make every output change in every frame, and has to stay away from every slicer's sampling edge so that no decision is late or lost. A square wave at a quarter of the slicer clock does both: every slicer decides 0, 0, 1, 1, so both outputs of every demux change on every ``rclk`` edge, and they alternate between rising and falling.

The square wave comes from a seventh phase selector on the ring, its ``cml2cmos`` and two ``div2`` cells, so it stays locked to the ring, and two inverter stages drive each leg through a resistive divider whose Thevenin resistance is 600 ohm. Its selector code is fixed for the whole run. It is chosen, from the crossing's measured place at code 0 (0.80, 0.94 and 0.68 ns after the d0 sampling edge at tt, ss and ff), to put the crossing between d1's sampling edge at code +3 and e1's, the widest gap that holds in every segment. A code that changed between segments would move the crossing past a sampling edge and leave an output without a change for a frame. The bench measures the nearest crossing to any slicer's sampling edge and fails below 60 ps.

Tail headroom and selector swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run saves ``vds`` and ``vdsat`` of every CML tail of the DCO and the six selectors, found by ``tools/clock_headroom.py`` by connectivity in signoff's netlist. ``tail_headroom_mv`` is the least ``vds - vdsat`` over the settled part of every segment. ``selector_swing_spread_pct`` is the largest spread of a selector's output swing over its codes, relative to its mean, over d0, d1 and the monitor. The edge and divider selectors hold one code in the lane, and the monitor passes every code of the same cell.

Figures
-------

The table is from ``signoff sim signoff/eyemap.toml capture --corner CORNER`` at each corner, on the schematic cells with the DCO's merged extraction, with the demux that moves both outputs on the rising ``rclk`` edge, the e1 demux on ``qh``, the first rank on the falling ``clk250`` edge and the selectors with limiting stages. ``runs/capture/tt.txt``, ``ss.txt`` and ``ff.txt`` hold each run's per-code table: every output at every code, its setup and hold in ps, the worst of the segments at that code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``capture_setup_ps``
     - at least 150
     - 505.0 (e1q0)
     - 569.3 (e1q0)
     - 462.4 (e1q1)
   * - ``capture_hold_ps``
     - at least 150
     - 1394.1 (mq1, 0)
     - 1282.8 (mq1, 0)
     - 1466.5 (mq1, 0)
   * - ``tail_headroom_mv``
     - at least 50
     - 357.2 (monitor selector's multiplexer)
     - 66.7 (DCO's swing replica)
     - 558.7 (monitor selector's multiplexer)
   * - ``selector_swing_spread_pct``
     - at most 10
     - 2.98 (monitor)
     - 2.58 (monitor)
     - 2.72 (monitor)
   * - loaded ring
     -
     - 499.93 MHz
     - 499.95 MHz
     - 499.60 MHz
   * - DCO code (band, fine)
     -
     - 7, 124
     - 14, 88
     - 4, 86
   * - nearest data crossing to a sampling edge
     - at least 60 ps
     - 90 ps
     - 107 ps
     - 98 ps
   * - step limit
     -
     - 40 ps
     - 40 ps
     - 20 ps
   * - ``cpu_s``
     - budget 300
     - 307
     - 274
     - 534

Every output changes in one half of the 4 ns frame, from the monitor at code 0 (-0.5 UI), the earliest, to the e1 demux, the latest. The first rank's clock leaf rises in the other half, 0.46 to 0.57 ns after the last change and 1.28 to 1.47 ns before the first. With the rising edge of the master divider's ``q`` as the rank's clock, the same bench gave 148.9 ps of hold at ss with e1 on ``q`` and 155 ps with e1 on ``qh``, because that edge reached the flip-flops just before the monitor's changes at code 0. The falling edge of ``qh`` comes 3 ns after the rising edge of ``q``, and the rank's tree turns it into a rising edge at ``clk_leaf`` through its inverting root.

Each row takes the worse of an output's rising and falling changes. A row also holds the changes in the first 1.5 ns after the step into that code, which still follow the former code, so the first data code of each pass (-4 after +3) shows the setup of +3 and reads about 360 ps below its neighbour at tt.

CPU
~~~

``cpu_s`` is the user and system time of every ngspice child. The ``.dc`` sweep and one or two 40 ns runs of the DCO alone take 7 to 20 s, and the capture run 260 s at ss, 287 s at tt and 492 s at ff (20 ps) for its 176 ns, so tt sits at the 5 CPU minutes and ff well above them (pending ``cpu_capture``). Before the selectors' latest loads the tt run took 271 s, and at ff the capture run took 457 s at 40 ps, so ff stays above 5 minutes at either limit. The run costs about 1.7 CPU s a simulated nanosecond at tt and 2.9 at ff. On short decks at ff, leaving out the first rank took a quarter off the CPU, and leaving out the seventh selector with its dividers 30%. A bench transmitter of XSPICE bridges in place of the seventh selector doubled the time points and the CPU. Two frames at each of the 16 monitor codes set the 176 ns, because every output must rise and fall at every code.

Tests
-----

``tests/test_capture_bench.py`` checks the measurement on synthetic waveforms: a known setup and hold, a change just after the clock edge, the falling clock edges swapped in for the rising ones, unequal rising and falling delays in both orders, the worst over outputs and segments in both orders, the worst of a code's two segments, a change before the settled span, and a window with a missing change, a missing direction, a glitch or no clock edge, which must fail. It also checks the segment plan, the sampling instants and the stimulus code, and the code search's current steps.
