#!/usr/bin/env python3
"""IIP3 from the two-tone bench, with every tone and product on an exact bin of one window."""
import math
import os
import re
import sys
from pathlib import Path

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
AGREEMENT_DB = 1.0
LOG_NAMES = ("iip3_f1_hz", "iip3_f2_hz", "iip3_step_s", "iip3_emf_low_v", "iip3_emf_high_v")
WAVES = {"low": "iip3_low.txt", "high": "iip3_high.txt"}


class PostError(Exception):
    pass


def read_log(path):
    """The bench's own figures of the run, each printed exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        matched = re.match(r"^\s*(iip3_\w+) = (\S+)\s*$", line)
        if not matched or matched.group(1) not in LOG_NAMES:
            continue
        name = matched.group(1)
        if name in found:
            raise PostError(f"{path}: {name} printed twice")
        try:
            found[name] = float(matched.group(2))
        except ValueError:
            raise PostError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in LOG_NAMES if name not in found]
    if missing:
        raise PostError(f"{path}: no {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Time and the named columns of a file that ngspice's wrdata writes with a header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error}") from error
    header = ["time", *names]
    if not lines or lines[0].split() != header:
        raise PostError(f"{path}: header is not {' '.join(header)!r}")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PostError(f"{path}:{number}: {len(fields)} columns, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PostError(f"{path}:{number}: not finite")
        times.append(row[0])
        for name, value in zip(names, row[1:]):
            columns[name].append(value)
    return times, columns


def read_wave(path):
    """Time and v(rfout) columns of one two-tone run."""
    times, columns = read_columns(path, ("v(rfout)",))
    return times, columns["v(rfout)"]


def tones(times, values, f1, f2, step):
    """Amplitudes at f1 - df, f1, f2 and f2 + df over the last whole period of df = f2 - f1."""
    return {frequency: abs(value) for frequency, value in phasors(times, values, f1, f2, step).items()}


def phasors(times, values, f1, f2, step):
    """Complex amplitudes, as cos minus j sin, at the frequencies and over the window of tones()."""
    if not 0 < f1 < f2 or step <= 0:
        raise PostError("tone frequencies or step out of order")
    spacing = f2 - f1
    count = round(1 / spacing / step)
    if abs(count * step * spacing - 1) > 1e-9:
        raise PostError("the window is not a whole number of steps")
    # linearize writes both ends of the window, so the last point starts the next period
    if len(times) < count + 1:
        raise PostError(f"{len(times)} points, fewer than one window of {count + 1}")
    times = times[-count - 1:-1]
    values = values[-count - 1:-1]
    for before, after in zip(times, times[1:]):
        if abs(after - before - step) > 1e-3 * step:
            raise PostError("the points are not on a uniform grid of the stated step")
    found = {}
    for frequency in (f1 - spacing, f1, f2, f2 + spacing):
        real = sum(value * math.cos(2 * math.pi * frequency * time) for time, value in zip(times, values))
        imaginary = sum(value * math.sin(2 * math.pi * frequency * time) for time, value in zip(times, values))
        found[frequency] = complex(2 * real / count, -2 * imaginary / count)
    return found


def intercept(emf, amplitudes, f1, f2):
    """Input IP3 in dBm of available source power, from the mean fundamental and the larger product."""
    spacing = f2 - f1
    fundamental = (amplitudes[f1] + amplitudes[f2]) / 2
    product = max(amplitudes[f1 - spacing], amplitudes[f2 + spacing])
    if not product > 1e-9 * fundamental:
        raise PostError("no third-order product above the numerical floor")
    tone_in_dbm = 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) * 1e3)
    tone_out_dbm = 10 * math.log10(fundamental ** 2 / (2 * LOAD_OHMS) * 1e3)
    return tone_in_dbm + 10 * math.log10(fundamental / product), tone_out_dbm


def figures(folder):
    folder = Path(folder)
    log = read_log(folder / "run.log")
    found = {}
    for level, name in WAVES.items():
        times, values = read_wave(folder / name)
        amplitudes = tones(times, values, log["iip3_f1_hz"], log["iip3_f2_hz"], log["iip3_step_s"])
        iip3, tone_out = intercept(log[f"iip3_emf_{level}_v"], amplitudes, log["iip3_f1_hz"], log["iip3_f2_hz"])
        found[f"iip3_{level}_dbm"] = iip3
        found[f"tone_out_{level}_dbm"] = tone_out
    found["iip3_dbm"] = min(found["iip3_low_dbm"], found["iip3_high_dbm"])
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3_fft: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except PostError as error:
        print(f"iip3_fft: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    # two powers that disagree mean the tones were not in the third-order region
    apart = abs(found["iip3_low_dbm"] - found["iip3_high_dbm"])
    if apart > AGREEMENT_DB:
        print(f"iip3_fft: the two input powers give IIP3 {apart:.2f} dB apart, more than {AGREEMENT_DB} dB",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
