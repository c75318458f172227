import numpy as np

from kuro import measure

FREQUENCY = 2.44e9
EN_TIME = 100e-9
CODE_BITS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]
VECTORS = (["v(emf)", "v(rfout)", "i(vsupply)", "v(done)"] + CODE_BITS
           + ["v(xdut.strobe)", "v(xdut.xanalog.vcas)", "v(xdut.xanalog.vb)",
              "v(xdut.xanalog.hold_out)", "v(xdut.xanalog.hold_ref)"])
WINDOW_VECTORS = ["v(emf)", "v(rfout)", "v(xdut.vb)"]
SMALL_PERIODS = 200    # at -45 dBm, ending with the window run
CAL_PERIODS = 100      # at -25 dBm, ending with the search run
SETTLE_DB = 0.5
SAME_SAMPLE_V = 0.1e-3  # VB of the two runs, far under the spread of one mismatch draw to the next


def analyse(path, vdd, gain_db):
    """Figures of the search run, a record that ends CAL_PERIODS or more after DONE under the
    -25 dBm tone. gain_db is the small-signal gain at the code found, from the window run."""
    time, v = measure.read_wrdata(path, VECTORS)
    stop = time[-1]
    figures = {"gain_db": gain_db}

    # GAIN AT THE TONE
    tone = measure.transducer_gain_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, stop, CAL_PERIODS)
    figures["gain_cal_tone_db"] = tone
    figures["compression_db"] = gain_db - tone

    # CODE AND DONE
    figures["code"] = measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)
    done = measure.crossing_time(time, v["v(done)"], vdd / 2, after=EN_TIME)
    figures["done_us"] = (done - EN_TIME) * 1e6
    window = stop - CAL_PERIODS / FREQUENCY
    if done > window:
        raise measure.MeasureError(f"DONE at {done * 1e6:.3f} us is inside the window of the cal tone gain")

    # SETTLING
    ends, gains = measure.gain_envelope_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, EN_TIME, stop)
    figures["settle_us"] = measure.settle_time(ends, gains, gain_db, SETTLE_DB, EN_TIME) * 1e6

    # POWER
    # whole circuit after DONE, under the tone that the search balanced
    figures["power_mw"] = -measure.mean_over(time, v["i(vsupply)"], window, stop) * vdd * 1e3

    # BIAS AT THE FIRST STROBE
    strobe = measure.crossing_time(time, v["v(xdut.strobe)"], vdd / 2, after=EN_TIME)
    figures["first_strobe_us"] = (strobe - EN_TIME) * 1e6
    # VCAS moves a few mV with the RF level, so its settled value is taken under the same tone, before DONE
    vcas_final = measure.mean_over(time, v["v(xdut.xanalog.vcas)"], done - 50e-9, done)
    # both nodes carry RF ripple, so each value is a mean over the five RF periods before the instant
    ripple = 5 / FREQUENCY
    vcas = measure.mean_over(time, v["v(xdut.xanalog.vcas)"], strobe - ripple, strobe)
    figures["vcas_strobe_pct"] = abs(vcas - vcas_final) / vcas_final * 100
    # the code holds until STROBE falls, so VB just before then is its settled value
    vb = measure.mean_over(time, v["v(xdut.xanalog.vb)"], strobe - ripple, strobe)
    vb_settled = measure.mean_over(time, v["v(xdut.xanalog.vb)"], strobe + 95e-9 - ripple, strobe + 95e-9)
    figures["vb_strobe_pct"] = abs(vb - vb_settled) / vb_settled * 100

    # HOLDS AT EVERY STROBE
    difference = v["v(xdut.xanalog.hold_out)"] - v["v(xdut.xanalog.hold_ref)"]
    worst = 0.0
    edge = EN_TIME
    for _ in range(5):
        edge = measure.crossing_time(time, v["v(xdut.strobe)"], vdd / 2, after=edge + 1e-9)
        worst = max(worst, abs(np.interp(edge - 0.2e-9, time, difference) - np.interp(edge + 95e-9, time, difference)))
    figures["hold_settle_mv"] = worst * 1e3
    return figures


def final_bias(path):
    """Mean VB over the last CAL_PERIODS of the search run, after DONE."""
    time, v = measure.read_wrdata(path, VECTORS)
    return measure.mean_over(time, v["v(xdut.xanalog.vb)"], time[-1] - CAL_PERIODS / FREQUENCY, time[-1])


def after_done_deck(title, code, vdd, source, control):
    """kuro_analog held at a code with the half-LSB leg on and the reference still on, as after DONE,
    driven from the generator lines in source and run by the control lines. The run starts from the
    operating point, so its bias is settled at once."""
    bits = "\n".join(f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    return f"""{title}
.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 {vdd}
Vdeten DET_EN 0 {vdd}
* INTERSTAGE TRIM AT ITS MIDDLE CODE
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 {vdd}
Vstrobe STROBE 0 0
{bits}

{source}
Rsrc emf RFIN 50

* CALIBRATION REFERENCE, STILL ON AS AFTER DONE
Vref refemf 0 sin(0 178.2m {FREQUENCY:g})
Rref refemf CALREF 50
Rterm CALREF 0 50

* LOAD
Rload RFOUT 0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def window_deck(code, vdd):
    """The code found with the -45 dBm tone from the start."""
    vectors = " ".join(WINDOW_VECTORS)
    return after_done_deck(f"KURO calibrated gain at code {code}, fine step", code, vdd,
                           f"* RF SOURCE, -45 DBM AVAILABLE\nVrf emf 0 sin(0 3.557m {FREQUENCY:g})",
                           f"save {vectors}\n* 40 ns for the matches to settle, then 200 periods\n"
                           f"tran 4p 122n 0 4p\nwrdata window.txt {vectors}")


def window_gain(path, search_bias):
    """Transducer gain over the last SMALL_PERIODS of the window run. The window run must hold the
    same mismatch sample as the search, which its VB shows."""
    time, v = measure.read_wrdata(path, WINDOW_VECTORS)
    stop = time[-1]
    bias = measure.mean_over(time, v["v(xdut.vb)"], stop - SMALL_PERIODS / FREQUENCY, stop)
    if abs(bias - search_bias) > SAME_SAMPLE_V:
        raise measure.MeasureError(f"{path}: VB of {bias * 1e3:.4f} mV against {search_bias * 1e3:.4f} mV in the "
                                   "search, so the window run is not the same circuit or mismatch sample")
    return measure.transducer_gain_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, stop, SMALL_PERIODS)


def code_at_end(path, vdd):
    """The code that the search found, from a run that stops soon after DONE."""
    _, v = measure.read_wrdata(path, VECTORS)
    if v["v(done)"][-1] < 0.7 * vdd:
        raise measure.MeasureError(f"{path}: DONE is not high at the end of the run")
    return measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
