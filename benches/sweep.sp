KURO S21 at 2.44 GHz over the 32 codes of the search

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
Rref CALREF 0 25

* PORTS
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1
.control
op
set supply_value = "$&v(vdd)"
set largest_value = "-1e3"
set nominal_value = -1
set nominal_gain = 0
set step_value = 0
set least_value = "1e3"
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
  op
  let current = -i(vsupply) * 1e3
  echo "supply_code$code_value = $&current"
  sp lin 1 2.44e9 2.44e9
  let gain = db(s_2_1)
  echo "gain_code$code_value = $&gain"

* STEPS
  if $code_value > 0
    let step = gain - $previous_value
    if step > $largest_value
      set largest_value = "$&step"
    end
    if step < $least_value
      set least_value = "$&step"
    end
    if $previous_value <= 14
      set step_value = "$&step"
    end
  else
    set first_value = "$&gain"
  end

* NOMINAL CODE
* the search ends on the largest code whose gain is at most 14 dB
  if gain <= 14
    set nominal_value = "$code_value"
    set nominal_gain = "$&gain"
  end
  set previous_value = "$&gain"
  let next = $code_value + 1
  set code_value = "$&next"
end

* SPAN
let span_db = $previous_value - $first_value
let below_db = $nominal_gain - $first_value
let above_db = $previous_value - $nominal_gain
echo "gain_code0_db = $first_value"
echo "gain_code31_db = $previous_value"
echo "span_db = $&span_db"
echo "nominal_code = $nominal_value"
echo "below_nominal_db = $&below_db"
echo "above_nominal_db = $&above_db"
echo "nominal_step_db = $step_value"
echo "largest_step_db = $largest_value"
echo "least_step_db = $least_value"
.endc
.end
