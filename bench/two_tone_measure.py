"""Two-tone figures"""

import math
import os
import sys
from pathlib import Path

COLUMNS = ("window_start_us", "frequency_mhz", "out_re", "out_im", "vin_re", "vin_im", "iin_re", "iin_im")
LOWER_PRODUCT, LOWER_TONE, UPPER_TONE, UPPER_PRODUCT = 914.8, 915.0, 915.2, 915.4
FREQUENCIES = (LOWER_PRODUCT, LOWER_TONE, UPPER_TONE, UPPER_PRODUCT)
LOAD_OHM = 50.0


class TwoToneError(Exception):
    """A two-tone file that can't be measured."""


def progress(text):
    print(f"two_tone_measure: {text}", flush=True)


def read_windows(path):
    """{window start: {frequency: row}}; raises unless each window has the four frequencies once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TwoToneError(f"can't read {path}: {error.strerror or error}") from None
    windows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != len(COLUMNS):
            raise TwoToneError(f"{path}:{number}: expected {len(COLUMNS)} numbers ({' '.join(COLUMNS)}), "
                               f"found {len(fields)}: {stripped!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TwoToneError(f"{path}:{number}: not a number in {stripped!r}") from None
        if not all(map(math.isfinite, values)):
            raise TwoToneError(f"{path}:{number}: not a finite number in {stripped!r}")
        row = dict(zip(COLUMNS, values))
        frequency = min(FREQUENCIES, key=lambda known: abs(known - row["frequency_mhz"]))
        if abs(frequency - row["frequency_mhz"]) > 1e-6:
            raise TwoToneError(f"{path}:{number}: {row['frequency_mhz']} MHz is neither a tone nor a product")
        window = windows.setdefault(row["window_start_us"], {})
        if frequency in window:
            raise TwoToneError(f"{path}:{number}: {frequency} MHz appears twice in the window at {row['window_start_us']} us")
        window[frequency] = row
    if not windows:
        raise TwoToneError(f"{path} holds no window")
    for start, window in windows.items():
        if missing := [frequency for frequency in FREQUENCIES if frequency not in window]:
            raise TwoToneError(f"{path}: the window at {start} us lacks {', '.join(f'{value} MHz' for value in missing)}")
    return windows


def dbm(watts):
    return 10 * math.log10(watts) + 30


def figures_of(window):
    """Output power of both tones, input power of both tones, and the worse product against its own tone."""
    def output_w(frequency):
        row = window[frequency]
        return (row["out_re"] ** 2 + row["out_im"] ** 2) / (2 * LOAD_OHM)

    def input_w(frequency):
        row = window[frequency]
        return 0.5 * (row["vin_re"] * row["iin_re"] + row["vin_im"] * row["iin_im"])

    tones = output_w(LOWER_TONE), output_w(UPPER_TONE)
    inputs = input_w(LOWER_TONE), input_w(UPPER_TONE)
    if min(tones) <= 0 or min(inputs) <= 0:
        raise TwoToneError(f"a tone has no power: output {tones} W, input {inputs} W")
    products = output_w(LOWER_PRODUCT), output_w(UPPER_PRODUCT)
    if min(products) <= 0:
        raise TwoToneError(f"a third-order product is exactly zero ({products} W), so the window was not measured")
    lower = 10 * math.log10(products[0] / tones[0])
    upper = 10 * math.log10(products[1] / tones[1])
    return {"pout_dbm": dbm(sum(tones)), "pin_dbm": dbm(sum(inputs)), "imd3_lower_dbc": lower,
            "imd3_upper_dbc": upper, "imd3_dbc": max(lower, upper)}


def main(arguments):
    try:
        if len(arguments) > 1:
            raise TwoToneError(f"expected at most one argument (the two-tone file), got {len(arguments)}")
        if arguments:
            path = Path(arguments[0])
        elif folder := os.environ.get("SIGNOFF_DIR"):
            path = Path(folder) / "two_tone.txt"
        else:
            raise TwoToneError("no two-tone file given and SIGNOFF_DIR is not set")
        progress(f"reading {path}")
        windows = read_windows(path)
        if len(windows) != 2:
            raise TwoToneError(f"{path} holds {len(windows)} windows, not the measured one and the one before it")
        early, measured = sorted(windows)
        results = {"": figures_of(windows[measured]), "_early": figures_of(windows[early])}
    except TwoToneError as error:
        print(f"two_tone_measure: {error}", file=sys.stderr)
        return 1
    progress(f"window from {measured:g} us, and the same read from {early:g} us")
    for suffix, figures in results.items():
        for name, value in figures.items():
            print(f"{name.replace('_dbm', suffix + '_dbm').replace('_dbc', suffix + '_dbc')} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
