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
stage load, not the load itself. Its total load (own parasitics and the
cml2cmos input included) is therefore about 0.2, 0.42, 0.67 and 1.0 of a ring
stage load for the four load steps, so the steps are equal and the last one
meets the next tap. The multiplexer runs at half the ring's current with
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

Measured with the DCO and the lane's six selectors, 15 fF on each output
(cml2cmos estimate). Deck: ``bench/phase_sel_phases.spice``.

============================== =====================================
Figure                         tt
============================== =====================================
phase steps, 16 codes          57.1 to 66.5 ps at 502 MHz (ideal 62.3)
monotonic                      yes
delay, tap input to output     126 ps (step 0) to 311 ps (step 3)
============================== =====================================

Schematic
---------

``cells/phase_sel.sch`` is the source.
