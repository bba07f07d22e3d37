# model_tt

`model.par` holds the parameters of the real-number model at the typical corner (tt, 1.8 V, 27 °C, `bias_scale` 1), measured in ngspice on the schematic netlists and the DCO's merged extraction, with the lane's receivers and the logic's first rank on the clock network and the slicer deck at its 20 ps limit. Its demux and first-rank keys (`clock_high`, `demux_retime`, `demux_cq`, `div_delay`, `rank_delay`, `rank_window`) are those of the demux cell whose outputs both change on the rising `rclk` edge, with the e1 demux on the divider's `qh` and the first rank on the falling edge of `clk250` (`qh`). It is the `model.par` of the model bench's own characterisation at commit 1d5ad9a, which calls the same `characterise()` as the command line. It holds the front end's noise at every boost code, the ring's period jitter with the noise on the ring's own nodes, the slicer clocks' skews, and each of the lane's five slicer instances with its trim gain about its cancelling code:

    make netlists layout extracted
    signoff sim signoff/eyemap.toml model --corner tt --out OUTDIR
    cp OUTDIR/spec/model/tt/char/model.par tests/cases/model_tt/model.par

`python3 tools/characterise.py tt OUTDIR` writes the same file from the design-time netlists. The logic bench and the model's tests read this file. Run the commands again when a cell, a channel or the characterisation changes. `doc/characterise.rst` gives the rule behind each key.
