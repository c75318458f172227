KURO gain, noise figure, input match and stability against L_M and the MIM at D1, input re-centred, at the calibrated code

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

* PORTS
* The ports' own 50 ohm is noiseless in .noise, so the noise figure takes a 290 K source and a quiet load.
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1 sparse
.control
set source_value = 8.00776e-19
let omega = 2 * pi * 2.44e9
op
let supply = -i(vsupply) * 1e3
echo "supply_ma = $&supply"

* GRID
* No element of the grid carries a different DC current, so the bias is the same at every point.
* Every inductor keeps Q = 10 at 2.44 GHz. C_B stays at its netlist value.
foreach inductance 1.7n 2.5n 3.0n 3.5n 4.0n 4.5n 5.0n 5.5n 6.0n
  foreach capacitance 1e-18 0.05p 0.1p 0.15p 0.2p 0.25p 0.3p 0.45p 0.6p 0.9p
    let loss = omega * $inductance / 10
    alter l.xdut.xlm.l1 = $inductance
    alter r.xdut.xlm.r1 = $&loss
    alter c.xdut.xcore.xcm.c1 = $capacitance

* INPUT RE-CENTRED
* L_B is in series at RFIN and carries no current that the rest sees, so one step nulls the input
* reactance at 2.44 GHz exactly
    alter l.xdut.xlb.l1 = 7.0n
    alter r.xdut.xlb.r1 = 10.732
    sp lin 1 2.44e9 2.44e9
    let impedance = 50 * (1 + s_1_1) / (1 - s_1_1)
    let input_inductance = 7.0e-9 - imag(impedance) / omega
    if input_inductance < 0.5e-9
      let input_inductance = 0.5e-9
    end
    let input_loss = omega * input_inductance / 10
    alter l.xdut.xlb.l1 = $&input_inductance
    alter r.xdut.xlb.r1 = $&input_loss
    set input_value = "$&input_inductance"

* BAND
    sp lin 9 2.40e9 2.48e9
    let gain = db(s_2_1[4])
    let s11 = vecmax(db(s_1_1))
    set gain_value = "$&gain"
    set s11_value = "$&s11"

* STABILITY
    sp dec 20 0.1e9 10e9
    let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
    let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1) * delta) + mag(s_1_2 * s_2_1))
    let mu_min = vecmin(mu)
    set mu_value = "$&mu_min"
    let mu_high = vecmin(mu[20,40])
    set mu_high_value = "$&mu_high"

* NOISE
    noise v(rfout) v1 lin 1 2.44e9 2.44e9
    let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
    set nf_value = "$&nf"
    destroy all

* WITHOUT THE MATCH AT THE SAME L_B
* C_M and the trim slices out and L_M shorted, as the interstage bench takes it
    alter c.xdut.xcore.xcm.c1 = 1e-18
    alter c.xdut.xcore.xcs0.c1 = 1e-18
    alter c.xdut.xcore.xcs1.c1 = 1e-18
    alter c.xdut.xcore.xcs2.c1 = 1e-18
    alter l.xdut.xlm.l1 = 1e-15
    alter r.xdut.xlm.r1 = 1e-6
    sp lin 1 2.44e9 2.44e9
    let gain = db(s_2_1)
    set gain_without = "$&gain"
    noise v(rfout) v1 lin 1 2.44e9 2.44e9
    let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
    echo "point l_m $inductance c_m $capacitance l_b $input_value gain_db $gain_value nf_db $nf_value s11_db $s11_value mu $mu_value mu_above_1ghz $mu_high_value gain_without_db $gain_without nf_without_db $&nf"
    destroy all
  end
end

* WITHOUT THE MATCH, INPUT RE-CENTRED FOR IT
alter l.xdut.xlb.l1 = 7.0n
alter r.xdut.xlb.r1 = 10.732
sp lin 1 2.44e9 2.44e9
let impedance = 50 * (1 + s_1_1) / (1 - s_1_1)
let input_inductance = 7.0e-9 - imag(impedance) / omega
let input_loss = omega * input_inductance / 10
alter l.xdut.xlb.l1 = $&input_inductance
alter r.xdut.xlb.r1 = $&input_loss
set input_value = "$&input_inductance"
sp lin 9 2.40e9 2.48e9
let gain = db(s_2_1[4])
let s11 = vecmax(db(s_1_1))
set gain_value = "$&gain"
set s11_value = "$&s11"
noise v(rfout) v1 lin 1 2.44e9 2.44e9
let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
echo "reference l_b $input_value gain_db $gain_value nf_db $&nf s11_db $s11_value"
.endc
.end
