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
5.4, 5.85 and 6.95 um per side, added one after another) sit behind nfet switches of
0.45, 0.53 and 0.75 um width. A narrow switch has more on resistance at ss than at
ff, so it weakens its load where the replica's delay follows load the most, and
the steps stay near 62.5 ps at the slicer clock, after cml2cmos, at every corner.
The multiplexer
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
monitor steps, 16 codes          54.5 to 74.4 51.6 to 74.6 54.6 to 71.2
data steps, 8 codes              53.6 to 75.3 57.5 to 74.4 57.0 to 72.1
monotonic, monitor and data      yes          yes          yes
worst step error (limit 20 ps)   12.8 ps      12.1 ps      9.6 ps
e0 clock after d0 at data code 0 498.8 ps     497.7 ps     495.7 ps
================================ ============ ============ ============

The largest steps are the tap boundaries at tt and ff and the third load step at ss.
With capacitors alone, on 2 um switches, the best balance left about 19 ps of error
at ss and ff, because the three loads add to 162 ps at ff but 196 ps at ss. The
nine sets tried are in ``runs/attempts/phase_steps_corners/``.

The scan's own ``dco_pull_pct`` line, at its 40 ps step limit, reads up to 0.094%
at ss, against 0.002 to 0.011% from the ``dco`` bench at the converged 10 ps
limit. It is not read against the pull row.

A step to another tap makes the selector and cml2cmos ring for about 6 ns at ss,
so the scan holds each code for 10 ns and takes only the last edge. With shorter
holds the code 0 and tap-boundary phases were off by up to 30 ps.

The scan no longer runs the slicers and demuxes, so it says nothing about where the
demuxes capture. That is covered by the lane runs.

Power
-----

The six selectors and their cml2cmos draw 4.79 mW at tt from ``vdd_clk`` (the
``dco`` bench, every selector running, clean-clone sign-off run), 4.73 mW at ss and
5.08 mW at ff. The DCO with its tap followers draws 2.73 mW at tt.

Schematic
---------

``cells/phase_sel.sch`` is the source.
