import math
from pathlib import Path

import numpy as np

from kuro import measure, spice

FREQUENCY = 2.44e9
EN_TIME = 20e-9
CODE_BITS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]
VECTORS = (["v(emf)", "v(rfout)", "i(vsupply)", "v(done)"] + CODE_BITS
           + ["v(xdut.strobe)", "v(xdut.xanalog.vcas)", "v(xdut.xanalog.vb)",
              "v(xdut.xanalog.hold_out)", "v(xdut.xanalog.hold_ref)"])
WINDOW_VECTORS = ["v(emf)", "v(rfout)", "v(xdut.vb)"]
SKIP_VECTORS = ["v(emf)", "v(rfout)", "v(done)"] + CODE_BITS + ["v(xdut.strobe)"]
SKIP_EN_TIME = 22e-9
SMALL_PERIODS = 200    # at -45 dBm, ending with the window run
CAL_PERIODS = 100      # at -25 dBm, ending with the search run
SETTLE_DB = 0.5
DONE_HIGH = 0.7
TRIM_BITS = 3
MIDDLE_TRIM = 4        # TRIM = 100, at which every deck of the project holds the trim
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


def analyse_skip(path, vdd, code):
    """Figures of a warm wake-up in skip mode (benches/skip.sp): DONE and the gain within SETTLE_DB of its
    value over the last CAL_PERIODS, the later of the two being the wake-up. The record is refused
    if the code at the end is not the one loaded or if a STROBE came."""
    time, v = measure.read_wrdata(path, SKIP_VECTORS)
    stop = time[-1]

    # DONE, CODE AND NO SEARCH
    done = measure.crossing_time(time, v["v(done)"], vdd / 2, after=SKIP_EN_TIME)
    done_through(time, v["v(done)"], vdd, done + 1e-9, stop)
    found = measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)
    if found != code:
        raise measure.MeasureError(f"{path}: code {found} at the end against {code} loaded")
    if max(v["v(xdut.strobe)"]) > vdd / 2:
        raise measure.MeasureError(f"{path}: STROBE rose in skip mode")

    # GAIN
    final = measure.transducer_gain_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, stop, CAL_PERIODS)
    if done > stop - CAL_PERIODS / FREQUENCY:
        raise measure.MeasureError(f"DONE at {done * 1e6:.3f} us is inside the window of the final gain")
    ends, gains = measure.gain_envelope_db(time, v["v(emf)"], v["v(rfout)"], FREQUENCY, SKIP_EN_TIME, stop)
    settle = measure.settle_time(ends, gains, final, SETTLE_DB, SKIP_EN_TIME)
    return {
        "code": code,
        "final_gain_db": final,
        "done_us": (done - SKIP_EN_TIME) * 1e6,
        "settle_us": settle * 1e6,
        "wake_us": max(done - SKIP_EN_TIME, settle) * 1e6,
    }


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
{trim_sources(MIDDLE_TRIM, vdd)}Vstrobe STROBE 0 0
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


def done_through(time, done, vdd, start, stop):
    """Refuse a record where DONE is under 0.7 of the supply anywhere from start to stop."""
    if not math.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError(f"supply {vdd!r} is not a positive number")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"DONE is not in the record from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    levels = np.concatenate(([np.interp(start, time, done)], done[inside], [np.interp(stop, time, done)]))
    lowest = float(np.min(levels))
    if lowest < DONE_HIGH * vdd:
        raise measure.MeasureError(f"DONE falls to {lowest:.4g} V, under {DONE_HIGH:g} of the {vdd:g} V supply, "
                                   f"between {start * 1e6:.4g} and {stop * 1e6:.4g} us")


def code_at_end(path, vdd):
    """The code of a search record, read at its last point, where DONE has been high through the last
    CAL_PERIODS."""
    time, v = measure.read_wrdata(path, VECTORS)
    done_through(time, v["v(done)"], vdd, time[-1] - CAL_PERIODS / FREQUENCY, time[-1])
    return measure.logic_word([v[bit][-1] for bit in CODE_BITS], vdd)


def search(env, folder, deck=spice.ROOT / "benches" / "cal.sp"):
    """Run a search deck in folder, by default the cal bench's; the record and the code found."""
    spice.run(folder, spice.with_models(Path(deck).read_text(), env))
    record = Path(folder) / "cal.txt"
    return record, code_at_end(record, env["vdd"])


def trim_sources(trim, high="{vdd}"):
    """The TRIM sources of a deck at a trim code, with the high pins at high."""
    return "".join(f"Vtrim{bit} TRIM{bit} 0 {high if trim >> bit & 1 else 0}\n" for bit in range(TRIM_BITS))


def with_trim(deck, trim):
    """A deck of the project, which holds TRIM at the middle code, with TRIM at trim instead."""
    middle = trim_sources(MIDDLE_TRIM)
    if deck.count(middle) != 1:
        raise measure.MeasureError("the deck has no single set of TRIM sources at the middle code")
    return deck.replace(middle, trim_sources(trim))


def kept_trim(codes):
    """The radio's choice from the code that each trim's search kept: the midpoint of the first and
    last trims that reach the lowest code, rounded towards the middle trim, and the middle trim when
    every trim ties."""
    lowest = min(codes.values())
    tied = sorted(trim for trim, code in codes.items() if code == lowest)
    if len(tied) == len(codes):
        return MIDDLE_TRIM
    first, last = tied[0], tied[-1]
    if (first + last) % 2 == 0:
        return (first + last) // 2
    return (first + last) // 2 + (1 if (first + last) / 2 < MIDDLE_TRIM else 0)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
