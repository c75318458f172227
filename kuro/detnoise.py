import math
from pathlib import Path

from kuro import measure

BALANCE_MV = 89.1
DB_PER_MV = 20 / math.log(10) / BALANCE_MV  # one dB of amplitude at the balance
BALANCE_TOLERANCE_MV = 0.5
PRINTED = ["gain_mv_mv", "hold_out_error_mv", "hold_ref_error_mv", "integration_ns"]


def printed(log, name, path):
    """The value of a 'print name' line of an ngspice log; a missing or garbled line fails."""
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().lower() == name:
            try:
                value = float(fields[1].split()[0])
            except (ValueError, IndexError) as error:
                raise measure.MeasureError(f"{path}: {line.strip()}") from error
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: {line.strip()}")
            return value
    raise measure.MeasureError(f"no {name} in {path}")


def analyse(folder):
    """Noise at the strobe referred to the RF amplitude, from the det_noise deck's log and spectra."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise measure.MeasureError(str(error)) from error
    values = {name: printed(log, name, folder / "run.log") for name in PRINTED}
    return strobe_noise(values, measure.read_wrdata(folder / "det_noise_hold.txt", ["onoise_spectrum"]),
                        measure.read_wrdata(folder / "det_noise_pair.txt", ["inoise_spectrum"]))


def strobe_noise(values, hold, pair):
    """Figures from the printed values and the two spectra, each a frequency scale and a dict of one density.

    hold is the output noise of HOLD_OUT minus HOLD_REF, whose sample the comparator takes, integrated
    over the whole sweep. pair is the comparator's input-referred density, averaged over its integration.
    """
    for side in ("out", "ref"):
        error = values[f"hold_{side}_error_mv"]
        if abs(error) > BALANCE_TOLERANCE_MV:
            raise measure.MeasureError(f"the {side.upper()} hold is {error:.3f} mV from its balance in the "
                                       f"operating point, more than {BALANCE_TOLERANCE_MV} mV")
    gain = values["gain_mv_mv"]
    if gain <= 0:
        raise measure.MeasureError(f"conversion gain {gain:g} mV/mV is not positive")
    integration = values["integration_ns"] * 1e-9
    hold_mv = measure.band_noise(hold[0], hold[1]["onoise_spectrum"]) * 1e3
    comparator_mv = measure.band_noise(pair[0], pair[1]["inoise_spectrum"], window=integration) * 1e3
    amplitude_mv = math.hypot(hold_mv, comparator_mv) / gain
    return {
        "hold_noise_mv": hold_mv,
        "comparator_noise_mv": comparator_mv,
        "hold_noise_amplitude_mv": hold_mv / gain,
        "comparator_noise_amplitude_mv": comparator_mv / gain,
        "noise_amplitude_mv": amplitude_mv,
        "noise_db": amplitude_mv * DB_PER_MV,
    }
