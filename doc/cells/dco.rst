dco
===

The DCO is a ring of four differential CML stages with one crossed connection, so
each stage gives 45 degrees at the oscillation frequency. Stage ``k`` drives the
ring nodes ``r[k]`` and ``r[k+4]``. Every stage is an nfet_01v8_lvt pair on a
switched NMOS tail with triode PMOS loads (8 x 1/0.15 um per side) and a
9 x 9 um MIM capacitor on each node.

Each ring node drives one nfet_01v8_lvt source follower (4/0.15 um), and the
follower outputs are the ports ``ph[7:0]``. The phase selectors hang on the
followers, so every ring node carries the same load whatever the selectors
choose. A follower's tail is one tail unit on ``vbn``, so its current tracks the
ring's. The taps at ``ph`` sit about 0.75 V below the ring's CML levels (0.76 to
1.01 V at tt), too low for a CML pair with its switch and tail below it, so each
selector couples the taps to its multiplexer through capacitors
(``phase_sel.rst``).

The tail current sets the frequency. A replica loop holds the low level of the
ring nodes at 3/11 of vdd below vdd at every current: a quarter-size replica of one
half stage, a res_high_po divider, two source followers and a PMOS-input OTA drive
the load gates (``vbp``). The stage delay is then close to C x swing / I, and the
frequency is close to linear in the tail current. The loads are wide enough that the
loop still regulates at the top code at ss (``vbp`` about 0.47 V there).

The tail current is a mirror (x4) of the DAC current into one tail unit (``vbn``).
The DAC adds a base of 22.5 uA, ``band[3:0]`` in binary steps of 3.25 uA, and
``fine[7:0]`` in steps of about 26 nA (4 binary LSBs and 15 thermometer segments
of 16 units, decoded in the cell), all scaled by the bias current. One band step is
about 7% of the frequency near 500 MHz and the fine range about 15%, so adjacent
bands overlap by about half of the fine range. Bands switch current only: the ring
loads are fixed, so the phase_sel replica stages (which see ``vbn`` and ``vbp`` but
not the band) keep matching a ring stage.

``en`` switches the ring tails. While it is low, the ring nodes rest at vdd and a
small device pulls ``r[4]`` down, so the ring always starts from the same
unbalanced state when ``en`` rises. The DAC references, the replica, the swing loop
and the followers stay biased while ``en`` is low, so the ring starts at once. Its
bias loop then settles for some tens of nanoseconds. In the ``dco`` bench's pull
runs the settings with the lane's codes, held from 44 to 200 ns after ``en`` rises,
stay within 0.004% (tt), 0.007% (ss) and 0.005% (ff) of each other.

Ports
-----

========= ====== ======================================================
Port      Dir    Function
========= ====== ======================================================
ph[7:0]   out    follower outputs of the ring, ph[k] at k x 45 degrees
band[3:0] in     coarse current, binary
fine[7:0] in     fine current DAC, 4 MSBs thermometer-decoded inside
en        in     high runs the ring
ibias     in     20 uA x bias_scale sunk to vss by the cell
vbn       out    tail bias for the phase_sel cells (gates only)
vbp       out    load bias for the phase_sel cells (gates only)
vdd, vss  inout  supplies
========= ====== ======================================================

Time-step limit
---------------

The simulated period of the ring depends on the transient step limit. The study
below was run with the DCO, the lane's six selectors, cml2cmos and 30 fF slicer
clock loads, with the monitor gated, at the code nearest 500 MHz of each corner
(``python3 tools/dco_bench.py numerics CORNER BAND FINE``, records
``runs/numerics/tt.txt``, ``ss.txt`` and ``ff.txt``, schematic). The converged
limit is the largest one whose halving moves the period by less than 0.01%.

============================== ========== ========== ==========
Limit                          tt         ss         ff
============================== ========== ========== ==========
code (band, fine)              5, 181     12, 118    2, 167
40 ps                          2004.20 ps 1994.60 ps 2020.53 ps
20 ps                          2001.89 ps 1992.72 ps 2018.61 ps
10 ps                          2001.28 ps 1992.22 ps 2017.84 ps
5 ps                           2001.14 ps 1992.09 ps 2017.65 ps
2.5 ps                         2001.10 ps 1992.06 ps 2017.60 ps
converged limit                10 ps      10 ps      10 ps
period at 40 ps against 10 ps  +0.146%    +0.120%    +0.134%
============================== ========== ========== ==========

The tt and ss rows were run with the monitor's selector off, as it was wired then,
and the ff row with every selector running. Each run is 40 ns long, and the period
is fitted over its last 8 ns.

The lane, its clock run and the characterisation keep the lane's limit
(``MAX_STEP_PS`` in ``tools/lane_bench.py``), so band and fine codes carry between
them exactly. The ``dco`` bench states range, steps and pull at the converged
limit of 10 ps. A code found at 40 ps therefore runs slower by the difference above
when it is simulated at the converged limit.

Key figures
-----------

From the ``dco`` bench (``WORKERS=1 signoff sim signoff/eyemap.toml dco --corner
CORNER --out build/signoff/dcoC3_CORNER``, ``tools/dco_bench.py``, extracted DCO
with schematic selectors and cml2cmos). The bench sweeps the DAC's supply current
with ``.dc`` (the band ends and the 256 fine codes of the band that holds 500 MHz,
with the ring held off), runs nine transients of the DCO alone at codes spread
evenly in current at the converged 10 ps limit, and maps current to frequency
piecewise-linearly through them. One stepped run of the whole clock network at the
code nearest 500 MHz, with each cml2cmos driving the lane's slicer, demux and
divider clock pins, gives the pull at the lane's 40 ps limit and scales the table
to the loaded ring.

================================== ========= ========= =========
Figure                             tt        ss        ff
================================== ========= ========= =========
lowest frequency (band 0, fine 0)  258.9 MHz 215.3 MHz 292.4 MHz
highest frequency (15, 255)        721.4 MHz 536.8 MHz 931.6 MHz
range margin from 500 MHz          44.3%     7.35%     41.5%
band and fine nearest 500 MHz      7, 112    14, 70    4, 79
fine step in that band             0.039 to  0.024 to  0.059 to
                                   0.046%    0.028%    0.074%
fine steps that do not rise        0         0         0
smallest band overlap (of fine     0.50      0.52      0.49
range)
pull, largest selector             0.0089%   0.0100%   0.0091%
dco supply                         2.89 mW   3.49 mW   2.68 mW
six selectors and cml2cmos         6.58 mW   7.48 mW   6.57 mW
CPU time of the bench              327 s     288 s     508 s
================================== ========= ========= =========

At ss the fine step is below the 0.04% the plan asks for, because the fine LSB is
a fixed share of the bias current while the current that gives 500 MHz is 2.3
times higher at ss than at ff. The selectors' limiting stages, coupling bias and
fully driven multiplexer raised the clock network's power by 1.85, 2.84 and
1.54 mW against the former selector (``phase_sel.rst``).

The pull is the spread of the DCO's frequency over each selector's lane code and
end codes (data selectors 0 and 7, monitor 0 and 15, edge and divider selectors
0 and 15). The monitor's enable does not reach the clock network, because every
selector runs on ``clk_en`` (see ``phase_sel.rst``). Each setting is held for
13 ns and read over its last 8 ns, whole periods of the divider's 125 MHz clock,
and the frequency is compared with a fit through the settings with the lane's
codes, which are repeated after every three moves so that the remaining drift of
the bias loop cancels.

The same bench at the crossings (``python3 tools/crossed_corners.py
dco:CROSSING``, records ``runs/crossed/CROSSING_dco.txt``, one ngspice at a time):

================================== ========= ========== ==============
Figure                             ss_cold   ff_hot_low ss_passive_low
================================== ========= ========== ==============
lowest frequency                   202.8 MHz 353.3 MHz  328.6 MHz
highest frequency                  577.2 MHz 798.5 MHz  721.1 MHz
range margin from 500 MHz          15.5%     29.3%      34.3%
band and fine nearest 500 MHz      12, 63    4, 112     4, 162
fine step in that band             0.024 to  0.021 to   0.045 to
                                   0.027%    0.087%     0.057%
fine steps that do not rise        0         0          0
pull, largest selector             0.0129%   0.0090%    0.0065%
six selectors and cml2cmos         6.19 mW   6.28 mW    6.23 mW
CPU time of the bench              318 s     343 s      298 s
================================== ========= ========== ==============

At ff_passive_high the bench stopped at its lowest anchor: the ring alone runs at
167 MHz at band 0, fine 0 there, and the 10 ns anchor window held too few edges
(see the design notes).

Tail headroom
-------------

Every tail of the DCO keeps at least 50 mV of ``vds`` above ``vdsat`` at every
locked and crossed corner (``tools/clock_headroom.py``, second run of each phase
scan, extracted DCO). The least margins of every tail of the clock network, the
DCO's included, are tabulated in ``phase_sel.rst``. The DCO's least is 69 mV.

The swing replica's tail is the closest, at ss, where the ring needs its largest
current and ``vbn`` is highest.

The frequency of one code does not yet carry between decks at ss and ff. At
band 2, fine 167 and a 10 ps limit, the ff bench's pull run settles at 501.65 MHz
and the ff study above at 495.6 MHz, and at ss the two differ by 0.45%, although
the decks differ only in how the selector codes are driven (steps against constant
sources) and in their length. At tt they agree within 0.01%. Both runs settle to a
steady period by 30 ns, so this is no drift. The same deck, header and netlist run
again outside the bench give the study's value. The lane at tt (trained band 5,
fine 185) ran at 498.3 MHz in its clock run against 499.7 MHz in the 40 ps table of
``tools/clock_char.py``, and the lane bench refused it. The cause is open.

``make dco_sweep CORNER=tt`` runs a transient of every fine code of the band that
holds 500 MHz (DCO alone, 10 ps) and writes ``runs/sweep/dco_fine_tt.txt``.
It was not run for this revision, so the fine steps above rest on the ``.dc``
method alone.

Schematic
---------

``cells/dco.sch`` is the source.

Layout
------

``layout/dco.tcl`` draws the cell in Magic from the PDK's device generators and
wires it by coordinates written in the script. ``make layout`` writes
``build/layout/dco.mag`` with its device cells beside it. The schematic carries
no wire estimates, so LVS compares the layout with its netlist as it is.
``make extracted`` runs Magic's extraction and merges each group of parallel
devices into one device with ``m`` (``tools/merge_parallel.py``), keeping every
capacitance and the junction areas, into ``build/merged/dco.spice``. Every bench
that lists the DCO simulates that netlist. No file of the build is committed.

.. image:: ../img/dco_layout.png
   :alt: the drawn DCO, capacitors at the top and the decoder rows at the bottom

The picture comes from ``$PYTHON_EXE tools/plot_layout.py build/extracted/dco.gds
doc/img/dco_layout.png 600``, after ``signoff extract signoff/dco.toml dco``.

Every device is drawn as the generator stacks its ``m`` single-finger devices
(nf = 1). Its gates share one poly line that is contacted below the column, and
its source and drain straps run up on metal1. The columns stand in rows, and
between two rows lies a channel of metal2 tracks. The lower tracks of a channel
take the sources and drains of the row below it, and the upper tracks the gates of
the row above. A net that meets more than one channel is joined by a metal3 riser
near the middle of its terminals. Every row has a tap strip above and below it,
every pfet row lies in an n-well tied to vdd, and vss is the only net that taps
the substrate.

================ ================================================================
Row              Contents
================ ================================================================
top              MIM capacitors of the ring nodes, ``vbn`` and ``vbp``
load             ring loads (each m = 8 as two columns of 4), replica load, OTA pair
ring             the four stages with their start-up pull-downs and tap followers
tail             ring tails and follower tails
bias             input mirrors, res_high_po divider, replica stage, source
                 followers, OTA mirror and the ``vbn`` diode
source           ``vpd`` and ``vpf`` diodes (Mfd, m = 96, as six columns of 16),
                 base, band, fine and segment sources, OTA tail
switch           DAC switches, each under the source it steers
logic_p, logic_n segment decoder, band, fine and enable inverters
================ ================================================================

The ring stages stand in the order 0, 3, 1, 2 at a 25 um pitch, each under its
two 9 x 9 um capacitors, so no ring node runs further than two stages. The
capacitor top plates are brought down on metal4 to a via3 1.4 um below the
bottom plate.

The figures below are from ``signoff run signoff/dco.toml --only drc,lvs,pex``
and from ``signoff extract signoff/dco.toml dco`` (extracted layout,
capacitance only).

====================================== ===================================
Check or figure                        Result
====================================== ===================================
DRC, Magic full rules and KLayout deck no errors
LVS                                    match, 258 devices and 129 nets
                                       after parallel devices are merged
area (``dco.area_um2``)                20,175 um2 (129.3 x 156.0 um)
extracted wiring (``dco.wiring_fF``)   2,035 fF
====================================== ===================================

The extracted capacitance of a net is the sum of every wiring capacitor on it in
``build/extracted/dco.spice``, to the supplies and to other nets.

=============================== ============ ================
Nets                            ``cw_*``     Extracted
=============================== ============ ================
ring nodes r[0] to r[7]         15 fF        25.2 to 30.7 fF
taps ph[0] to ph[7]             20 fF        5.0 to 6.2 fF
stage sources src0 to src3      2 fF         5.3 to 5.4 fF
``vbn``                         20 fF        86.6 fF
``vbp``                         20 fF        76.7 fF
``vrep``                        3 fF         12.9 fF
=============================== ============ ================

About 8.7 fF of each ring node's figure is not wiring. Magic adds 7.8 fF between
the plates and 0.9 fF from the top plate to the substrate for every 9 x 9 um
cap_mim_m3_1, beside the device itself, and a lone capacitor from the generator
extracts the same. The nodes r[0], r[2], r[4] and r[6] run across two stages and
average 28.5 fF, against 26.3 fF for the others. The tap figures hold only the
wiring inside the cell, and the wiring to the selectors is outside it. ``vbn``
and ``vbp`` reach every DAC and replica row, and their MIM capacitors (about 200
and 400 fF) still dominate them.

The table below compares the end codes of the DCO alone, fed through the bias cell
with no tap loads, at a 10 ps limit (``dco_frequency`` of ``tools/clock_char.py``,
design-time runs under ``build/work/layout``).

=============================== ================= =================
Netlist                         ss, band 15,      ff, band 0,
                                fine 255          fine 0
=============================== ================= =================
schematic with ``cw_*``         559.9 MHz         331.5 MHz
schematic without ``cw_*``      600.1 MHz         361.9 MHz
extracted layout                537.9 MHz         293.8 MHz
=============================== ================= =================

Magic's netlist gives the transistors no ``nrd`` and ``nrs``, while the schematic
gives each of them 0.29/W squares of source and drain. This alone moves ``vbn`` by
6 mV at ff and the lowest code of the schematic without ``cw_*`` from 361.9 to
340.9 MHz, as a run of that netlist with both removed showed. The extracted
wiring accounts for the rest.

The range of the extracted DCO is judged by the ``dco_extracted_range`` row of
``signoff/dco.toml``, through ``python3 tools/dco_bench.py range`` on the dco cell
alone. The figures below are from ``signoff run signoff/dco.toml -j 1`` (extracted
layout, 10 ps limit, run folder ``build/work/layout/full``).

================================== ========= ========= =========
Figure                             tt        ss        ff
================================== ========= ========= =========
lowest frequency (band 0, fine 0)  260.7 MHz 216.6 MHz 294.9 MHz
highest frequency (15, 255)        725.0 MHz 538.5 MHz 937.2 MHz
range margin from 500 MHz          45.0%     7.7%      41.0%
================================== ========= ========= =========

The fault ``tests/faults/dco_load_half_width.patch`` draws the loads of r[0] to
r[3] at half width, which DRC passes and LVS refuses.
