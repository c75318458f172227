import math

from kuro import measure

F1, F2 = 2.43e9, 2.45e9
TONE_DBM = 10 * math.log10((63.25e-3 / 2) ** 2 / 2 / 50 / 1e-3)  # available power of each tone
TONES_ON = 1.55e-6
WINDOW = (1.6e-6, 1.8e-6)  # whole periods of all four tones


def analyse(path):
    time, v = measure.read_wrdata(path, ["v(rfout)", "v(done)"])
    if v["v(done)"][time.searchsorted(TONES_ON)] < 0.5 * max(v["v(done)"]):
        raise measure.MeasureError("the calibration was not done when the two tones started")
    amplitude = {f: measure.tone_amplitude(time, v["v(rfout)"], f, *WINDOW)
                 for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    return intercept(amplitude)


def intercept(amplitude, tone_dbm=TONE_DBM):
    """The lower of the two intercepts, from the output amplitudes keyed by frequency."""
    lower = measure.iip3_dbm(tone_dbm, amplitude[F1], amplitude[2 * F1 - F2])
    upper = measure.iip3_dbm(tone_dbm, amplitude[F2], amplitude[2 * F2 - F1])
    return {"iip3_dbm": min(lower, upper), "iip3_lower_dbm": lower, "iip3_upper_dbm": upper}
