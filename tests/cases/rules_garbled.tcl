# Rule table with a misspelt command
set rule(band_nfet) 0.92
sett rule(band_pfet) 1.14
