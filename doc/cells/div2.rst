div2
====

The cell divides its clock by two with a true single-phase clock (TSPC) flip-flop whose inverted state feeds back as its data. The state node ``s3`` changes on every rising ``clk`` edge. Two inverters buffer it into ``qb`` and ``q``, and the ``q`` inverter (2.0/4.8 um) drives the d0, e0 and monitor demux ``div`` inputs, the second divider and the logic's clock tree. A falling-edge TSPC flip-flop, the n/p dual of the first, samples ``q`` and gives ``qh``, which is ``q`` delayed by half an input period. The master divider's ``qh`` clocks the d1 and e1 demuxes. In the 125 MHz divider ``qh`` is unused.

While ``rst`` is high, ``s3``, ``q`` and ``qh`` are low. An NMOS on ``s3`` holds the reset with the clock stopped, which is the case of the 125 MHz divider, whose clock is the master's ``q``. ``rst`` also holds the input-stage node ``x`` low, so after the release the first ``q`` edge comes on the first rising ``clk`` edge that follows a full clock-low phase and never on the release itself.

The state nodes are dynamic for half an input period, at most 2 ns in the 125 MHz divider.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - in
     - CMOS clock, 500 MHz (master) or 250 MHz
   * - ``rst``
     - in
     - high holds ``q`` low
   * - ``q``, ``qb``
     - out
     - divided clock and its complement, ``q`` changes after each rising ``clk`` edge
   * - ``qh``
     - out
     - ``q`` retimed by the falling ``clk`` edge
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Figures
-------

The deck ``bench/div2.spice`` clocks a master divider at 500 MHz from a ramp source through 100 ohm (120 ps ramps, as from ``cml2cmos``), and its ``q`` clocks a second divider. ``q`` of the master is loaded with 28 fF (four demux inputs and wire), ``qh`` with 12 fF and the second divider's ``q`` with 20 fF. ``rst`` is high for the first 5 ns. Delay is from ``clk`` at vdd/2 to ``q`` at vdd/2, after 40 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - clk to q
     - q duty cycle
     - qh after q
     - q rise, 10 to 90 %
     - Power, 500 MHz in
     - Power, 250 MHz in
   * - tt
     - 268 ps
     - 48.9 %
     - 970 ps
     - 134 ps
     - 0.096 mW
     - 0.036 mW
   * - ss
     - 341 ps
     - 48.6 %
     - 953 ps
     - 160 ps
     - 0.088 mW
     - 0.034 mW
   * - ff
     - 213 ps
     - 49.2 %
     - 987 ps
     - 114 ps
     - 0.104 mW
     - 0.039 mW

At every corner both outputs stay below 2 mV during the reset, the master's first ``q`` edge follows the first rising ``clk`` edge after the release (6.83 ns at tt, release at 5.03 ns), and the periods are 4.000 ns and 8.000 ns.

Schematic
---------

``cells/div2.sch`` is the source.
