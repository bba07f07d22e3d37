phase_sel
=========

The phase selector is a CML tap multiplexer followed by a replica of one ring
stage with switched loads. ``sel[3:2]`` picks one of four differential taps,
(``ph[0]``, ``ph[4]``) to (``ph[3]``, ``ph[7]``), which are 45 degrees apart.
``sel[1:0]`` switches MIM loads on the replica outputs. Code ``sel`` gives the
phase ``sel`` x 11.25 degrees (62.5 ps at 500 MHz) after tap 0 plus a fixed
delay. The instance is wired with its ``ph`` pins rotated so that tap 0 is the
wanted ring tap.

The taps come from the DCO's source followers, not from the ring nodes, so a
selector's code and enable change only the load on a follower output. A follower
passes almost none of that change back to its ring node, and the DCO's frequency
moves by less than 0.02% over every code of every selector (the pull figures in
``dco.rst``). The followers put the taps about 0.6 V
below the ring's CML levels, and the multiplexer pairs (nfet_01v8_lvt) work from
that level.

The replica has the ring stage's pair, tail and loads (8 x 1/0.15 um per side)
and takes ``vbn`` and ``vbp`` from the DCO, so its resistance and current track a
ring stage at every corner and code. Its phase shift follows atan of its load
relative to a ring stage load, not the load itself, so equal load steps would give
shrinking phase steps and a gap at the next tap. The switched loads (MIM squares of
3.9, 4.1 and 4.3 um per side, added one after another) were sized so that the steps
are equal at the slicer clock, after cml2cmos. The cml2cmos delay grows as the
replica's swing falls with load, so the loads are smaller than the 0.42, 0.67 and
1.0 of a ring stage load that the replica output alone would need. The multiplexer
runs at half the ring's current with half-size loads (4 x 1/0.15 um), so the swing
is the same.

``en`` low turns off the multiplexer and replica currents. The outputs then rest at
vdd through the loads. In the lane all six selectors, the monitor's included, are
enabled by ``clk_en``. Switching a selector's currents disturbs ``vbn`` and ``vbp``,
which the ring shares, and a monitor selector on ``mon_en`` moved the DCO by 0.24%
at ss and 2.8% at ff for tens of nanoseconds after each change. ``mon_en`` therefore
gates only the ladder and the monitor slicer, and the monitor's selector and
cml2cmos cost about 0.57 mW while the monitor is off.

Ports
-----

========= ====== =====================================================
Port      Dir    Function
========= ====== =====================================================
ph[7:0]   in     DCO taps, rotated at the instance
sel[3:0]  in     sel[3:2] tap, sel[1:0] load step
en        in     high enables the currents
outp      out    CML clock to cml2cmos
outn      out    its complement
vbn       in     tail bias from the dco
vbp       in     load bias from the dco
vdd, vss  inout  supplies
========= ====== =====================================================

Key figures
-----------

Measured by ``tools/phase_scan.py CORNER BAND FINE`` (records
``runs/phases/tt.txt``, ``ss.txt`` and ``ff.txt``, schematic): one run of the DCO
with its six selectors, cml2cmos and 30 fF on each cml2cmos output at the lane's
40 ps step limit, with the codes stepped every 10 ns. The monitor and the d0
selector move together through codes 0 to 15 (d0 at the code modulo 8). Phases are
taken at the cml2cmos outputs, the data phase against data code 0 and the monitor
phase against the d0 clock at data code 0. The same run gives the model's
``phase_data``, ``phase_mon``, ``phase_edge`` and ``dco_pull``
(``tools/clock_char.py``).

================================ ============ ============ ============
Figure                           tt           ss           ff
================================ ============ ============ ============
DCO code (band, fine)            5, 181       12, 118      2, 167
monitor steps, 16 codes          59.1 to 66.4 30.3 to 73.4 50.4 to 86.0
data steps, 8 codes              59.1 to 69.3 37.8 to 73.5 50.6 to 89.0
monotonic, monitor and data      yes          yes          yes
worst step error (limit 20 ps)   6.8 ps       32.2 ps      26.5 ps
e0 clock after d0 at data code 0 497.4 ps     495.9 ps     501.4 ps
================================ ============ ============ ============

The steps within a tap (from a load step) grow from tt to ss and shrink from tt to
ff, and the step across a tap boundary takes up the difference: at ss the three
load steps add up to about 211 ps and the boundary steps are 30 to 38 ps, at ff
about 168 ps and 83 to 89 ps. The load steps slow the replica's edges, and
cml2cmos turns a slower, smaller edge into more delay at ss than at ff. No single
set of load sizes holds 62.5 +/- 20 ps at both ss and ff (the best balance leaves
about 21 ps at each), so ss and ff fail the step rule. The loads (4.4, 4.65 and
4.9 um) are sized for tt. A fix must make the delay of a load step independent of
the corner, for example by putting the switched loads on the multiplexer outputs,
so that the replica restores the swing before cml2cmos.

A step to another tap makes the selector and cml2cmos ring for about 6 ns at ss,
so the scan holds each code for 10 ns and takes only the last edge. With shorter
holds the code 0 and tap-boundary phases were off by up to 30 ps.

The scan no longer runs the slicers and demuxes, so it says nothing about where the
demuxes capture. That is covered by the lane runs.

Power
-----

The six selectors and their cml2cmos draw 4.52 mW at tt from ``vdd_clk`` (the
``dco`` bench at band 5, fine 181, every selector running), 4.61 mW at ss and
4.64 mW at ff. The DCO with its tap followers draws 2.77 mW at tt.

Schematic
---------

``cells/phase_sel.sch`` is the source.
