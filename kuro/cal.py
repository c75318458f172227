import numpy as np

from kuro import measure

FREQUENCY = 2.44e9
EN_TIME = 100e-9
TONE_STEP = 1.65e-6
CODE_BITS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]
VECTORS = (["v(emf)", "v(rfout)", "i(vsupply)", "v(done)"] + CODE_BITS
           + ["v(xdut.strobe)", "v(xdut.xanalog.vcas)", "v(xdut.xanalog.vb)",
              "v(xdut.xanalog.hold_out)", "v(xdut.xanalog.hold_ref)"])
SMALL_PERIODS = 200    # at -45 dBm, ending with the run
CAL_PERIODS = 100      # at -25 dBm, ending at the tone step
SETTLE_DB = 0.5


def analyse(path, vdd):
    time, v = measure.read_wrdata(path, VECTORS)
    stop = time[-1]
    figures = {}

    # GAIN
    figures["gain_db"] = measure.transducer_gain_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, stop, SMALL_PERIODS)
    tone = measure.transducer_gain_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, TONE_STEP, CAL_PERIODS)
    figures["gain_cal_tone_db"] = tone
    figures["compression_db"] = figures["gain_db"] - tone

    # CODE AND DONE
    figures["code"] = measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)
    done = measure.crossing_time(time, v["v(done)"], vdd / 2, after=EN_TIME)
    figures["done_us"] = (done - EN_TIME) * 1e6
    if done > TONE_STEP - CAL_PERIODS / FREQUENCY:
        raise measure.MeasureError(f"DONE at {done * 1e6:.3f} us is inside the window of the cal tone gain")

    # SETTLING
    # the step to -45 dBm is left out of the envelope, since its own transient is the bench's
    ends, gains = measure.gain_envelope_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, EN_TIME, TONE_STEP)
    figures["settle_us"] = measure.settle_time(ends, gains, figures["gain_db"], SETTLE_DB, EN_TIME) * 1e6

    # POWER
    start = stop - SMALL_PERIODS / FREQUENCY
    figures["power_mw"] = -measure.mean_over(time, v["i(vsupply)"], start, stop) * vdd * 1e3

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


def code_at_end(path, vdd):
    """The code that the search found, from a run that stops soon after DONE."""
    _, v = measure.read_wrdata(path, VECTORS)
    if v["v(done)"][-1] < 0.7 * vdd:
        raise measure.MeasureError(f"{path}: DONE is not high at the end of the run")
    return measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
