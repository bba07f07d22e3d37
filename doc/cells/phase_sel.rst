phase_sel
=========

The phase selector is a CML tap multiplexer, a replica of one ring stage with
switched loads, and two limiting stages. ``sel[3:2]`` picks one of four
differential taps, (``ph[0]``, ``ph[4]``) to (``ph[3]``, ``ph[7]``), which are 45
degrees apart. ``sel[1:0]`` switches MIM loads on the replica outputs. Code
``sel`` gives the phase ``sel`` x 11.25 degrees (62.5 ps at 500 MHz) after tap 0
plus a fixed delay. The instance is wired with its ``ph`` pins rotated so that tap
0 is the wanted ring tap.

The taps come from the DCO's source followers, not from the ring nodes, so a
selector's code and enable change only the load on a follower output. A follower
passes almost none of that change back to its ring node (the pull figures in
``dco.rst``). The followers put the taps 0.76 to 1.01 V at tt, too low for a pair,
its tap switch and its tail stacked under them. Each tap therefore reaches its
multiplexer pair through a 5 x 5 um MIM capacitor, and a 40 kohm res_high_po
resistor holds each pair gate at 0.8 vdd from a divider (about 22 uA). The
coupling passes about 85% of the tap and leads every tap by the same phase, and
the multiplexer's headroom no longer depends on the followers' level.

The multiplexer pairs are 4 um nfet_01v8_lvt on 4 um tap switches and a tail of
two units on ``vbn``, half the ring's current, into half-size loads (4 x 1/0.15 um
on ``vbp``). The replica has the ring stage's pair, tail and loads (8 x 1/0.15 um
per side) and takes ``vbn`` and ``vbp`` from the DCO, so its resistance and current
track a ring stage at every corner and code. The switched loads are MIM squares of
4.63, 5.01 and 6.21 um per side, added one after another behind 2 um nfet
switches. Each load adds less delay than the one before, so the squares grow.

The replica's loads also attenuate it: its swing falls by about half from load
step 0 to load step 3. Two limiting stages follow it, each an 8 um lvt pair on one
tail unit with 2 x 1/0.15 um loads, a quarter of a ring stage's current into four
times its load resistance. They give cml2cmos the same swing at every code, so the
converter's delay no longer follows the code. One stage was not enough at ss (see
the design notes).

Every load of the selector (multiplexer, replica and limiters) takes its gate from
a local copy of ``vbp`` behind 500 kohm of res_high_po and a 10 x 10 um MIM
capacitor to vdd. A code that changes the replica's swing moves the average level
of its loads' drains, and with it their gate charge. On the DCO's ``vbp`` that
charge took the ring's swing loop about 10 ns to restore, long enough to reach the
``dco`` bench's pull readings at ss. Behind the filter it stays local and leaks
back over about 100 ns. No DC current flows in the filter, so the local copy sits
at the DCO's level.

``en`` low turns off the multiplexer, replica and limiter currents. The outputs then
rest at vdd through the loads. In the lane all six selectors, the monitor's
included, are enabled by ``clk_en``.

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

Headroom and swing
------------------

``tools/clock_headroom.py`` finds every CML tail of the clock network by its
connections (a tail is an nfet with its gate on ``vbn`` and its source on ``vss``),
on the schematic and on the DCO's merged extraction alike. It names each by cell
and stage, saves ``vds`` and ``vdsat`` of the BSIM4 instance inside the kit's
subcircuit, and takes the least ``vds - vdsat`` over the settled reading windows.
The least value is taken, not a mean, because a tail that leaves saturation for
part of each cycle already loses current there. A selector's swing is half the
peak-to-peak difference of ``outp`` and ``outn``, and its spread is the largest
less the smallest swing over its codes, relative to their mean. The run holds
every selector at each code for 6 ns and reads the last 3 ns (DCO, six selectors,
cml2cmos with 30 fF, 40 ps limit). Each phase scan runs it as its second run.

The figures below are from ``tools/phase_scan.py`` (extracted DCO, schematic
selectors), records ``runs/phases/CORNER.txt`` and
``runs/crossed/CROSSING_phases.txt``. Margins are in mV, and the limits are 50 mV
of margin and 10% of spread.

HEADROOM_TABLE

Phase steps
-----------

Measured by ``tools/phase_scan.py CORNER BAND FINE`` in the same records: one run
of the DCO with its six selectors and cml2cmos driving the lane's slicers, demuxes
and dividers at the lane's 40 ps step limit, with the codes stepped as in
``clock_char.phase_plan()``. Phases are taken at the cml2cmos outputs, the data
phase against data code 0 and the monitor phase against the d0 clock at data code
0. The same run gives the model's ``phase_data``, ``phase_mon``, ``phase_edge``
and ``dco_pull`` (``tools/clock_char.py``).

PHASE_TABLE

The smallest step is the tap boundary between monitor codes 11 and 12 at every
corner. The drawn ring's taps are up to 8 ps from an even 250 ps spacing, and the
selector does not correct that.

The scan's own ``dco_pull_pct`` line, at its 40 ps step limit and with one setting
of each code, reads up to 0.15% at ss. It is not read against the pull row, which
the ``dco`` bench measures (``dco.rst``).

A step to another tap makes the selector and cml2cmos ring for a few nanoseconds
at ss, so the scan reads each setting over its last part only.

Power
-----

POWER_TEXT

Schematic
---------

``cells/phase_sel.sch`` is the source.
