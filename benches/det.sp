KURO det bench, both rectifiers and the comparator
.param a_ref=0.089 a_out=0.089 sweep=0 t_strobe=79.5n

* SUPPLY
VDD vdd 0 {vdd}

* DET_EN
VEN en_in 0 {vdd}
XBEN en_in 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2

* OUT AMPLITUDE
* 0, 30, 60, 80, 89, 98, 120 and 150 mV in steps of 100 ns while sweep = 1, else a_out
VSTAIR stair 0 pwl(0 0 100n 0 100.5n 30m 200n 30m 200.5n 60m 300n 60m 300.5n 80m 400n 80m 400.5n 89m
+ 500n 89m 500.5n 98m 600n 98m 600.5n 120m 700n 120m 700.5n 150m)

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
save v(hold_out) v(hold_ref) v(q) vdd#branch vto#branch vtr#branch

* SWEEP
* No strobe here, because its kick would disturb the holds that are measured.
alterparam sweep=1
alterparam t_strobe=2u
reset
tran 10p 800n 0 10p
meas tran sw0 avg v(hold_out) from=91.303n to=99.5n
meas tran sw30 avg v(hold_out) from=191.303n to=199.5n
meas tran sw60 avg v(hold_out) from=291.303n to=299.5n
meas tran sw80 avg v(hold_out) from=391.303n to=399.5n
meas tran sw89 avg v(hold_out) from=491.303n to=499.5n
meas tran sw89ref avg v(hold_ref) from=491.303n to=499.5n
meas tran sw98 avg v(hold_out) from=591.303n to=599.5n
meas tran sw120 avg v(hold_out) from=691.303n to=699.5n
meas tran sw150 avg v(hold_out) from=791.303n to=799.5n
meas tran rip_out pp v(hold_out) from=495.402n to=499.5n
meas tran rip_ref pp v(hold_ref) from=495.402n to=499.5n
let gain = (sw98 - sw80)/0.018
let hold_diff = sw89 - sw89ref
let rip = rip_out
if rip_ref > rip_out
  let rip = rip_ref
end
set gain_value = "$&gain"
set hold_diff_value = "$&hold_diff"
set rip_value = "$&rip"
set h0 = "$&sw0"
set h30 = "$&sw30"
set h60 = "$&sw60"
set h89 = "$&sw89"
set h120 = "$&sw120"
set h150 = "$&sw150"

* OFFSET SEARCH
* Bisection on the OUT amplitude, one strobe a run, around the amplitude that the hold difference predicts
alterparam sweep=0
alterparam t_strobe=79.5n
let guess = 0.089 - ($hold_diff_value)/($gain_value)
let low = guess - 0.006
let high = guess + 0.006
set low_value = "$&low"
set high_value = "$&high"
repeat 10
  let mid = ($low_value + $high_value)/2
  set mid_value = "$&mid"
  alterparam a_out = $mid_value
  reset
  tran 10p 120n 0 10p
  meas tran q_read find v(q) at=119n
  if q_read > 0.8
    set high_value = "$mid_value"
  else
    set low_value = "$mid_value"
  end
end
let threshold = ($low_value + $high_value)/2
set threshold_value = "$&threshold"

* RESOLUTION
* 0.5 mV either way at the holds, read 100 ns after STROBE rises, as the SAR does. Both decisions right
* also show that the search found a real switching point.
let above = $threshold_value + 0.0005/$gain_value
let below = $threshold_value - 0.0005/$gain_value
set above_value = "$&above"
set below_value = "$&below"
alterparam a_out = $above_value
reset
tran 10p 180n 0 10p
meas tran q_above find v(q) at=179n
meas tran tail_out_a avg vto#branch from=79n to=179n
meas tran tail_ref_a avg vtr#branch from=79n to=179n
set q_above_value = "$&q_above"
let tails = tail_out_a + tail_ref_a
set tails_value = "$&tails"
alterparam a_out = $below_value
reset
tran 10p 180n 0 10p
meas tran q_below find v(q) at=179n
set q_below_value = "$&q_below"

* FIGURES
let gain_mv_mv = $gain_value
let ripple_mv = 1000*$rip_value
let offset_mv = 1000*($threshold_value - 0.089)
let hold_offset_mv = -1000*($hold_diff_value)/$gain_value
let tails_ua = 1e6*($tails_value)
let resolves = 0
if $q_above_value > 0.8
  if $q_below_value < 0.8
    let resolves = 1
  end
end
let hold_mv_at_0 = 1000*$h0
let hold_mv_at_30 = 1000*$h30
let hold_mv_at_60 = 1000*$h60
let hold_mv_at_89 = 1000*$h89
let hold_mv_at_120 = 1000*$h120
let hold_mv_at_150 = 1000*$h150
print gain_mv_mv
print ripple_mv
print offset_mv
print hold_offset_mv
print tails_ua
print resolves
print hold_mv_at_0
print hold_mv_at_30
print hold_mv_at_60
print hold_mv_at_89
print hold_mv_at_120
print hold_mv_at_150
.endc
