dco
===

The DCO is a ring of four differential CML stages with one crossed connection, so
each stage gives 45 degrees at the oscillation frequency. Stage ``k`` drives
``ph[k]`` (the tap at k x 45 degrees) and ``ph[k+4]`` (its complement). Every
stage is an nfet_01v8_lvt pair on a switched NMOS tail with triode PMOS loads
and a MIM load on each output.

The tail current sets the frequency. A replica loop holds the low level of the
outputs at 3/11 of vdd (0.49 V at tt) below vdd at every current: a quarter-size
replica of one half stage, a res_high_po divider, two source followers and a
PMOS-input OTA drive the load gates (``vbp``). The stage delay is then close to
C x swing / I, and the frequency is close to linear in the tail current.

The tail current is a mirror (x4) of the DAC current into one tail unit
(``vbn``). The DAC adds a base of 22.5 uA, ``band[3:0]`` in binary steps of
2.5 uA, and ``fine[7:0]`` in steps of about 26 nA (4 binary LSBs and 15
thermometer segments of 16 units, decoded in the cell). One band step is about
6% of the frequency and the fine range about 17%, so adjacent bands overlap by
more than half of the fine range. Bands switch current only: the ring loads are
fixed, so the phase_sel replica stages (which see ``vbn`` and ``vbp`` but not
the band) keep matching a ring stage.

``en`` switches the ring tails. While it is low, the outputs rest at vdd and a
small device pulls ``ph[4]`` down, so the ring always starts from the same
unbalanced state when ``en`` rises. The DAC references, the replica and the
swing loop stay biased while ``en`` is low (about 0.3 mA), so the ring starts at
its final frequency within about 25 ns.

Ports
-----

======== ====== ======================================================
Port     Dir    Function
======== ====== ======================================================
ph[7:0]  out    CML taps, ph[k] at k x 45 degrees
band[3:0] in    coarse current, binary
fine[7:0] in    fine current DAC, 4 MSBs thermometer-decoded inside
en       in     high runs the ring
ibias    in     20 uA x bias_scale sunk to vss by the cell
vbn      out    tail bias for the phase_sel cells (gates only)
vbp      out    load bias for the phase_sel cells (gates only)
vdd, vss inout  supplies
======== ====== ======================================================

Key figures
------------

Measured with six phase_sel loads in the lane's wiring (monitor gated) and
15 fF on each selector output, 4 periods after 24 ns. Deck: ``bench/dco_freq.spice``
(the ss and ff rows come from the same circuit at those corners).

=============================================== ==================
Figure                                          Value
=============================================== ==================
frequency, band 0 fine 0 (tt)                   313 MHz
frequency, band 5 fine 128 (tt)                 479 MHz
frequency, band 6 fine 97 (tt)                  497 MHz
dco supply, band 6 fine 97 (tt)                 1.04 mA, 1.87 mW
first tap edge after en rises (tt)              1.3 ns
500 MHz at tt                                   band 6, fine 103
frequency, band 11 fine 128 (ss)                465 MHz
500 MHz at ss (from the slope)                  band 12, fine 180
frequency, band 2 fine 108 (ff)                 519 MHz
500 MHz at ff (from the slope)                  band 2, fine 65
fine step near 500 MHz (tt)                     0.06%
tap swing, single-ended (tt, ss, ff)            0.35, 0.37, 0.33 V
=============================================== ==================

Schematic
---------

``cells/dco.sch`` is the source.
