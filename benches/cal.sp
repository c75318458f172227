KURO calibration at wake-up, whole circuit

.include $ROOT/spice/kuro.spice
.include $ROOT/spice/kuro_sar_cosim.spice
.model kuro_sar_logic d_cosim simulation="$ROOT/build/cosim/kuro_sar_cosim.so" delay=300p

* SUPPLY AND REFERENCE
Vsupply VDD 0 {vdd}
* the radio's bias block sources IREF from VDD and turns it off with EN
Iref VDD IREF pwl(0 0 20n 0 21n 10u)

* ENABLE AND CLOCK
* EN rises 1 ns before CLK falls, so the short first pulse of the gated clock can reach the
* first synchroniser flop: the earliest first strobe, the worst case for the bias settling
Ven en_src 0 pwl(0 0 19.5n 0 20.5n {vdd})
Ren en_src EN 100
* CLK starts high and falls at 21 ns
Vclk clk_src 0 pulse({vdd} 0 21n 0.5n 0.5n 49.5n 100n)
Rclk clk_src CLK 100

* STATIC PINS, NO SKIP AND THE INTERSTAGE TRIM AT ITS MIDDLE CODE
Vskip SKIP 0 0
Vcodein0 CODE_IN0 0 0
Vcodein1 CODE_IN1 0 0
Vcodein2 CODE_IN2 0 0
Vcodein3 CODE_IN3 0 0
Vcodein4 CODE_IN4 0 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}

* RF SOURCE
* -25 dBm available (35.6 mV EMF) through the search and after DONE
Vrf emf 0 sin(0 35.57m 2.44e9)
Rsrc emf RFIN 50

* CALIBRATION REFERENCE
* fixed 178.2 mV EMF behind 50 ohm into an external 50 ohm gives 89.1 mV at CALREF
Vref refemf 0 sin(0 178.2m 2.44e9)
Rref refemf CALREF 50
Rterm CALREF 0 50

* LOAD
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CLK DONE CODE0 CODE1 CODE2 CODE3 CODE4
+ SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 TRIM0 TRIM1 TRIM2 VDD 0 kuro

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(emf) v(rfout) i(vsupply) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.strobe) v(xdut.xanalog.vcas) v(xdut.xanalog.vb) v(xdut.xanalog.hold_out)
+ v(xdut.xanalog.hold_ref)
* DONE comes at most 1.36 us after EN. The run ends 110 ns later: 60 ns for VB to settle within
* 0.02 mV after the half-LSB leg turns on, then 100 periods of the tone. The step sets the RF
* amplitude at RFOUT, about 0.00036 dB/ps2 low at ss_cold, so 7.1 ps keeps the balance within 0.02 dB.
* Round steps of 5 and 10 ps stopped ngspice with a timestep too small at clock edges and SAR events.
tran 7.1p 1.49u 0 7.1p
wrdata cal.txt v(emf) v(rfout) i(vsupply) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.strobe) v(xdut.xanalog.vcas) v(xdut.xanalog.vb) v(xdut.xanalog.hold_out)
+ v(xdut.xanalog.hold_ref)
.endc
.end
