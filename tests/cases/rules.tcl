# Rule table stand-in for the tests
set rule(band_nfet) 0.92
set rule(band_pfet) 1.14
