* dose_dlxtp_st_1 written and held as a user drives it
*
* signoff supplies the models, the corner's temperature, vdd and the
* extracted cell. By hand: signoff sim signoff/dose.toml dose_dlxtp_st_1_write --corner ss
*
* time (ns)  GATE             D           Q afterwards
*   0 - 5    high             0           0, written at power-up
*   7        low              rises       0, held       q_hold0_pct at 9.9 ns
*  10 - 11   1 ns pulse       1           1, written
*  13        low              falls       1, held       q_write1_pct at 19.9 ns
*  20 - 21   1 ns pulse       0           0, written
*  23        low              rises       0, held       q_write0_pct at 29.9 ns
*  30 - 31.5 high             falls at 30.5, 1 ns before GATE falls
*  33        low              rises       0, held       q_follow0_pct at 39.9 ns
*  40 - 42   high             falls at 40.5, rises at 41, 1 ns before GATE falls
*  43        low              falls       1, held       q_follow1_pct at 49.9 ns
* Each figure is Q in % of VDD; the edges take 50 ps.

xdut d gate q 0 0 vdd vdd dose_dlxtp_st_1
vdd vdd 0 {vdd}
vgate gate 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0
+ 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0
+ 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0)
vd d 0 pwl(0 0 7n 0 7.05n {vdd} 13n {vdd} 13.05n 0 23n 0 23.05n {vdd} 30.5n {vdd}
+ 30.55n 0 33n 0 33.05n {vdd} 40.5n {vdd} 40.55n 0 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0)
cload q 0 2f

.control
set num_threads=1
tran 5p 50n
meas tran q_hold0 find v(q) at=9.9n
meas tran q_write1 find v(q) at=19.9n
meas tran q_write0 find v(q) at=29.9n
meas tran q_follow0 find v(q) at=39.9n
meas tran q_follow1 find v(q) at=49.9n
let supply = v(vdd)[0]
let q_hold0_pct = 100 * q_hold0 / supply
let q_write1_pct = 100 * q_write1 / supply
let q_write0_pct = 100 * q_write0 / supply
let q_follow0_pct = 100 * q_follow0 / supply
let q_follow1_pct = 100 * q_follow1 / supply
print q_hold0_pct q_write1_pct q_write0_pct q_follow0_pct q_follow1_pct
.endc
.end
