KURO power-down supply current with the clock running

.include $ROOT/spice/kuro.spice
* the SAR as kit cells, so that its leakage is in the supply current
.include $ROOT/spice/kuro_sar_gates.spice
.include $ROOT/build/sar/kuro_sar_gates.spice

* SUPPLY AND REFERENCE
Vsupply VDD 0 {vdd}
* the radio's bias block keeps IREF off while EN is low
Iref VDD IREF 0

* ENABLE LOW, CLOCK RUNNING
Ven en_src 0 0
Ren en_src EN 100
Vclk clk_src 0 pulse(0 {vdd} 51n 0.5n 0.5n 49.5n 100n)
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

* RF PORTS TERMINATED
Rsrc RFIN 0 50
Rref CALREF 0 25
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CLK DONE CODE0 CODE1 CODE2 CODE3 CODE4
+ SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 TRIM0 TRIM1 TRIM2 VDD 0 kuro

.options num_threads=1
.control
save i(vsupply)
tran 0.1n 2u 0 1n
meas tran idd avg i(vsupply) from=1u to=2u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
