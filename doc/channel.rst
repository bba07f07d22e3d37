Channels
========

The lane is measured over two channel models, ``channel_long`` in ``channel/long.spice`` and ``channel_short`` in ``channel/short.spice``. They are the project's own models of a board trace and short cable of about 0.75 m and of a package, connector and about 5 cm of trace. No standard's channel files are used and no compliance is claimed.

Both models have the ports ``inp inn outp outn``. Each leg is ground-referenced and has no coupling to the other, so the differential loss equals the loss of one leg between 50 ohm terminations. A leg is a lumped RLGC ladder followed by a lossless ``T`` line (``z0=50``, ``rel=10``) that holds the bulk delay. Every ladder section contains:

* a series dc resistance and two parallel R-L pairs, so the series resistance rises roughly as the square root of frequency (skin effect),
* the section inductance and capacitance,
* two shunt series R-C branches, so the shunt conductance rises roughly in proportion to frequency (dielectric loss).

There is no dc path to ground, so the transmitter's common mode reaches the receiver termination through the series resistance only. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and CPL give no valid ``.ac``.

The element values are written by ``channel/fit.py``. It fits the skin and dielectric branches at fixed corner frequencies (150 MHz and 1.2 GHz, 500 MHz and 3 GHz) by least squares and then scales every loss element to meet the loss at 500 MHz. Edit the targets in that script and run ``python3 channel/fit.py`` from the project root rather than editing the netlists.

.. list-table::
   :header-rows: 1

   * - Model
     - Sections per leg
     - Elements
     - T line delay
     - Group delay at 500 MHz
     - Loss at 500 MHz
     - Loss at 1 GHz
     - Return loss, 100 MHz to 1 GHz
   * - ``channel_long``
     - 16
     - 354
     - 4.5 ns
     - 5.4 ns
     - 14.2 dB
     - 26.1 dB
     - 12.3 dB or better
   * - ``channel_short``
     - 6
     - 134
     - 0.15 ns
     - 0.36 ns
     - 2.2 dB
     - 3.5 dB
     - 16.6 dB or better

.. image:: img/channel_loss.png
   :alt: differential insertion loss of both channel models from 10 MHz to 2 GHz

Lumped sections
---------------

The section inductance and capacitance resonate at 5.3 GHz, and the loss of both models rises monotonically up to 20 GHz without resonant peaking. The long channel packs its loss into a short ladder, so its dielectric branches add several times the section capacitance below their corners, and its section inductance is raised to an lc impedance of 95 ohm to keep the return loss above 12 dB in band. With that loading a long-channel section delays by 82 ps at 500 MHz and 53 ps at 2 GHz. Against a distributed line with the same per-section impedances, the 16-section ladder reads 0.14 dB more loss at 500 MHz, 0.6 dB at 1 GHz and 2.5 dB at 2 GHz. The ladder netlist is the model, so these figures describe its realism only and do not enter the bench.

Measurement
-----------

``tools/channel_bench.py`` is the ``channel`` bench. It has no corners and runs ngspice in batch mode in ``$SIGNOFF_DIR`` (or a temporary folder). Each channel is driven differentially from a 50 ohm source per leg and loaded by 50 ohm per leg.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - ``long_loss_db``, ``short_loss_db``
     - Differential insertion loss at 500 MHz, -20 log10 of the magnitude of S21, with S21 = 2 Vout / Vsrc from an ``.ac`` sweep from 0 to 40 GHz in 5 MHz steps
     - 14.0 to 14.5 dB, 2.0 to 2.5 dB
   * - ``pulse_error_pct``
     - The larger of the two channels' pulse errors. The transient response to a 1 ns pulse with 60 ps edges is compared with the inverse FFT of the same sweep's S21 times the analytic spectrum of that pulse. The error is the largest difference over the 30 ns transient, in percent of the reference pulse peak.
     - 5 % at most

The sweep fixes the inverse FFT at a 200 ns period and a 12.5 ps time step. Both pulse responses have decayed to below 1e-7 of their peak within the transient window. A missing or short output file, or an ngspice error, makes the bench exit non-zero. ``tests/test_channel.py`` checks the numerical parts against known answers (a flat channel, a one-pole low-pass and a pure delay) and runs the whole bench when ngspice is installed.

Results
-------

The figures below are from ``python3 tools/channel_bench.py``, run from the project root.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``long_loss_db``
     - 14.203
   * - ``short_loss_db``
     - 2.200
   * - ``pulse_error_pct``
     - 0.237 (short channel, long channel 0.007)

The plot above is made by ``python3 tools/plot_channel.py`` from an ``.ac`` sweep of both models.
