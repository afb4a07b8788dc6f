* dose_maj3_1 step at ss, 125 C, 1.6 V: A rises and falls with B = 1, C = 0
* Run from the repository root after
*   signoff extract signoff/dose.toml dose_maj3_1
* with: ngspice -b bench/dose_maj3_1_step.sp
* The kit path is this machine's PDK_ROOT; change it if yours differs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include build/extracted/dose_maj3_1.spice
xdut a b c x 0 0 vdd vdd dose_maj3_1
vdd vdd 0 1.6
vb b 0 1.6
vc c 0 0
va a 0 pwl(0 0 10n 0 10.05n 1.6 50n 1.6 50.05n 0)
cload x 0 2f
.control
set num_threads=1
tran 10p 100n
* delays from the 50 % point of A to the 50 % point of X
meas tran x_rise_ns when v(x)=0.8 rise=1
meas tran x_fall_ns when v(x)=0.8 fall=1
let rise = (x_rise_ns - 10.025n) / 1n
let fall = (x_fall_ns - 50.025n) / 1n
print rise fall
.endc
.end
