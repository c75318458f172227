KURO detector offset for mismatch records, both rectifiers and the comparator
.param a_ref=0.089 a_out=0.089 sweep=0 t_strobe=79.5n

* SUPPLY
VDD vdd 0 {vdd}

* DET_EN
VEN en_in 0 {vdd}
XBEN en_in 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2

* OUT AMPLITUDE
* 80, 89 and 98 mV in steps of 100 ns while sweep = 1, else a_out
VSTAIR stair 0 pwl(0 80m 100n 80m 100.5n 89m 200n 89m 200.5n 98m)

* RF SOURCES
* EMF of twice the amplitude behind 50 ohm, and 50 ohm at the pin
BGO gen_out 0 v=2*({sweep}*v(stair)+(1-{sweep})*{a_out})*sin(2*pi*2.44e9*time)
RGO gen_out rfout 50
RTO rfout 0 50
* CALREF starts a quarter period late, so the ripples of the two holds are not in phase.
VGR gen_ref 0 sin(0 {2*a_ref} 2.44g 102.459p 0 0)
RGR gen_ref calref 50
RTR calref 0 50

* TAILS FROM THE BIAS BLOCK
* IREF from VDD as the radio's bias block gives it; the DAC legs are left off
IREF vdd iref 10u
XBIAS iref vdd 0 0 0 0 0 0 det_en vb vcas tail_out_bias tail_ref_bias vdd 0 lna_bias
* ammeters on the tails
VTO tail_out tail_out_bias 0
VTR tail_ref tail_ref_bias 0
* the LNA's own decoupling on VB and VCAS
XCVB vb 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCVCAS vcas 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* DETECTORS
XDO rfout hold_out tail_out det_en vdd 0 det_rect
XDR calref hold_ref tail_ref det_en vdd 0 det_rect

* STROBE
VST st_in 0 pulse(0 {vdd} {t_strobe} 0.5n 0.5n 49.5n 100n)
RST st_in st_buf 100
XBST st_buf 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* COMPARATOR
XCMP hold_out hold_ref strobe q vdd 0 sa_comp
* adc_bridge input
CQ q 0 5f

.control
save v(hold_out) v(hold_ref) v(q)

* GAIN AND HOLD DIFFERENCE
* 20 ps steps, twice those of the det bench; both detectors share the error
alterparam sweep=1
alterparam t_strobe=2u
reset
tran 20p 300n 0 20p
meas tran sw80 avg v(hold_out) from=91.303n to=99.5n
meas tran sw89 avg v(hold_out) from=191.303n to=199.5n
meas tran sw89ref avg v(hold_ref) from=191.303n to=199.5n
meas tran sw98 avg v(hold_out) from=291.303n to=299.5n
let gain = (sw98 - sw80)/0.018
let hold_diff = sw89 - sw89ref
set gain_value = "$&gain"
set hold_diff_value = "$&hold_diff"

* OFFSET SEARCH
* eight halvings of 12 mV leave 0.05 mV
alterparam sweep=0
alterparam t_strobe=79.5n
let guess = 0.089 - ($hold_diff_value)/($gain_value)
let low = guess - 0.006
let high = guess + 0.006
set low_value = "$&low"
set high_value = "$&high"
repeat 8
  let mid = ($low_value + $high_value)/2
  set mid_value = "$&mid"
  alterparam a_out = $mid_value
  reset
  tran 20p 120n 0 20p
  meas tran q_read find v(q) at=119n
  if q_read > 0.8
    set high_value = "$mid_value"
  else
    set low_value = "$mid_value"
  end
end
let threshold = ($low_value + $high_value)/2

* FIGURES
let gain_mv_mv = $gain_value
let offset_mv = 1000*(threshold - 0.089)
let hold_offset_mv = -1000*($hold_diff_value)/$gain_value
print gain_mv_mv
print offset_mv
print hold_offset_mv
.endc
