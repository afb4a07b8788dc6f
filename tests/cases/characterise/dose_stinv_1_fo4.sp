* dose_stinv_1 delays at tt, 25 C, 1.8 V, input slew 0.0647 ns (20 % to 80 %), load 23.59 fF
.include models.spice
.include netlist.spice

* supply and four input capacitances of load
Vpower vpwr 0 DC 1.8
Cload y 0 23.59f

* straight ramps of 0.0647 ns / 0.6 = 0.10783 ns, full swing, 4 ns apart
Vin a 0 PWL(0 0 1n 0 1.10783n 1.8 5n 1.8 5.10783n 0)
Xinverter a y 0 0 vpwr vpwr dose_stinv_1

.tran 0.5p 9n 0 0.5p

* input at 0.9 V to output at 0.9 V
.meas tran fall_delay TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1
.meas tran rise_delay TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1
.end
