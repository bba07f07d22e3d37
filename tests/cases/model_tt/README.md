# model_tt

`model.par` holds the parameters of the real-number model at the typical corner (tt, 1.8 V, 27 °C, `bias_scale` 1), measured in ngspice on the schematic netlists, with the clock network of tap followers and the slicer deck at its 20 ps limit. It was written by the commands below:

    make netlists
    python3 tools/characterise.py tt OUTDIR
    cp OUTDIR/model.par tests/cases/model_tt/model.par

The logic bench and the model's tests read this file. Run the same commands again when a cell, a channel or the characterisation changes. `doc/characterise.rst` gives the rule behind each key.
