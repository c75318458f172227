import math

from kuro import cal, measure

F1, F2 = 2.43e9, 2.45e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1
VECTORS = ["v(rfout)"]

# TONE LEVELS
# EMF of each tone, and a window of whole periods of all four tones after each level's settling gap.
# The step between the levels falls on a zero of the two-tone envelope.
LEVELS = [(6.325e-3, (150e-9, 250e-9)), (20.0e-3, (375e-9, 475e-9))]
LEVEL_STEP = 250e-9
LEAST_SPAN_DB = 10.0
SPAN_TOLERANCE_DB = 0.01  # the EMFs are given to four digits
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


def available_dbm(emf):
    """Available power of a tone of the given EMF amplitude behind 50 ohm."""
    return 10 * math.log10((emf / 2) ** 2 / 2 / 50 / 1e-3)


def two_tone_deck(code, vdd, levels=LEVELS):
    """The code found, driven by two tones at the first level from the start and at the second
    from LEVEL_STEP."""
    (low, _), (high, (_, stop)) = levels
    source = f"""* TWO TONES
* a final point far out holds the second level, since pwl() keeps its last slope
Brf emf 0 v = pwl(time, 0, {low:g}, {LEVEL_STEP:g}, {low:g}, {LEVEL_STEP + 1e-13:g}, {high:g}, 1, {high:g})
+ * (sin(2 * pi * {F1:g} * time) + sin(2 * pi * {F2:g} * time))"""
    control = f"""save v(rfout)
* 4 ps holds the upper product, which sits 11 to 17 dB under the lower one, to its third-order slope
tran 4p {stop:g} 0 4p
wrdata iip3.txt v(rfout)"""
    return cal.after_done_deck(f"KURO two-tone intercept at code {code}", code, vdd, source, control)


def analyse(path, levels=LEVELS):
    """Both sides at the lowest and highest level and the IM3 slopes, from the two-tone run's record."""
    time, v = measure.read_wrdata(path, VECTORS)
    amplitudes = [{f: measure.tone_amplitude(time, v["v(rfout)"], f, *window) for f in (F1, F2, LOWER, UPPER)}
                  for _, window in levels]
    return figures([available_dbm(emf) for emf, _ in levels], amplitudes)


def side_intercepts(tone_dbm, amplitude):
    """Intercepts of the lower and upper side at one level, from the output amplitudes keyed by frequency."""
    return (measure.iip3_dbm(tone_dbm, amplitude[F1], amplitude[LOWER]),
            measure.iip3_dbm(tone_dbm, amplitude[F2], amplitude[UPPER]))


def im3_slope(low_dbm, high_dbm, low_amplitude, high_amplitude):
    """Rise of an IM3 product in dB for each dB of drive."""
    if high_dbm - low_dbm < LEAST_SPAN_DB - SPAN_TOLERANCE_DB:
        raise measure.MeasureError(f"levels {low_dbm:.2f} and {high_dbm:.2f} dBm are less than "
                                   f"{LEAST_SPAN_DB:g} dB apart")
    if low_amplitude <= 0 or high_amplitude <= 0:
        raise measure.MeasureError("IM3 amplitudes must be positive")
    return 20 * math.log10(high_amplitude / low_amplitude) / (high_dbm - low_dbm)


def figures(tone_dbm, amplitudes):
    """Intercepts of both sides at the lowest and highest level and the slope of each side between them.

    tone_dbm rises, and amplitudes holds a dict of output amplitudes keyed by frequency for each level.
    """
    if len(tone_dbm) < 2 or len(tone_dbm) != len(amplitudes) or list(tone_dbm) != sorted(tone_dbm):
        raise measure.MeasureError(f"tone levels {list(tone_dbm)} must rise, one for each set of amplitudes")
    low, high = 0, len(tone_dbm) - 1
    lower_low, upper_low = side_intercepts(tone_dbm[low], amplitudes[low])
    lower_high, upper_high = side_intercepts(tone_dbm[high], amplitudes[high])
    return {
        "tone_low_dbm": tone_dbm[low],
        "tone_high_dbm": tone_dbm[high],
        "iip3_lower_low_dbm": lower_low,
        "iip3_upper_low_dbm": upper_low,
        "iip3_lower_high_dbm": lower_high,
        "iip3_upper_high_dbm": upper_high,
        "im3_slope_lower": im3_slope(tone_dbm[low], tone_dbm[high], amplitudes[low][LOWER], amplitudes[high][LOWER]),
        "im3_slope_upper": im3_slope(tone_dbm[low], tone_dbm[high], amplitudes[low][UPPER], amplitudes[high][UPPER]),
    }


def intercept(figures):
    """The lower of the two sides at the lower level, refused where that side's IM3 slope is far from
    3 dB/dB. The other side's figures and slope are printed beside it, since a product that partly
    cancels on one side can rise faster than cubic while it stays well under the reported one."""
    side = min(("lower", "upper"), key=lambda name: figures[f"iip3_{name}_low_dbm"])
    slope = figures[f"im3_slope_{side}"]
    if not abs(slope - SLOPE) <= SLOPE_TOLERANCE:
        raise measure.MeasureError(f"{side} IM3 rises {slope:.3f} dB/dB from {figures['tone_low_dbm']:.2f} to "
                                   f"{figures['tone_high_dbm']:.2f} dBm, more than {SLOPE_TOLERANCE:g} from "
                                   f"{SLOPE:g}, so the products are not third-order and give no intercept")
    return figures[f"iip3_{side}_low_dbm"]
