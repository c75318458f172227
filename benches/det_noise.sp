KURO noise of the detectors and the comparator at the strobe, an estimate from .noise
.param a_ref=0.089 sweep=1 t_strobe=2u

* SUPPLY
VDD vdd 0 {vdd}

* DET_EN
VEN en_in 0 {vdd}
XBEN en_in 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2

* OUT AMPLITUDE
* 80, 89 and 98 mV in steps of 100 ns while sweep = 1, else 89 mV
VSTAIR stair 0 pwl(0 80m 100n 80m 100.5n 89m 200n 89m 200.5n 98m)

* RF SOURCES
* EMF of twice the amplitude behind 50 ohm, and 50 ohm at the pin
BGO gen_out 0 v=2*({sweep}*v(stair)+(1-{sweep})*{a_ref})*sin(2*pi*2.44e9*time)
RGO gen_out rfout 50
RTO rfout 0 50
VGR gen_ref 0 sin(0 {2*a_ref} 2.44g 102.459p 0 0)
RGR gen_ref calref 50
RTR calref 0 50

* TAILS FROM THE BIAS BLOCK
IREF vdd iref 10u
XBIAS iref vdd 0 0 0 0 0 0 det_en vb vcas tail_out_bias tail_ref_bias vdd 0 lna_bias
* the OUT ammeter is also the input source that .noise asks for; only output noise is read
VTO tail_out tail_out_bias dc 0 ac 1
VTR tail_ref tail_ref_bias 0
XCVB vb 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCVCAS vcas 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* DETECTORS
XDO rfout hold_out tail_out det_en vdd 0 det_rect
XDR calref hold_ref tail_ref det_en vdd 0 det_rect

* BALANCE WITHOUT RF
* .noise linearises at an operating point, where the rectifiers see no RF. A DC current from GB to GA
* of each pair puts its hold where 89 mV of RF puts it, so that both devices carry their mean current
* at the balance. The currents are zero in the transients. A renamed gate node leaves these sources
* floating and the operating point fails, so the deck cannot pass on the wrong nets.
ISHO xdo.gb xdo.ga 0
ISHR xdr.gb xdr.ga 0

* STROBE
VST st_in 0 pulse(0 {vdd} {t_strobe} 0.5n 0.5n 49.5n 100n)
RST st_in st_buf 100
XBST st_buf 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* COMPARATOR
XCMP hold_out hold_ref strobe q vdd 0 sa_comp
CQ q 0 5f

* COMPARATOR FOR ITS NOISE
* A second copy with CLK high, both inputs at the balance hold and its drains held at their voltage
* halfway through the integration of the decision. The latch nodes are held at the same voltage, so
* that the latch devices carry no current and the sensed noise is the input pair's.
VCMN cm_n 0 1
VINP inp_n cm_n dc 0 ac 1
XCMPN inp_n cm_n vdd q_n vdd 0 sa_comp
CQN q_n 0 5f
VMID mid 0 1
VDPN xcmpn.dp mid 0
VDNN xcmpn.dn mid 0
VXPN xcmpn.xp mid 0
VXNN xcmpn.xn mid 0
* difference of the drain currents, 1 V per mA
HDP sense_p 0 VDPN 1k
HDN sense sense_p VDNN -1k

.options sparse
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(hold_out) v(hold_ref) v(strobe) v(xcmp.dp) v(xcmp.dn) v(xcmp.xp) v(xcmp.xn)

* GAIN AND HOLDS AT THE BALANCE
alterparam sweep=1
alterparam t_strobe=2u
reset
tran 10p 300n 0 10p
meas tran sw80 avg v(hold_out) from=91.303n to=99.5n
meas tran sw89 avg v(hold_out) from=191.303n to=199.5n
meas tran sw89ref avg v(hold_ref) from=191.303n to=199.5n
meas tran sw98 avg v(hold_out) from=291.303n to=299.5n
let gain = (sw98 - sw80)/0.018
set gain_value = "$&gain"
set hold_out_value = "$&sw89"
set hold_ref_value = "$&sw89ref"

* INTEGRATION OF ONE DECISION
* from the drains falling through VDD after the strobe's kick until a latch node falls to 0.9 VDD
alterparam sweep=0
alterparam t_strobe=79.5n
reset
tran 10p 100n 0 10p
let supply = v(vdd)[0]
let half_supply = supply/2
let latch_level = 0.9*supply
set supply_value = "$&supply"
set half_supply_value = "$&half_supply"
set latch_level_value = "$&latch_level"
meas tran t_strobe_rise when v(strobe)=$half_supply_value rise=1
set t_strobe_value = "$&t_strobe_rise"
meas tran t_start when v(xcmp.dp)=$supply_value fall=1 td=$t_strobe_value
meas tran t_xp when v(xcmp.xp)=$latch_level_value fall=1 td=$t_strobe_value
meas tran t_xn when v(xcmp.xn)=$latch_level_value fall=1 td=$t_strobe_value
let t_end = t_xp
if t_xn < t_xp
  let t_end = t_xn
end
let t_mid = (t_start + t_end)/2
meas tran dp_mid find v(xcmp.dp) at=t_mid
meas tran dn_mid find v(xcmp.dn) at=t_mid
let drain_mid = (dp_mid + dn_mid)/2
let t_int = t_end - t_start
set t_int_value = "$&t_int"
set drain_mid_value = "$&drain_mid"

* OPERATING POINT AT THE BALANCE
dc isho 0 40u 0.1u
meas dc shift_out when v(hold_out)=$hold_out_value
set shift_out_value = "$&shift_out"
alter isho dc = $shift_out_value
dc ishr 0 40u 0.1u
meas dc shift_ref when v(hold_ref)=$hold_ref_value
set shift_ref_value = "$&shift_ref"
alter ishr dc = $shift_ref_value
alter vcmn dc = $hold_out_value
alter vmid dc = $drain_mid_value
op
let hold_out_error = 1000*(v(hold_out) - $hold_out_value)
let hold_ref_error = 1000*(v(hold_ref) - $hold_ref_value)
let gate_shift_out = 1000*(v(xdo.ga) - v(xdo.gb))
set hold_out_error_value = "$&hold_out_error"
set hold_ref_error_value = "$&hold_ref_error"
set gate_shift_out_value = "$&gate_shift_out"

* NOISE OF THE HOLD DIFFERENCE
noise v(hold_out, hold_ref) vto dec 100 1k 10g
setplot previous
wrdata det_noise_hold.txt onoise_spectrum

* NOISE OF THE INPUT PAIR
noise v(sense) vinp dec 100 1k 10g
setplot previous
wrdata det_noise_pair.txt inoise_spectrum

* FIGURES
let gain_mv_mv = $gain_value
let hold_mv = 1000*$hold_out_value
let hold_out_error_mv = $hold_out_error_value
let hold_ref_error_mv = $hold_ref_error_value
let gate_shift_mv = $gate_shift_out_value
let integration_ns = 1e9*$t_int_value
let drain_mid_v = $drain_mid_value
print gain_mv_mv
print hold_mv
print hold_out_error_mv
print hold_ref_error_mv
print gate_shift_mv
print integration_ns
print drain_mid_v
.endc
