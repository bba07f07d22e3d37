# model_tt

`model.par` holds the parameters of the real-number model at the typical corner (tt, 1.8 V, 27 °C, `bias_scale` 1), measured in ngspice on the schematic netlists and the DCO's merged extraction, with the lane's receivers and the logic's first rank on the clock network and the slicer deck at its 20 ps limit. Its demux and first-rank keys (`clock_high`, `demux_retime`, `demux_cq`, `div_delay`, `rank_delay`, `rank_window`) are those of the demux cell whose outputs both change on the rising `rclk` edge, with the e1 demux on the divider's `qh` and the first rank on the falling edge of `clk250` (`qh`). It is the `model.par` of the model bench's own characterisation at commit 32154e1, which calls the same `characterise()` as the command line:

    make netlists layout extracted
    signoff sim signoff/eyemap.toml model --corner tt --out OUTDIR
    cp OUTDIR/spec/model/tt/char/model.par tests/cases/model_tt/model.par

The keys `noise_rms` (now one value a boost code), `dco_jitter_ps` and `clock_skew_ps` were added to that file by hand when the format gained them: the slicer's noise repeated for every boost code, the former 0.2 ps walk of the model and no skew. They stand until the file is made again with the commands above.

`python3 tools/characterise.py tt OUTDIR` writes the same file from the design-time netlists. The logic bench and the model's tests read this file. Run the commands again when a cell, a channel or the characterisation changes. `doc/characterise.rst` gives the rule behind each key.
