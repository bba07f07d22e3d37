Characterisation for the model
==============================

``tools/characterise.py`` measures every parameter of the real-number model at one corner in ngspice and writes them to ``model.par``. It takes the corner's models and the cell netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` when the ``model`` bench calls it, or from ``tools/design_env.py`` for a named corner outside sign-off. Every transient uses the lane's time step and step limit (``TRAN_STEP_PS`` and ``MAX_STEP_PS`` of ``tools/lane_bench.py``), so the model sees the blocks with the same numerics as the transistor lane. The slicer deck, which holds no oscillator, is the exception: it runs at a 20 ps limit, because at 40 ps the monitor slicer at ff gave bursts of wrong decisions that followed where the time steps fell (``bench/mon_slicer_ff.spice``). The loaded slicer deck was checked again at 40 ps (``runs/numerics/slicer_step.txt``): the data slicers' thresholds at the trim code ends moved by 1.5 mV at ss and 5 mV at tt, and the monitor's offset and trim gain at ff moved to +1.0 mV and by 14%, so the deck stays at 20 ps at every corner.

Each block is loaded by the cells of its next stage as the lane connects them, never by an ideal capacitor. Each slicer output drives its demux, whose ``div`` input comes from a div2, and each ``cml2cmos`` output drives the slicer and demux clock pins (or the master divider) that it drives in ``spice/rx_lane.spice``. Inputs are driven through 50 ohm a leg, clocks through 100 ohm.

The model, lane and lane_short benches each call ``characterise()`` in their own run folder, and nothing is kept between benches. A designer uses the command line::

    characterise(header, netlist, corner, vdd, bias_scale, work)        # returns work/model.par
    python3 tools/characterise.py CORNER OUTDIR                         # writes OUTDIR/model.par

The script writes six decks of its own (two front ends, the slicers, the front end's noise, the ladder and the first rank), three for the clock network and two for the DCO's jitter, and runs at most two ngspice processes at once, each with one thread. It also writes ``measured.json`` beside ``model.par`` with the figures behind each key and the CPU seconds of each deck. ``python3 tools/characterise.py --summary OUTDIR`` prints the phase tables, the pull and the CPU seconds of a finished run. The DCO and selector keys come from ``dco_table`` and ``phase_tables`` of ``tools/clock_char.py``, which run the clock network in its own decks.

Front end
---------

Each channel has a deck of its own, made by ``deck()`` and ``front_body()`` of ``tools/lane_bench.py``. It holds the bench transmitter (``bench/tx.spice``), the channel, ``rx_term``, the bias cell and the CTLE loaded by the input pairs of the four slicers and the monitor with their clocks held low, as in the lane's front-end run. The four boost codes run one after another in the same ngspice process, each from its own operating point, because the kit's subcircuits take about 3 s to expand for such a deck. Four copies of the front end in one circuit ran 9 times slower than one copy (134 s against 14.7 s at tt), which rules that arrangement out.

The transmitter holds its first bit (-1) from the operating point on and sends, at 1 GBd:

1. 3 UI of -1 on the long channel, or on the short channel 12 UI of PRBS7 while ``zero`` is high followed by 12 UI of -1 after it falls,
2. one +1 symbol,
3. 26 UI of -1,
4. +1 until the end of the run (14 UI on the long channel, 8 UI on the short one).

The CTLE needs the 12 UI after zero mode because its boost capacitors settle from the zero-mode state in about 9 UI at code 3. The script fails the run if the -1 level moves by more than 0.5% of the pulse's full swing in the 2 UI before the pulse arrives.

The pulse response is half the change of the differential CTLE output caused by the isolated +1 symbol, measured against the -1 level in the half UI before the pulse arrives. It is sampled at 1/64 UI from the bulk delay for 24 UI (1536 values a key). The step that follows arrives a bulk delay after its own launch, so the 26 UI between the two symbols always hold the whole pulse window and 2 UI of tail. The tail beyond 24 UI stays below 0.07 mV at every corner.

An isolated symbol was chosen over a least-squares fit of ``h`` from a PRBS run. A fit of 24 UI of cursors with a constant term needs about 150 UI of PRBS a code, five times the run used here, and it would not fit in the CPU budget. The isolated symbol swings the CTLE from the -1 level to its largest excursion, so the pulse carries the compression of large symbols. The sum of the cursors shows how large that is: at boost code 3 on the short channel it is 13% below the -1 level (312 mV against 361 mV at tt), and the model clips its sum at the measured swing.

.. list-table::
   :header-rows: 1

   * - Key
     - Rule
   * - ``pulse_delay_long``, ``pulse_delay_short``
     - Whole UIs before the earliest of the four pulses first reaches 1% of its own peak. The search starts at 10% of the peak and steps back a UI while 1% is reached within the UI before.
   * - ``offset_long_k``, ``offset_short_k``
     - Differential output at the operating point in zero mode, from the short-channel deck. The isolated inputs carry no current, so this equals the output with the transmitter idle, and it is the same behind either channel.
   * - ``swing_long_k``, ``swing_short_k``
     - Largest magnitude of the differential output over the run in normal mode. It includes the settled -1 level, the pulse and the overshoot of the step, so it covers both under- and over-equalized pulses.
   * - ``zero_residual``
     - Largest magnitude of the differential output while ``zero`` is high and the transmitter sends PRBS7, worst of the four boost codes. The short channel is used because it brings the largest edges to the pads.

The script refuses a pulse that peaks below 10 mV or is larger negative than positive, because either means a dead or inverted front end.

Slicers and ladder
------------------

The slicer deck holds the lane's own slicer instances. It reads ``spice/rx_lane.spice`` and copies the instance lines of ``xsd0``, ``xsd1``, ``xse0``, ``xse1`` and ``xsmon`` with the cell, bias mirror output, supply and trim pins that the lane gives them, together with the demux that each slicer's ``outp`` drives, the ladder, the bias cell and the master divider ``xdiv1``, whose ``diva`` and ``clk250`` retime the demuxes. An offset or a changed cell on one lane instance therefore reaches ``model.par``. The deck refuses a lane whose slicer does not take ``vinp`` and ``vinn`` on its inputs, whose trim pins are not its own lane port (``trd0`` to ``trm``), or whose output drives anything other than one demux.

The one change from the lane is the input. Each slicer gets its own pair of DC sources at vdd - 0.45 V through 50 ohm a leg in place of the shared CTLE output, so all five can be searched in the same transients. Each slicer clock net (``ckd0`` to ``ckm``) and the divider's ``ckdv`` have their own 500 MHz source with 60 ps edges through 100 ohm, because each has its own clock buffer in the lane. With one source shared by all five slicers, the thresholds at trim codes -64 and +63 moved by 6% (data slicers) and 9% (monitor). The divider is held in reset until 1 ns, and the bias mirror outputs of the CTLE and the DCO are loaded with 10 kohm. The trim codes are set on the lane's trim pins in two's complement, computed in the ``.control`` loop from the code under search.

Every threshold is found by bisection in a ``.control`` loop, and all searched slicers are bisected in the same transients. Each slicer is first searched at code 0. The deck then rounds -threshold / 1.4 mV to the code that cancels the slicer's offset (kept 4 codes inside the trim range) and searches 4 codes either side of it, and the data and edge slicers also at that code. The monitor is searched at its cancelling code at ladder levels 0 and 15.

.. list-table::
   :header-rows: 1

   * - Search
     - Trim code
     - Monitor level
     - Slicers
     - Window
     - Halvings
   * - 0
     - 0
     - 8
     - all five
     - ±96 mV about 0
     - 6 (3 mV bins)
   * - 1
     - c - 4
     - 8
     - all five
     - ±32 mV about the expected threshold
     - 8 (0.25 mV)
   * - 2
     - c + 4
     - 8
     - all five
     - ±32 mV
     - 8
   * - 3
     - c
     - 0
     - all five
     - ±32 mV (monitor ±64 mV)
     - 7
   * - 4
     - c
     - 15
     - monitor
     - ±64 mV
     - 7

Here c is each slicer's own cancelling code. Every later window is centred on the threshold at code 0 plus 1.4 mV a code and the ladder's nominal level (-190, 0 and +155 mV at levels 0, 8 and 15). The monitor's wider window covers its ladder gain of 0.82 to 1.07 at the corners. The deck prints each search's code, level and window, the cancelling code, and each step and decision. The script replays them, so a missing or inconsistent step, a code or window other than the schedule gives from the searches before it, or a threshold at the edge of its window fails the run.

``trim_gain`` is the least-squares slope of threshold against trim code over the searches about the cancelling code at level 8 (three for the data and edge slicers, two for the monitor), which is where training ends. ``slicer_offset`` is that line's value at code 0, so the model's threshold ``slicer_offset + trim_gain * trim`` meets the transistors' about the trained code. It differs from the threshold measured at code 0 by the trim DAC's curvature, and ``measured.json`` keeps both (``threshold_at_zero`` and ``cancelling_code``). A single line over the whole trim range put the code that cancels a 40 mV offset one code away from the transistors' (design review T11).

Each transient reads the decision of the second clock edge from the precharged state, as the cell testbenches do. On the first edge the monitor's trim gain reads 12% lower (1.194 against 1.344 mV at tt), because the ladder's outputs have not yet settled against the monitor's kickback. From the second to the fourth edge the thresholds at the trim code ends moved by less than 0.3 mV.

The ladder's outputs are read by an operating point at each of the 16 levels in a deck of the ladder alone, because the monitor's reference pair draws no current at DC. Reading them in the slicer deck instead added 36 CPU s at tt (16 operating points of the whole deck, from the command line), where the ladder deck takes 0.5 s under sign-off. The monitor follows the ladder with a gain near one, taken for each half as the threshold of search 3 or 4 less the monitor's line at its cancelling code, over the ladder's own level 0 or 15. ``ladder`` holds each level times the gain of its half, so the model's monitor threshold ``ladder[level] + slicer_offset[mon] + trim_gain[mon] * trim`` meets the measured thresholds at levels 0, 8 and 15.

The lane bench searches the data and edge slicers once more at their trained codes (``residual_case()``) with the same deck, as described in ``doc/datasheet.rst``.

Front-end and slicer noise
--------------------------

The model adds one Gaussian to the CTLE output at each decision, so ``noise_rms`` is the noise of the front end and the slicer together, referred to the slicer's input. One deck holds the lane's front end behind the bench transmitter idling at its common mode (its 50 ohm legs and 200 fF pads, ``bench/tx.spice``), ``rx_term``, and ``ctle`` with ``zero`` low. The CTLE outputs carry the lane's five slicer inputs: in d0's place a copy of the slicer held in its integrating state (below), d1 clocked for the integration time, e0 and e1 with their clocks low, and the monitor gated with its ladder at level 8. A 0 V source with an AC value of 1 (``vinj``) sits in the copy's positive input, and ``.noise`` refers the copy's output noise to it. That is the noise at the slicer's input: the CTLE's output noise from the legs, termination and CTLE, and the slicer's own noise over its gain, added in power at every frequency, as the model adds it. The deck repeats the run at each boost code, and ``noise_rms`` holds one value a code. The model uses the value of the code in use, and the margin that of the trained code.

The StrongARM slicer integrates its input on the drains of the input pair for a short time after the clock rises, and the latch then amplifies what was integrated. ngspice has no periodic noise analysis, so the noise is taken from a ``.noise`` run of an equivalent state. The operating point with the clock held high is no such state, because the latch then balances with the drains at 28 mV and the input pair in triode (tt). The copy has its internal drains ``xp`` and ``xn`` brought out. Its clock is held high, so the tail conducts, and both drains are held 0.3 V below vdd through 0 V sources, which keeps the input pair in saturation as it is while integrating. The difference of the two drain currents is converted to a voltage by two current-controlled sources, which is the output of the ``.noise`` run. The slicer's part covers the input pair, its tail, the trim pair and the trim network. The latch devices are not included, because their noise is divided by the gain of the integration phase. The clocked d1 and the copy each drive a demux from ``outp``.

The input-referred density is integrated from 1 kHz to 1/(2 T), where T is the integration time of d1 at zero input in the same deck: from the 50% point of its rising clock until the common mode of its latch nodes ``sp`` and ``sn`` has fallen 0.45 V below vdd, where the cross-coupled pmos pair starts to conduct. An integrator that averages its input over T has a noise bandwidth of 1/(2 T). Flicker noise below 1 kHz changes more slowly than one training of 1 to 2 ms and is left to the offset. The deck runs under the default SPARSE solver, and the script fails if the log names KLU, which gives wrong ``.noise`` results.

At tt the slicer alone, driven through 50 ohm a leg, gave 0.816 mV rms, and with the front end 1.16 to 1.19 mV over the four codes, so the legs, termination and CTLE give about 0.85 mV at the slicer input. The boost codes move it by 2%, because the CTLE's load resistors and input pair set most of its output noise whatever the zero.

DCO jitter
----------

``dco_jitter_ps`` is the rms period jitter of the DCO's ring at the DCO-alone table's code nearest 500 MHz, the code of the phase run, from a seeded transient-noise run (``tools/dco_jitter.py``). The dco cell's ports ``ph[7:0]`` are the outputs of its tap followers, so both decks use a copy of the cell (``dco_ring``, written into the run folder) whose ring nodes ``r[0]`` to ``r[7]`` are extra ports. A first deck holds the DCO alone with its enable high at the ring's balance point, where every stage sits as it does at a crossing, and holds every ring node at its own operating point through a 0 V source, with the followers still on the nodes as loads. No stage then drives the next, and ``.noise`` gives the short-circuit noise current of each stage's differential output, half the difference of its two node currents, read at 500 MHz and 1 GHz, far above the flicker corner. The deck stays on SPARSE and fails if a hold moves a node by more than 1 mV. A second deck runs the ring from its enable step with a ``trrandom`` current source across each stage's pair of ring nodes, a Gaussian value held for one 40 ps step with a standard deviation of density / sqrt(2 x 40 ps), which gives that density at low frequency. Its seed is fixed (``set rndseed=7``), and it runs under KLU at the lane's step limit for 100 periods after 30 ns. The jitter is the rms of the periods between the rising crossings of the taps ``p0 - p4``, after a straight line through them is taken out for the ring's last settling. The run fails with fewer than 100 periods, a period more than a quarter from the mean, or a jitter above 1% of the period.

The model's ring draws one period error a cycle with this rms, so its phase walks, and the CDR's tracking carries that walk into the phase record. At tt (band 7, fine 115) the stages gave 4.91 pA/sqrt(Hz) and the ring 1.644 ps. Without the sources the same deck read 0.03 ps, which is the numerical floor. A 20 ps and a 10 ps step gave 1.637 and 1.697 ps at 105 and 237 CPU s against 44 s, and seed 11 gave 1.589 ps (``runs/numerics/dco_jitter_step.txt``), so the figure at the lane's step limit is converged within the spread of one seed's 100 periods. The followers' own noise is not injected, because it adds white jitter to each tap's edges rather than a walk of the ring, and it falls within the assumed random jitter of the clock path.

Clock network
-------------

The clock keys come from ``tools/clock_char.py``, which runs three decks one at a time beside the other decks, followed by the two jitter decks of ``tools/dco_jitter.py``, so no more than two ngspice processes run at once.

The transient decks of the clock network (anchors and the phase run) and the slicer deck run under KLU and save only the vectors they write or measure. In the DCO bench's pull run at tt (60 ns of the clock network at the 10 ps limit) this cut the analysis time from 131 to 87 CPU s with the same 6020 time points and 19083 iterations, and the ring waveform moved by at most 10 nV. The ``.dc`` deck stays on SPARSE, because under KLU its band and fine currents moved by up to 1.2e-4 of their value, which changed two anchor codes and the fine steps of the DCO bench by a third. The noise deck also stays on SPARSE.

``dco_table()`` gives the 16 x 256 frequency table of the DCO alone at the lane's step limit. A ``.dc`` deck holds the DCO with its ring held off, fed through the bias cell as in the lane, and saves its supply current over the band codes at fine codes 0 and 255 and over 32 fine codes of band 7. That current is an offset plus a multiple of the DAC current. The fine DAC is four binary bits under 15 thermometer segments of 16 codes, so the 32 codes are the 16 of the first segment, the first code of every other segment and code 255. Every segment's span then takes the shape of the first segment's. Against a sweep of all 256 codes this came within 0.012, 0.022 and 0.009 LSB at tt, ss and ff, and within 2.2% of each fine step (schematic). The band sweeps count in Gray code, and the fine codes run in Gray order within the first segment, so one control bit moves from one point to the next wherever the DAC allows.

A second deck runs the DCO alone at nine anchor codes, spread evenly in DAC current from band 0, fine 0 to band 15, fine 255, one transient after another in the same ngspice process. Each transient gives the frequency from the ring's zero crossings between 28 and 40 ns and, from its operating point before ``dco_en`` rises, the supply current with the ring off. After 24 ns the ring alone moves by less than 0.02% at tt and ff, while at ss its top codes still move by a few tenths of a percent, which the scaling below takes out near 500 MHz. The frequency of every code is a piecewise-linear function of its current through the anchors. Band 7 uses its own sweep, and every other band uses the sweep of band 7 scaled between its own end currents. Five anchors instead of nine moved the table by up to 1.5% and its fine steps by 4 to 7% near 500 MHz, so the nine stay.

``phase_tables()`` runs the DCO at the code of that table nearest 500 MHz with its tap route estimates (``cw_tap0`` to ``cw_tap7``, 14 fF each, as in ``spice/rx_lane.spice``), its six selectors and their cml2cmos, each cml2cmos driving the lane's receivers. ``ckd0``, ``ckd1``, ``cke0`` and ``cke1`` each drive a slicer and its demux, ``ckmon`` drives the monitor slicer and its demux, and ``ckdiv`` drives the master divider, whose output clocks the demuxes and the second divider. The slicers take their bias from the bias cell's mirror outputs and a 100 mV input difference through 50 ohm a leg, every trim code is 0, and the monitor reads its reference from the ladder at level 8. These receivers cost about twice the CPU of the rest of the network per simulated nanosecond (1.0 against 0.3 s a nanosecond at tt, 1.65 against 0.46 at ff).

The selectors are one cell with their taps rotated. Code ``c`` of a selector whose tap 0 is ring tap ``r`` passes the tap and load step ``4 r + c``, in 32nds of the ring period, so mon and e1 (``r`` = 6) and d0 and the divider's selector (``r`` = 7) pass the same taps, and monitor code ``c + 4`` passes what data code ``c`` does. d1 and e0 take the inverted taps and are not used for the tables. The run steps through seven settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - Length, read over (ns)
     - Codes
   * - 0 to 3 (k)
     - 18 for k = 0 (from the start), 5 for the others; last 4 and 2.5
     - mon k, e1 8 + k, d0 k, divider 8 + k, the others at the lane's codes
   * - 4
     - 8, last 4.5
     - d0 7, d1 7, mon 15 (pull only)
   * - 5
     - 10, last 4.5
     - the lane's codes

Settings 1 to 3 move each selector by one load step within its tap, which settles to about 1 ps within 3 ns, and the first setting covers the ring's start. A step of several taps on several selectors at once moves the clocks by up to 30 ps and the ring by 0.1 to 0.2% for several nanoseconds, so setting 4 serves the pull only. Each reading is the mean delay of the clock's rising edges at vdd/2 after the ring's rising tap crossing. Every reading is the delay of its tap and load step plus its selector's own offset (its load and its cml2cmos), with d0's offset zero, and a least-squares fit over all readings finds both. The monitor is tied to d0 by their common step in the last setting, e1 by steps 24 and 32, and the divider's selector by step 28. ``phase_data`` is the fitted delay of each data code against data code 0 (selector code 4), ``phase_mon`` that of each monitor code plus the monitor's offset against the same, and ``phase_edge`` the e0 clock against d0 in the last setting. The fit's rms residual (``fit_residual`` in ``measured.json``) was 1.8, 2.3 and 1.7 ps at tt, ss and ff, which is how far the settling and the selectors' shared bias move one reading against the others.

``clock_skew_ps`` gives, for d0, d1, e0, e1 and the monitor, the clock's delay after the ring's rising tap in the last setting (the lane's codes) less the delay that the model gives it, in ps. The model places e0 ``phase_edge`` after d0, d1 and e1 half a ring period after d0 and e0, and the monitor at ``phase_mon`` of its code 8, all from d0. So d0 and e0 read 0 by construction, d1 and e1 carry their static skew against their partners (another cml2cmos instance on the inverted taps, with its own load), and the monitor the fit's residual at code 8. The phase run saves ``ckd1`` for this. At tt the skews were 0, -2.5, 0, -0.3 and -2.0 ps.

``dco_pull`` has seven values, the pull of each selector (d0, d1, e0, e1, mon, div) followed by that of the monitor's enable. d0, d1 and the monitor take the relative change of the ring's frequency in setting 4 against setting 5, each read from the ring's zero crossings over the setting's last 4.5 ns. The lane ties e0, e1 and the divider's selector to code 0, so they never move, and those three values are 0. The monitor's enable gates only the monitor slicer's clock and the ladder, and the ``dco`` bench's pull run reads its pull (``pull_mon_en_pct``, 0.0017%, 0.0011% and 0.0048% at tt, ss and ff in the clean run of e22edac) within the floor of its reference segments, so the seventh value is 0 as well. At ss the ring is still settling from its start, and its frequency falls by about 0.05% between the two settings (36 to 51 ns after ``dco_en`` rises), so the pull there (0.049%, with or without the receivers) is that drift, as it was in the earlier run of 24 segments (0.094%). The ``dco`` bench measures the pull on settled runs at the converged step limit.

The last setting also gives the frequency of the loaded ring at that code. ``dco_freq`` is the DCO-alone table scaled by the ratio of that frequency to the table's own, and holds band ``b`` and fine code ``f`` at index 256 b + f. The nominal code is the entry of the scaled table nearest 500 MHz, and ``ui_s`` is half its period. The ratio is taken at the phase run's code because it depends on the code. With the tap route estimates and the receivers the loaded ring ran 0.140% below the DCO alone at tt (band 6, fine 70), 0.124% below at ss and 0.067% above at ff, against 0.049% below, 0.003% above and 0.195% above with 30 fF loads and no tap routes. The nominal code can then lie a few fine steps from the phase run's code, or in a neighbouring band at nearly the same frequency. A few fine steps move the phase tables by about 0.1% of their values, less than their repeatability.

The pulse keys are sampled with a 1 ns UI, the transmitter's own period, and the model reads their grid as ``ui_s``/64, which differs by at most the DCO's tuning error.

Demux and first rank
--------------------

In the phase run of the characterisation (``phase_tables(..., rank=True)``) the logic's first rank (``spice/first_rank.spice``) loads the ten demux outputs and is clocked from the falling edge of the master divider's ``divb`` (``qh``) as in the lane. Sign-off's netlist holds the project's cells only, so the kit's flip-flops and clock buffers (``design_env.kit_cells()``) are written into the run folder and included. The slicers' input reverses its sign at 8, 12.5 and 17 ns, so every demux output rises and falls while the first setting settles. The run writes the five slicer clocks, the five ``rclk`` nets, ``diva``, ``divb``, the clock leaf and the ten outputs, and ``demux_timing_figures()`` reads them.

.. list-table::
   :header-rows: 1

   * - Key
     - Rule
   * - ``clock_high``
     - d0, d1, e0, e1 and monitor: mean time from a rising slicer clock to its next falling edge, for every falling edge that precedes a rising ``rclk`` in the last setting's reading window
   * - ``demux_retime``
     - the same demuxes: mean time from that falling clock edge to the rising ``rclk`` edge
   * - ``div_delay``
     - the first rising ``diva`` edge of that window after the d0 clock's rising edge before it, then the ``diva`` falling, ``divb`` rising and ``divb`` falling edge in the window nearest it, each taken after it within two ring periods
   * - ``rank_delay``
     - the clock leaf's rising edge nearest the first falling ``divb`` edge of that window, after it within two ring periods
   * - ``demux_cq``
     - for each output in the order d0q0, d0q1, d1q0, d1q1, e0q0, e0q1, e1q0, e1q1, mq0, mq1: the mean time of its rising, then of its falling changes from 8 to 26 ns after the rising ``rclk`` edge before each
   * - ``rank_window``
     - setup and hold of the first rank's flip-flops at their clock leaf, from the rank deck below

In the first four settings the divider's selector is at codes 8 to 11 and the monitor's at 0 to 3, and the monitor's falling clock edges then meet both edges of ``diva``, so its ``rclk`` stands still until the pull setting. The monitor's outputs take the clock to q of e0's, the same cell with the same first-rank load, whose outputs agreed with those of d0, d1 and e1 within 7 ps at tt.

The rank deck holds one ``first_rank`` with its clock tree, ``clk250`` driven from a pulse source through 100 ohm, falling first because the tree inverts at its root, and each data pin through 500 ohm with 60 ps edges. A first transient with every data edge 0.65 ns after the first clock edge gives the leaf's second rising edge and the clock to q of a rising and a falling output. Four flops then run bisections together in a ``.control`` loop, six halvings each: the latest data edge before the leaf that a flop takes with its clock to q within 10% of the early edge's (setup, rising and falling data), and the earliest data edge after the leaf that leaves the output within 10% of vdd of its old level (hold). Each boundary is the data pin's own crossing, midway between the last passing and the last failing trial, and the worse of the two data edges is kept. A negative hold is a data edge that may come before the leaf.

With the first rank and the reversing input, the phase run at tt (band 7, fine 115, the demux cell before its ``q0`` latch) took 73.8 CPU s against 57.2 s without them, and its tables moved by at most 3.2 ps (the monitor's code 2), the edge phase by 0.8 ps. The rank deck took 9.4 to 14.1 CPU s at the three corners.

Parameter file
--------------

``model.par`` holds one key a line, ``key count v1 ... vcount``, in SI units except the keys ending in ``_ps``, which are in ps, and ``#`` lines are comments. The writer refuses a set with a missing, unknown or repeated key, a wrong count, a value that is not finite, a non-positive ``ui_s``, ``trim_gain``, ``noise_rms``, ``dco_freq``, ``dco_jitter_ps``, swing, ``clock_high``, ``demux_retime``, ``demux_cq`` or ``rank_delay``, a clock skew of a quarter UI or more, or ladder levels that do not rise. ``read_par()`` applies the same checks to a file, and every pulse key must have the same whole number of UIs.

Results
-------

Figures are from the schematic netlists (``make netlists``) with ``python3 tools/characterise.py CORNER OUTDIR`` at each corner. The noise, jitter and skew rows are from runs at 4aea03b with the DCO's extracted layout. In the ``model`` bench at the same commit the ring's jitter read 2.95, 7.86 and 1.92 ps, while the noise and skews agreed, so an estimate from 100 periods moves by up to a quarter between two runs of different numerics. Pulse peaks and swings are differential at the CTLE output. The slicer offset is the centre of the last bisection interval, so -0.234 mV stands for a threshold between -0.469 and 0 mV. The phase tables and the pull of these runs, with those before the clock network took the lane's loads, are in ``runs/phases/loads_tt.txt``, ``loads_ss.txt`` and ``loads_ff.txt``. The ``model`` bench runs the same decks under sign-off's ngspice settings (``ngbehavior=hsa``). At tt its pulses differed from the command line's by up to 12 mV, while its DCO table, slicer and noise keys agreed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - pulse peak, long channel, codes 0 to 3 (mV)
     - 209, 253, 340, 458
     - 240, 300, 396, 503
     - 180, 209, 276, 389
   * - swing, long channel, codes 0 to 3 (mV)
     - 346, 346, 426, 717
     - 380, 381, 541, 809
     - 316, 316, 322, 570
   * - pulse peak, short channel, codes 0 to 3 (mV)
     - 502, 570, 640, 677
     - 545, 612, 667, 701
     - 436, 513, 587, 631
   * - swing, short channel, codes 0 to 3 (mV)
     - 652, 777, 917, 991
     - 703, 833, 941, 1010
     - 560, 700, 847, 933
   * - bulk delay, long and short (UI)
     - 5, 0
     - 5, 0
     - 5, 0
   * - largest tail beyond 24 UI (mV)
     - 0.017
     - 0.067
     - 0.015
   * - zero_residual (uV)
     - 20.1
     - 41.6
     - 15.7
   * - slicer_offset, d0 to e1 and monitor (mV)
     - -0.234, -0.234
     - -0.234, -0.234
     - -0.234, -0.234
   * - trim_gain, d0 to e1 and monitor (mV)
     - 1.470, 1.363
     - 1.431, 1.333
     - 1.513, 1.407
   * - ladder, levels 0 and 15 (mV)
     - -190.5, 167.2
     - -183.9, 161.1
     - -200.8, 175.2
   * - monitor gain against the ladder, levels 0 to 7 and 9 to 15
     - 0.9920, 0.9952
     - 1.0052, 1.0063
     - 1.0012, 0.9982
   * - noise_rms, boost codes 0 to 3 (uV)
     - 1170, 1163, 1171, 1188
     - 1248, 1242, 1251, 1271
     - 1075, 1068, 1073, 1086
   * - integration time T (ps)
     - 68.2
     - 103.7
     - 46.4
   * - dco_jitter_ps, at band and fine code
     - 2.71 at 7, 115
     - 6.31 at 14, 74
     - 1.69 at 3, 205
   * - clock_skew_ps, d1, e1 and monitor
     - -2.5, -0.3, -2.0
     - -3.3, -0.9, -3.5
     - -3.1, -1.3, -1.6
   * - ui_s (ps), at band and fine code
     - 999.938 at 6, 73
     - 999.948 at 11, 252
     - 999.949 at 2, 172
   * - loaded ring against the DCO alone at the phase run's code
     - -0.140%
     - -0.124%
     - +0.067%

The slicer rows above are from the deck of d0 and the monitor alone, with one line over the whole trim range. The deck of the lane's five instances, fitted about the cancelling code, gave in the ``lane`` benches' characterisations (``signoff sim signoff/eyemap.toml lane --corner CORNER``, ``char/measured.json``) trim gains of 1.556 and 1.525 mV a code at tt, 1.525 and 1.463 at ss and 1.587 and 1.525 at ff (data slicers and monitor), so the slope about the trained code is 5 to 12% steeper than the whole-range line. Their slicer offsets, the lines' values at code 0, lie within 0.1 mV of zero at every corner.

The demux and first-rank keys below are from the characterisation of the ``model`` bench at each corner (``signoff sim signoff/eyemap.toml model --corner CORNER``, ``char/measured.json``), on the demux cell whose outputs both change on the rising ``rclk`` edge. Times of the divider are in a frame that starts at the d0 clock's rising edge.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ff
   * - ``diva`` rising after the d0 clock
     - 1975.2
     - 39.1
     - 1930.1
   * - first rank's clock leaf after ``diva`` (before ``divb`` took over as the rank's clock)
     - 709.1
     - 953.5
     - 571.6
   * - first rank's setup, hold
     - 60.1, -22.6
     - 85.2, -35.2
     - 53.9, -16.3
   * - slicer clock high time, d0 to monitor
     - 997 to 1009
     - 1020 to 1025
     - 990 to 999
   * - falling slicer clock to ``rclk``
     - 185 to 195
     - 246 to 256
     - 151 to 158
   * - ``rclk`` to an output's change, every output and edge
     - 322 to 350
     - 424 to 485
     - 243 to 279

From these keys, over every data and monitor code, the clock leaf rises 280, 179 and 355 ps before the earliest output change after it (the monitor's at code 0) and 1947, 2021 and 1886 ps after the latest before it (d1's at data code +3), at tt, ss and ff. This is a reading of the model's parameters, not a transistor run of the capture.

The lane's loads, against the same phase run with 30 fF on each cml2cmos output and no tap route estimates, moved the monitor's phases by -16 to -35 ps against d0, the data phases by -5 to +3 ps and the edge phase by at most 2 ps (``runs/phases/loads_*.txt``). The monitor's cml2cmos drives the monitor slicer's clock gate and a demux, a smaller load than d0's slicer and demux, so its clock comes earlier than d0's on the same tap.

Added to the -1 level, the sum of the cursors should give the output with no symbol (0 V at every corner here). On the long channel it comes within 7.4 mV of it at every corner and code. On the short channel at code 3 it falls 49 mV short at tt, 57 mV at ss and 25 mV at ff, because the isolated symbol drives the CTLE close to its swing limit.

At the lane's 40 ps limit the monitor slicer at ff has no single threshold. With a DC input at level 8 and trim code 0, 20 consecutive decisions at 500 MHz gave 14 ones at -4 mV, none at 0 mV, 6 ones in bursts between +2 and +6 mV and only ones from +8 mV, and at level 0 the second decision after the operating point contradicted the first for an input 45 mV above the threshold of a continuous run. A bisection at 40 ps gives monitor figures at ff (offset, trim gain and the upper ladder gain) that describe that behaviour and not a comparator, which is why the slicer deck runs at 20 ps. The data slicers in the same deck, and the monitor at tt and ss, decide consistently.

Run time
--------

``measured.json`` records the CPU seconds of every deck (``cpu_s``), with the clock network's ``.dc`` deck, anchors and phase run apart, and ``total`` is the CPU of every ngspice child. The table gives them from one run of the ``model`` bench at each corner (``signoff sim signoff/eyemap.toml model --corner CORNER``) on the schematic. Every run shared the machine with other jobs, which moves the CPU seconds of the same deck by up to a half from run to run (the front ends, whose decks are unchanged, took 34 to 71 s). ``runs/cpu/characterise.txt`` holds these runs, the command line's, and those of the characterisation before the loads, which took 197, 190 and 325 s on the command line and 270 s in the model bench at tt.

.. list-table::
   :header-rows: 1

   * - Decks (CPU s)
     - tt
     - ss
     - ff
   * - front end, both channels
     - 49
     - 50
     - 71
   * - slicers, noise and ladder
     - 36
     - 36
     - 45
   * - clock network: ``.dc``, anchors, phase run
     - 3.5, 15.1, 62.5
     - 5.5, 17.8, 60.1
     - 9.9, 15.6, 115.2
   * - total
     - 166
     - 169
     - 256

The front end's noise deck and the DCO's two jitter decks took 7.7, 6.1 and 9.3 s and 57.2, 46.9 and 51.2 s at tt, ss and ff on the command line at 4aea03b (extracted DCO, three runs at once on a machine shared with other jobs), against 1.9, 1.5 and 8.4 s for the slicer's noise deck before, and the whole characterisation 257.6, 236.2 and 293.9 s against 192.0, 184.6 and 264.2 s. In the ``model`` bench the same decks took 7.3, 8.3 and 8.9 s and 41.1, 39.1 and 55.8 s, and the characterisation 253.6, 246.6 and 310.5 s. The ring run takes most of the addition, because each ``trrandom`` value sets a breakpoint: the ring alone took 10.6 s for the 240 ns that took 42.8 s with the sources.

With the first rank in the phase run and the rank deck, the ``model`` bench's characterisation took 165.8, 218.4 and 244.6 CPU s at tt, ss and ff (phase run 68.0, 91.5 and 138.5 s, rank deck 11.9, 6.9 and 7.7 s), one bench at a time on a machine shared with other jobs. ``measured.json`` gives them as ``cpu_s``, and the command line prints them as ``cpu_s_*``.

The phase run takes most of the time, because the receivers cost about twice the rest of the clock network per simulated nanosecond, and about 1.7 times as much at ff as at tt. Without them the same run took 19, 19 and 29 CPU s. These runs stay 11 to 14 s under the plan's 180 CPU s a corner at tt and ss and exceed it by 76 s at ff. The extracted DCO, at 1.3 to 1.5 times the schematic's CPU in the anchors and the phase run, would add about 23 to 40 s at tt and ss and 39 to 65 s at ff. The slicer deck of the lane's five instances with the searches about each cancelling code (36 transients) took 96.1 CPU s at tt, against 39.2 s for the former deck of d0 and the monitor alone (32 transients), both run from the command line one after the other on the same shared machine with the sign-off header of the tt lane run. In the lane benches' characterisations it took 106, 105 and 137 CPU s at tt, ss and ff, and the whole characterisation 259, 272 and 374 CPU s, above the plan's 180 s (``cpu_characterise`` in ``signoff/pending``). The lane's own search at the trained codes took 13 to 18 CPU s. In the clean run of e22edac, with the front end's noise at every boost code and the ring's jitter run, the ten characterisations took 338 to 503 CPU s, of which the slicer deck took 107 to 142 s and the jitter decks 43 to 74 s. A phase run with a 15 ns first setting and 4 ns steps (2 ns read) took 8 and 26 s less at ss and ff, but moved the ss tables by up to 10 ps, raised the fit residual to 3.0 and 2.2 ps and read a pull of 0.117% at ss, so the settings stay as above.

The figures that follow are from scratch decks of the schematic built from ``clock_body()`` at band 7, fine 128, without the receivers. In 30 ns of the DCO with its six selectors and cml2cmos at the 40 ps limit, ngspice took 1379 time points (268 of them rejected) and 16196 iterations at ff, against 771 points (none rejected) and 3536 iterations at tt. The rejections come from the truncation error at the output edges of cml2cmos. A larger ``itl4`` left them unchanged, the same network without its cml2cmos took 768 points at ff, and one cml2cmos with its output and dummy inverters removed rejected 3 points in 30 ns instead of 55. The lane and its clock run hold the same six cml2cmos.

The ``.dc`` sweeps run with the default tolerances. At ff a sweep point often fails its Newton iteration within the ``itl2`` limit and falls back to gmin stepping, even where the code has not changed (65 of the 256 fine codes of band 7 in binary order and 48 in Gray order, in scratch sweeps of the schematic). A full fine sweep then took about 23 s at ff against 4 s at tt. A larger ``itl2``, ``gmin`` or ``rshunt`` did not help, and ``reltol`` of 1e-6 with ``abstol`` of 1e-15 gave the same currents as the defaults within 1e-12 A, so those options were dropped.

Tests
-----

``tests/test_characterise.py`` checks the measurement code without ngspice: the pulse, bulk delay and swing of a linear front end with a known symbol response, the zero-mode residual and the worst of four codes in both orders, the replay of a bisection at known thresholds with missing, inconsistent and out-of-window steps, trim codes and gains, the search windows against the thresholds of every corner at offsets of 0 and ±40 to 60 mV, a slicer log of five slicers with unequal offsets and gains (each keeps its own), a trim that flattens toward its ends (the gain is the slope about the cancelling code, and the model's line crosses zero within a fifth of a code of the transistors'), the cancelling code's rounding and range, a log with a dropped step, a garbled line, a missing search, a moved window or a search about the wrong code, the residual search at given codes and one beyond its window, the slicer deck's instance lines against the lane's (own inputs, lane trim pins, the lane's demuxes, ladder, bias and master divider, a changed cell taken as the lane has it, and a lane whose slicer misses the CTLE output or its trim port), the two's-complement trim bits the deck computes for every code, the demuxes of the noise deck, the ladder deck's level codes, the front-end deck's boost code of every run, the scaling of the DCO table by the loaded ring and the nominal code that follows, the first rank's setup and hold from a log of known boundaries in either order, with a dropped step, a search that never fails and a missing clock to q, and the writer and reader of ``model.par`` with garbled and missing input. One test runs ngspice: the noise lines of the front-end deck on a 3k over 1k divider, whose input-referred noise over 1 kHz to 1 MHz must be sqrt(4kT x 750 ohm x bandwidth) over its gain of 1/4 within 3%. The noise log's four codes, a missing or garbled code and a KLU log are checked beside it. ``tests/test_dco_jitter.py`` checks the period jitter of sine clocks with 1 and 4 ps of known period jitter and a drifting period, and fails a jitter above 1% of the period, a short, missing or garbled record and a glitch. It checks the stage noise log with a dropped stage, a moved hold and KLU, the sizing of a held random source, and in ngspice that a seeded source across 1 kohm and 1 pF gives the variance that its density sets, within 5%. The planted faults under ``tests/faults/`` (``noise_output_referred``, ``jitter_cycle_to_cycle``, ``jitter_no_ceiling``, ``jitter_missing_record``) each fail their check on a scratch copy (``runs/checks/``). ``tests/test_clock_char.py`` checks the demux and first-rank times on waveforms with known edges (each demux's high time and retiming delay, the divider's edges, the clock leaf, a rising and a falling output's clock to q, the monitor's taken from e0), an output that never changes and a missing waveform, the reversing input and the kit cells written only when the netlist lacks them. ``tests/test_dco_bench.py`` checks the clock code: the Gray decoding of the ``.dc`` deck and the return to code order, the sparse fine sweep's codes and the 256 currents built from it for a DAC of known unequal segments, the anchor run's codes, frequencies, currents and missing records, the tap routes and the receivers on each clock of ``clock_body()``, the taps that rotated selectors share, the settings of the phase run and their schedule, the phase tables fitted from known delays and selector offsets (and a run that leaves a code unread, a selector untied or no reference), ring periods, phases and pulls of known waveforms.
