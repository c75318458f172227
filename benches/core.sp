KURO core input match at code 16 and trim 100, drawn core with the schematic passives and inductors

.include $ROOT/spice/lna_pass.spice
.include $ROOT/spice/ind_q10.spice

* SUPPLY, REFERENCE AND CODE 10000
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vcode0 CODE0 0 0
Vcode1 CODE1 0 0
Vcode2 CODE2 0 0
Vcode3 CODE3 0 0
Vcode4 CODE4 0 {vdd}
Vhalf HALF 0 0
Vdeten DET_EN 0 0
* INTERSTAGE TRIM AT ITS MIDDLE CODE
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}

* LNA
XLB RFIN X ind_q10 l=7.0n
Xpass X G VB VCAS D2 RFOUT VDD 0 lna_pass
Xcore G_M1 S D1 S2 D2 VCAS_M2 TRIM0 TRIM1 TRIM2 0 lna_core
XLE S 0 ind_q10 l=0.68n
XLM D1 S2 ind_q10 l=3.0n
XLC VDD D2 ind_q10 l=7.0n
* gate resistance estimates of the drawn core, as in kuro_analog
RG1 G G_M1 2.267
RG2 VCAS VCAS_M2 3.048
* wire loads between the blocks, as in kuro_analog
CwG G 0 6f
CwS S 0 5f
CwD1 D1 0 8f
CwS2 S2 0 8f
CwD2 D2 0 8f
Xbias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS TAIL_OUT TAIL_REF VDD 0 lna_bias

* PORTS
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.options num_threads=1
.control
op
let supply_ma = -i(vsupply) * 1e3
echo "supply_ma = $&supply_ma"
sp lin 81 2.40e9 2.48e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s11_db = vecmax(s11)
let gain_db = s21[40]
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db"
.endc
.end
