KURO gain with and without the interstage match at the same bias

.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE AT CODE 01001
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 {vdd}
Vdeten DET_EN 0 0
Vstrobe STROBE 0 0
Vcode0 CODE0 0 {vdd}
Vcode1 CODE1 0 0
Vcode2 CODE2 0 0
Vcode3 CODE3 0 {vdd}
Vcode4 CODE4 0 0
Rref CALREF 0 25

* PORTS
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP VDD 0 kuro_analog

.options num_threads=1
.control
op
let m1_ma = -i(vsupply) * 1e3
set current = "$&m1_ma"
sp lin 1 2.44e9 2.44e9
let gain = db(s_2_1)
set with_match = "$&gain"

* C_M out and L_M shorted; L_M carries only DC, so the bias is unchanged
alter c.xdut.xcore.xcm.c1 = 1e-18
alter l.xdut.xlm.l1 = 1e-15
alter r.xdut.xlm.r1 = 1e-6
op
let check_ma = -i(vsupply) * 1e3
set current_without = "$&check_ma"
sp lin 1 2.44e9 2.44e9
let gain = db(s_2_1)
set without_match = "$&gain"

echo "supply_ma = $current"
echo "supply_without_ma = $current_without"
echo "gain_with_db = $with_match"
echo "gain_without_db = $without_match"
let step = $with_match - $without_match
echo "match_gain_db = $&step"
.endc
.end
