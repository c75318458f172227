KURO warm wake-up in skip mode, whole circuit

.include $ROOT/spice/kuro.spice
.include $ROOT/spice/kuro_sar_cosim.spice
.model kuro_sar_logic d_cosim simulation="$ROOT/build/cosim/kuro_sar_cosim.so" delay=300p

* the code of the last calibration, which benches/skip.py sets
.param code = 16

* SUPPLY AND REFERENCE
Vsupply VDD 0 {vdd}
Iref VDD IREF pwl(0 0 22n 0 23n 10u)

* ENABLE AND CLOCK
* EN rises 1 ns after CLK falls, so the first edge of the gated clock comes a whole high phase
* later: the latest DONE
Ven en_src 0 pwl(0 0 21.5n 0 22.5n {vdd})
Ren en_src EN 100
* CLK starts high and falls at 21 ns
Vclk clk_src 0 pulse({vdd} 0 21n 0.5n 0.5n 49.5n 100n)
Rclk clk_src CLK 100

* STATIC PINS
* SKIP and CODE_IN are held from before EN, and the interstage trim sits at its middle code
Vskip SKIP 0 {vdd}
Vcodein0 CODE_IN0 0 {vdd * (code - 2 * floor(code / 2))}
Vcodein1 CODE_IN1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcodein2 CODE_IN2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcodein3 CODE_IN3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcodein4 CODE_IN4 0 {vdd * floor(code / 16)}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}

* RF SOURCE, -45 DBM AVAILABLE
Vrf emf 0 sin(0 3.557m 2.44e9)
Rsrc emf RFIN 50

* CALIBRATION REFERENCE, IDLE
* no loopback tone in skip mode, and the external 50 ohm with the idle generator's 50 ohm at CALREF
Rref CALREF 0 25

* LOAD
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CLK DONE CODE0 CODE1 CODE2 CODE3 CODE4
+ SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 TRIM0 TRIM1 TRIM2 VDD 0 kuro

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(emf) v(rfout) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.strobe)
* The gain is read against its own value at the end of the run, at the same step, so the step's
* amplitude error cancels and 20 ps serves.
tran 20p 0.55u 0 20p
wrdata skip.txt v(emf) v(rfout) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.strobe)
.endc
.end
