KURO gain at the loopback tone and at -45 dBm over the 32 codes, HALF low and detectors on

.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS OF THE SEARCH
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 0
Vdeten DET_EN 0 {vdd}
* INTERSTAGE TRIM AT ITS MIDDLE CODE
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}
Vstrobe STROBE 0 0
Vcode0 CODE0 0 0
Vcode1 CODE1 0 0
Vcode2 CODE2 0 0
Vcode3 CODE3 0 0
Vcode4 CODE4 0 0

* CALIBRATION REFERENCE
Vref refemf 0 sin(0 178.2m 2.44e9)
Rref refemf CALREF 50
Rterm CALREF 0 50

* RF SOURCE AND LOAD
* -25 dBm available (35.57 mV EMF), stepped to -45 dBm for the small-signal gain
Vrf emf 0 sin(0 35.57m 2.44e9)
Rsrc emf RFIN 50
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1
.control
op
set supply_value = "$&v(vdd)"
save v(emf) v(rfout)
set code_value = 0
repeat 32
  let rest = $code_value
  let bit = 0
  while bit < 5
    let level = $supply_value * (rest - 2 * floor(rest / 2))
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

* the holds and the rectifiers' load settle within 100 ns; 100 periods are taken after that
  alter @vrf[sin] = [ 0 35.57m 2.44e9 ]
  tran 20p 150n 0 20p
  meas tran out_rms rms v(rfout) from=109.016n to=150n
  meas tran emf_rms rms v(emf) from=109.016n to=150n
  let tone = 20 * log10(2 * out_rms / emf_rms)
  echo "tone_code$code_value = $&tone"
  destroy all

  alter @vrf[sin] = [ 0 3.557m 2.44e9 ]
  tran 20p 150n 0 20p
  meas tran out_rms rms v(rfout) from=109.016n to=150n
  meas tran emf_rms rms v(emf) from=109.016n to=150n
  let small = 20 * log10(2 * out_rms / emf_rms)
  echo "small_code$code_value = $&small"
  destroy all

  let next = $code_value + 1
  set code_value = "$&next"
end
.endc
.end
