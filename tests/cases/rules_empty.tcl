# Rule table without rules
set band_nfet 0.92
