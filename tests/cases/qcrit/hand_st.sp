* dose_dlxtp_st_1: charge taken from M after a 0 is written, by hand
*
* D stays low. GATE is high from 0.5 to 1.5 ns and writes the 0, so M
* rises and Q falls. From 3 ns a double-exponential current (tr 10 ps,
* tf 100 ps) carrying the charge of charge.sp leaves M. Q is read 2 ns
* later. The test writes header.sp (the models at tt, 25 C), netlist.sp
* (the extracted cell) and charge.sp beside this deck.
.include header.sp
.include netlist.sp
.include charge.sp

vdd vdd 0 1.8
vd d 0 0
vgate gate 0 pwl(0 0 0.5n 0 0.55n 1.8 1.5n 1.8 1.55n 0)
xdut d gate q 0 0 vdd vdd dose_dlxtp_st_1
cload q 0 2f
bstrike xdut.m strike i = charge / 90p * (exp(-(time - 3n) / 100p) - exp(-(time - 3n) / 10p)) * u(time - 3n)
vstrike strike 0 0

.control
tran 1p 5n 0 1p
meas tran q find v(q) at=5n
meas tran m find v(xdut.m) at=2.99n
meas tran carried integ i(vstrike) from=3n to=5n
.endc
.end
