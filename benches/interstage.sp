KURO gain and noise figure with and without the interstage match at the same bias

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

* 50 OHM SOURCE AND LOAD
* Both are noiseless, so the input-referred noise is what the LNA adds, and the noise
* figure takes the source at 290 K whatever the corner temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src RFIN 50 noisy=0
Rload RFOUT 0 50 noisy=0

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1 sparse
.control
set source_value = 8.00776e-19

* WITH THE MATCH
op
let supply = -i(vsupply) * 1e3
set supply_with = "$&supply"
ac lin 1 2.44e9 2.44e9
let gain = db(2 * v(rfout))
set gain_with = "$&gain"
noise v(rfout) vsrc lin 1 2.44e9 2.44e9
let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
set nf_with = "$&nf"

* WITHOUT IT
* C_M and the trim slices out and L_M shorted; L_M carries only DC, so the bias is unchanged.
* L_B and C_B keep the values centred for the match.
alter c.xdut.xcore.xcm.c1 = 1e-18
alter c.xdut.xcore.xcs0.c1 = 1e-18
alter c.xdut.xcore.xcs1.c1 = 1e-18
alter c.xdut.xcore.xcs2.c1 = 1e-18
alter l.xdut.xlm.l1 = 1e-15
alter r.xdut.xlm.r1 = 1e-6
op
let supply = -i(vsupply) * 1e3
set supply_without = "$&supply"
ac lin 1 2.44e9 2.44e9
let gain = db(2 * v(rfout))
set gain_without = "$&gain"
noise v(rfout) vsrc lin 1 2.44e9 2.44e9
let nf = 10 * log10(1 + inoise_spectrum^2 / $source_value)
set nf_without = "$&nf"

* FIGURES
echo "supply_ma = $supply_with"
echo "supply_without_ma = $supply_without"
echo "gain_with_db = $gain_with"
echo "gain_without_db = $gain_without"
echo "nf_with_db = $nf_with"
echo "nf_without_db = $nf_without"
let gain_step = $gain_with - $gain_without
let nf_step = $nf_with - $nf_without
echo "match_gain_db = $&gain_step"
echo "match_nf_db = $&nf_step"
.endc
.end
