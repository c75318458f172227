KURO impedances at the M1 drain and the M2 source at 2.44 GHz, at the calibrated code of each corner

.include $ROOT/spice/kuro.spice

* CALIBRATED CODE
* codes that cal finds at the locked corners (tt 10, ss_cold 8, ff_hot 15), told apart by their supply
.param code = {vdd > 1.9 ? 15 : (vdd < 1.7 ? 8 : 10)}
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16)}

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 {vdd}
Vdeten DET_EN 0 {vdd}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}
Vstrobe STROBE 0 0
Vcode0 CODE0 0 {vdd * bit0}
Vcode1 CODE1 0 {vdd * bit1}
Vcode2 CODE2 0 {vdd * bit2}
Vcode3 CODE3 0 {vdd * bit3}
Vcode4 CODE4 0 {vdd * bit4}
Rref CALREF 0 25

* 50 OHM SOURCE AND LOAD, BOTH QUIET
Vsrc src 0 dc 0 ac 0
Rsrc src RFIN 50
Rload RFOUT 0 50

* PROBES
* L_M is opened at RF below, so each side is seen alone; the flattened node names reach into kuro_analog
Iprobe1 0 xdut.d1 dc 0 ac 1
Iprobe2 0 xdut.s2 dc 0 ac 0
* AC short at the M1 gate, off until the static capacitance at D1 is taken
Cgate xdut.g 0 1e-18

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1
.control
op
let supply = -i(vsupply) * 1e3
echo "supply_ma = $&supply"
let m1_current = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "m1_ma = $&m1_current"
let gm2 = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e3
echo "gm2_ms = $&gm2"

* L_M OPEN AT RF
* 1 H keeps the DC path and the operating point
alter l.xdut.xlm.l1 = 1

* D1 WITH C_M
ac lin 1 2.44e9 2.44e9
let admittance = 1 / v(xdut.d1)
let conductance = real(admittance)
let resistance = 1 / conductance
let capacitance = imag(admittance) / (2 * pi * 2.44e9) * 1e12
echo "r_d1_ohm = $&resistance"
echo "c_d1_pf = $&capacitance"

* D1 WITHOUT C_M
alter c.xdut.xcore.xcm.c1 = 1e-18
ac lin 1 2.44e9 2.44e9
let admittance = 1 / v(xdut.d1)
let conductance = real(admittance)
let resistance = 1 / conductance
let capacitance = imag(admittance) / (2 * pi * 2.44e9) * 1e12
echo "r_d1_bare_ohm = $&resistance"
echo "c_d1_bare_pf = $&capacitance"

* D1 WITHOUT C_M, GATE SHORTED AT RF
* what the drain, Cgd and the wiring give without the feedback through the input network
alter cgate = 1e-6
ac lin 1 2.44e9 2.44e9
let admittance = 1 / v(xdut.d1)
let capacitance = imag(admittance) / (2 * pi * 2.44e9) * 1e12
echo "c_d1_static_pf = $&capacitance"
alter cgate = 1e-18

* S2
alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 1 2.44e9 2.44e9
let admittance = 1 / v(xdut.s2)
let g_s2 = real(admittance) * 1e3
let b_s2 = imag(admittance) * 1e3
let r_s2 = real(v(xdut.s2))
let x_s2 = imag(v(xdut.s2))
echo "g_s2_ms = $&g_s2"
echo "b_s2_ms = $&b_s2"
echo "r_s2_ohm = $&r_s2"
echo "x_s2_ohm = $&x_s2"
.endc
.end
