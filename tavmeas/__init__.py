"""tavsqrtfilter measurements: ngspice raw files, THD, -3 dB cutoff, worst corner, device operating points."""
