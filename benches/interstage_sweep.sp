KURO gain, noise figure and input match against L_M and C_M at the current of code 01001

.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE AT CODE 01001
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 {vdd}
Vdeten DET_EN 0 0
* INTERSTAGE TRIM AT ITS MIDDLE CODE
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}
Vstrobe STROBE 0 0
Vcode0 CODE0 0 {vdd}
Vcode1 CODE1 0 0
Vcode2 CODE2 0 0
Vcode3 CODE3 0 {vdd}
Vcode4 CODE4 0 0
Rref CALREF 0 25

* NOISELESS 50 OHM SOURCE AND LOAD
Vsrc src 0 dc 0 ac 1
Rsrc src RFIN 50 noisy=0
Rload RFOUT 0 50 noisy=0

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1 sparse
.control
set source_value = 8.00776e-19
op
let supply = -i(vsupply) * 1e3
echo "supply_ma = $&supply"

* GRID
* L_M keeps Q = 10, and neither element carries a different DC current, so the bias is the same at every point
foreach inductance 1.0n 1.35n 1.7n 2.05n 2.4n 3.0n 3.6n
  foreach capacitance 1e-18 0.1p 0.2p 0.3p 0.43p
    let loss = 2 * pi * 2.44e9 * $inductance / 10
    alter l.xdut.xlm.l1 = $inductance
    alter r.xdut.xlm.r1 = $&loss
    alter c.xdut.xcore.xcm.c1 = $capacitance
    ac lin 1 2.44e9 2.44e9
    let gain = db(2 * v(rfout))
    set gain_value = "$&gain"
    let impedance = v(rfin) * 50 / (v(src) - v(rfin))
    let s11 = db((impedance - 50) / (impedance + 50))
    set s11_value = "$&s11"
    noise v(rfout) vsrc lin 1 2.44e9 2.44e9
    let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
    echo "point l_m $inductance c_m $capacitance gain_db $gain_value nf_db $&nf s11_db $s11_value"
  end
end
.endc
.end
