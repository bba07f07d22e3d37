# model_tt

`model.par` holds the parameters of the real-number model at the typical corner (tt, 1.8 V, 27 °C, `bias_scale` 1), measured in ngspice on the schematic netlists. It was written by `tools/characterise.py` before the clock network got its tap followers, so its selector pull (`dco_pull`, 0.37 to 0.54%) is that of the earlier network, which makes it a harder case for the logic than the present one. It is kept as a stress case for the logic bench until it is made again with the commands below:

    make netlists
    python3 tools/characterise.py tt OUTDIR
    cp OUTDIR/model.par tests/cases/model_tt/model.par

The logic bench and the model's tests read this file. Run the same commands again when a cell, a channel or the characterisation changes. `doc/characterise.rst` gives the rule behind each key.
