ctle
====

The continuous-time linear equalizer is a source-degenerated nmos pair with poly resistor loads. The pair (nfet_01v8_lvt, 60 um by 0.15 um, 12 fingers) runs at about 0.77 mA per side from two tail mirrors that copy the 20 uA at ``ibias`` forty times. The lvt devices leave the tails 0.2 V above saturation at ss with the input common mode at 1.14 V. Each load is 600 ohm of res_high_po, which puts the output common mode 0.45 V below vdd. A 910 ohm res_high_po between the sources sets the DC gain near 0 dB.

Boost comes from MIM capacitors between the two sources. A fixed 0.34 pF sets code 0, and three switched capacitors are added in thermometer order by ``boost[1:0]``. Each switched capacitor has an nmos switch on both plates, so the path stays symmetric and the switch resistance is split between the two sides. At tt the two switches of a branch add 219, 139 and 93 ohm in series with 0.34, 0.81 and 2.07 pF, whose reactance at 500 MHz is 926, 392 and 154 ohm. The code-3 branch is therefore resistive above about 830 MHz, and its switches are not negligible at the Nyquist frequency (operating point of ``bench/rx_term_ctle_ac.spice`` at tt, ``gds`` of M52 to M57 and the kit's MIM capacitance).

.. list-table::
   :header-rows: 1

   * - boost[1:0]
     - Source capacitance (pF)
   * - 0
     - 0.34
   * - 1
     - 0.67
   * - 2
     - 1.47
   * - 3
     - 3.52

The inputs pass through series transmission gates (lvt pmos 16 um by 0.35 um, lvt nmos 4 um). The pmos carries the 1.2 V common mode, where a standard nmos is nearly off. When ``zero`` is high the gates open and a second pair of transmission gates ties both gates of the pair to ``vcm``. The slicers then see the CTLE's own offset and no data, so the trim cancels both.

The output node carries an estimate of 20 fF per side for the route to the five slicers. The testbenches add 50 fF per side for the five slicer inputs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - from the pads (rx_term)
   * - vcm
     - in
     - common-mode reference from rx_term, used in zero mode
   * - outp, outn
     - out
     - to the five slicers; outp rises when inp > inn
   * - boost[1:0]
     - in
     - boost code, 0 is the least peaking
   * - zero
     - in
     - 1 isolates the inputs and ties the pair's gates to vcm
   * - ibias
     - in
     - 20 uA x bias_scale from the bias cell, sunk by an internal nmos diode
   * - vdd, vss
     - inout
     - supplies

Control pins are 1.8 V CMOS levels.

Figures
-------

Gain and output figures are from ``bench/ctle_ac.spice``, with rx_term in front and the pads driven through 50 ohm per leg. Gain is from the pad pair to the output pair. The output pole is the differential output resistance times capacitance at 500 MHz, at boost code 0. Power includes rx_term.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain (dB)
     - -0.44
     - -0.36
     - -0.81
   * - peaking at 500 MHz, codes 0 to 3 (dB)
     - 3.0, 6.2, 9.4, 11.4
     - 4.2, 7.2, 9.7, 10.9
     - 1.8, 4.6, 8.4, 11.1
   * - peak gain, codes 0 to 3 (dB)
     - 6.7, 8.1, 9.7, 11.0
     - 6.8, 7.9, 9.4, 10.6
     - 6.0, 7.7, 9.4, 10.6
   * - output pole (GHz)
     - 1.84
     - 1.52
     - 2.20
   * - output common mode (V)
     - 1.347
     - 1.259
     - 1.451
   * - CTLE supply current (mA)
     - 1.54
     - 1.29
     - 1.79
   * - power, ctle and rx_term (mW)
     - 2.84
     - 2.26
     - 3.47

The eye figures are from ``bench/ctle_tran.spice``. The bench transmitter (``bench/tx.spice``, 800 mVppd into 100 ohm, 60 ps edges, 200 fF pad) sends PRBS7 through ``channel_long`` (14.2 dB at 500 MHz) into rx_term and the CTLE. The deck discards the first 100 UI and folds the next 281 UI on the transmitted bits in 25 ps bins. Height is the opening at the best bit-centre phase and width is the span of bins around it that stay open.

.. list-table::
   :header-rows: 1

   * - boost[1:0]
     - tt height (mV), width (UI)
     - ss height (mV), width (UI)
     - ff height (mV), width (UI)
   * - 0
     - 143, 0.60
     - 213, 0.70
     - 90, 0.50
   * - 1
     - 318, 0.83
     - 446, 0.90
     - 197, 0.70
   * - 2
     - 543, 0.88
     - 540, 0.80
     - 425, 0.90
   * - 3
     - 455, 0.63
     - 340, 0.55
     - 487, 0.70

Code 2 gives the widest eye at tt and code 1 at ss. Code 3 over-equalizes the long channel at tt and ss, and its swing reaches 1.4 to 1.6 Vppd.

In zero mode ``bench/ctle_zero.spice`` drives 800 mVppd of PRBS7 straight onto the pads at boost code 3. The residual at the output is 109 uVpp at tt and ss and 82 uVpp at ff, against 2.0 Vppd in normal mode. The AC gain in zero mode is -97 dB at 500 MHz.

Source
------

Schematic ``cells/ctle.sch``, symbol ``cells/ctle.sym``. The decks run through ``tools/cellbench.py``, which supplies the corner's models and the netlists that ``make netlists`` builds from the schematics.
