KURO two-tone intercept at the calibrated code

.include $ROOT/spice/kuro.spice
.include $ROOT/spice/kuro_sar_cosim.spice
.model kuro_sar_logic d_cosim simulation="$ROOT/build/cosim/kuro_sar_cosim.so" delay=300p

* SUPPLY AND REFERENCE
Vsupply VDD 0 {vdd}
Iref VDD IREF pwl(0 0 100n 0 101n 10u)

* ENABLE AND CLOCK
Ven en_src 0 pwl(0 0 99.5n 0 100.5n {vdd})
Ren en_src EN 100
Vclk clk_src 0 pulse(0 {vdd} 51n 0.5n 0.5n 49.5n 100n)
Rclk clk_src CLK 100

* RF SOURCE
* The -25 dBm calibration tone until 1.575 us, then two tones at 2.43 and 2.45 GHz of -40 dBm each
* and from 1.825 us of -30 dBm each. Both steps fall on a zero of the two-tone envelope and of the
* calibration tone, and each level settles for 125 ns before its 100 ns window (kuro/twotone.py).
Brf emf 0 v = pwl(time, 0, 35.57m, 1.575u, 35.57m, 1.5751u, 0, 1, 0) * sin(2 * pi * 2.44e9 * time)
+ + pwl(time, 0, 0, 1.575u, 0, 1.5751u, 6.325m, 1.825u, 6.325m, 1.8251u, 20m, 1, 20m)
+ * (sin(2 * pi * 2.43e9 * time) + sin(2 * pi * 2.45e9 * time))
Rsrc emf RFIN 50

* CALIBRATION REFERENCE
Vref refemf 0 sin(0 178.2m 2.44e9)
Rref refemf CALREF 50
Rterm CALREF 0 50

* LOAD
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CLK DONE CODE0 CODE1 CODE2 CODE3 CODE4 VDD 0 kuro

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
* The clock edges take steps under 1e-16 s, which the default eleven digits print as equal times.
set numdgt=15
save v(rfout) v(done)
* 8 ps, the step of the calibration search (finding T1)
tran 8p 2.05u 0 8p
wrdata iip3.txt v(rfout) v(done)
.endc
.end
