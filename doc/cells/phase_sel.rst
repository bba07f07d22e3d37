phase_sel
=========

The phase selector is a CML tap multiplexer followed by a replica of one ring
stage with switched loads. ``sel[3:2]`` picks one of four differential taps,
(``ph[0]``, ``ph[4]``) to (``ph[3]``, ``ph[7]``), which are 45 degrees apart.
``sel[1:0]`` switches MIM loads on the replica outputs. Code ``sel`` gives the
phase ``sel`` x 11.25 degrees (62.5 ps at 500 MHz) after tap 0 plus a fixed
delay. The instance is wired with its ``ph`` pins rotated so that tap 0 is the
wanted ring tap.

The replica has the ring stage's pair, tail and loads and takes ``vbn`` and
``vbp`` from the DCO, so its resistance and current track a ring stage at every
corner and code. Its phase shift follows atan of its load relative to a ring
stage load, not the load itself, so equal load steps would give shrinking phase
steps and a gap at the next tap. The switched loads (MIM squares of 3.9, 4.1 and
4.3 um per side, added one after another) were sized in the lane so that the
steps are equal at the slicer clock, after cml2cmos. The cml2cmos delay grows
as the replica's swing falls with load, so the loads are smaller than the
0.42, 0.67 and 1.0 of a ring stage load that the replica output alone would
need. The multiplexer runs at half the ring's current with
half-size loads, so the swing is the same.

``en`` low turns off the multiplexer and replica currents. The outputs then
rest at vdd through the loads.

Ports
-----

========= ====== =====================================================
Port      Dir    Function
========= ====== =====================================================
ph[7:0]   in     ring taps, rotated at the instance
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

Measured in the transistor lane with every selector, cml2cmos, slicer and
demux in place, at the slicer clock pins (``tools/phase_scan.py tt``, record
``runs/phases/tt.txt``, schematic).

============================== =====================================
Figure                         tt
============================== =====================================
monitor phase steps, 16 codes  56.9 to 67.1 ps at 499 MHz (ideal 62.6)
data phase steps, 8 codes      58.9 to 67.1 ps
monotonic                      yes, monitor and data
worst step error               5.6 ps
============================== =====================================

``bench/phase_sel_phases.spice`` measures the selector's output alone with
15 fF on each output. It was not run after the loads were resized.

Schematic
---------

``cells/phase_sel.sch`` is the source.
