rx_term
=======

The receiver termination connects each pad to the centre tap ``vcm`` through 50 ohm of high-resistance poly (four 5.73 um by 2.25 um strips in parallel, sized with their heads included). The centre tap is the input common mode for the CTLE. It is set to 2/3 vdd by three equal res_high_po units (0.69 um by 35 um) between vdd and vss and decoupled by 3.6 pF of MIM capacitance, so differential signals see no divider impedance. Each pad carries a pair of kit ESD diodes of 40 um2 (``diode_pw2nd_05v5_esd`` to vss, ``diode_pd2nw_05v5_esd`` to vdd) and a 96 fF estimate of the pad plate and route. Together they make the 200 fF per leg of the receiver budget.

The ESD variants of the diodes are used because the plain ``diode_pd2nw_05v5`` model leaks a spurious microampere in ngspice when its cathode sits on vdd, which pulled vcm up by up to 160 mV through the termination.

The termination is not trimmed, so it follows the poly sheet resistance and temperature across the corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - padp, padn
     - inout
     - pad pair, 50 ohm each to vcm
   * - vcm
     - out
     - centre tap at 2/3 vdd, to the CTLE
   * - vdd, vss
     - inout
     - supplies

Figures
-------

From ``bench/rx_term_ac.spice``. The pads are driven differentially through 50 ohm per leg with the transmitter common mode at 2/3 vdd. A second copy with open pads gives the divider's own voltage and current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - differential input resistance at 1 MHz (ohm)
     - 100.1
     - 117.1
     - 84.4
   * - capacitance per leg at 500 MHz (fF)
     - 200.3
     - 217.2
     - 182.7
   * - vcm, open pads (V)
     - 1.200
     - 1.140
     - 1.260
   * - supply current (uA)
     - 35.3
     - 28.6
     - 44.0

In the lane each pad also carries the CTLE's input: its transmission gates and input pair, loaded by the five slicers. ``bench/rx_term_ctle_ac.spice`` runs the same AC drive on ``rx_term`` with the CTLE attached as in ``spice/rx_lane.spice`` (boost code 3, out of zero mode, biased through the bias cell) and the slicers in their precharge phase with the ladder at level 8. The pad load per leg at 500 MHz is then

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - capacitance per leg at 500 MHz, CTLE attached (fF)
     - 377.6
     - 386.8
     - 360.9
   * - differential input resistance at 1 MHz, CTLE attached (ohm)
     - 100.1
     - 117.1
     - 84.4

The CTLE adds about 177 fF a leg at tt to the 200 fF of the pad, its diodes and the termination, so the 200 fF of the receiver budget describes the termination alone. At boost code 0 the leg carries 328.3 fF at tt. Without the slicers the leg carries 378.0 fF at code 3 (scratch copies of the deck at tt).

Source
------

Schematic ``cells/rx_term.sch``, symbol ``cells/rx_term.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
