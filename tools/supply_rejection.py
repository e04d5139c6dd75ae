#!/usr/bin/env python3
"""Supply rejection of the receiver from the runs of benches/supply_ripple.sp."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = "build/supply_rejection"
TABLE = "doc/supply_rejection.csv"
COMMAND = "make supply-rejection"

# The IF error level is the IF of a -110 dBm input at tt (40.4 dB conversion gain
# from 1 uV available), 10 dB under the receiver's own noise in a 10 MHz band.
ERROR_V = 1e-4
CURRENT_FRACTION = 0.01

BANDS = (("10k_100k", 1e4, 1e5), ("100k_1m", 1e5, 1e6), ("1m_10m", 1e6, 1e7), ("10m_20m", 1e7, 2e7))
EDGE = 1e-6
FIT_PERIODS = 2

VOLTAGES = ("if_diff", "if_cm", "hold")
BIAS = {
    "ib_lna": "v(xdut.xlna.ed)",
    "ib_lo": "v(xdut.xlo.eref)",
    "ib_mix": "v(xdut.xcore.xmix_eref)",
    "ib_tia": "v(xdut.xtia.xamp.eib)",
    "ptat_core": "v(xdut.xbias.eb)",
}
SUPPLY = {
    "icc_bias": "i(vbias_pin)",
    "icc_lna": "i(vlna_pin)",
    "icc_lo": "i(vlo_pin)",
    "icc_mix": "i(vmix_pin)",
    "icc_tia": "i(vtia_pin)",
}
RELATIVE = {**BIAS, **SUPPLY}
QUANTITIES = VOLTAGES + tuple(RELATIVE)
COLUMNS = ("v(vcc)", "v(if_p)", "v(if_n)", "v(xdut.hold)") + tuple(RELATIVE.values())
GROUPS = {"if_diff": ("if_diff",), "if_cm": ("if_cm",), "hold": ("hold",), "bias": tuple(BIAS), "supply": tuple(SUPPLY)}


class RippleError(Exception):
    pass


# the deck's files

def read_table(path):
    """Time and named columns of an ngspice wrdata file with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RippleError(f"{path}: no data under the header")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise RippleError(f"{path}: a name appears twice in the header")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise RippleError(f"{path}: not a number: {error}")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RippleError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise RippleError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RippleError(f"{path}: time does not increase")
    columns = {name: data[:, index] for index, name in enumerate(header) if index}
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise RippleError(f"{path}: no {', '.join(missing)}")
    return data[:, 0], columns


def read_tones(path):
    """Record number and ripple frequency of each LO-off record, in rising frequency."""
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"{path}: no such file")
    tones = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            record, tone = int(fields[0]), float(fields[1])
        except ValueError:
            raise RippleError(f"{path}:{number}: expected a record number and a frequency: {line.strip()!r}")
        tones.append((record, tone))
    if len(tones) < 2:
        raise RippleError(f"{path}: fewer than two tones")
    if tones[0][1] <= 0 or any(later[1] <= earlier[1] for earlier, later in zip(tones, tones[1:])):
        raise RippleError(f"{path}: tones do not rise from above 0 Hz")
    return tones


# one record

def signals(columns):
    """Each quantity's own signal: its voltage, or the drop or current it is read from."""
    found = {
        "if_diff": columns["v(if_p)"] - columns["v(if_n)"],
        "if_cm": (columns["v(if_p)"] + columns["v(if_n)"]) / 2,
        "hold": columns["v(xdut.hold)"],
    }
    for name, column in RELATIVE.items():
        found[name] = columns[column]
    return found


def tone_fit(time, value, tone, periods=FIT_PERIODS):
    """Phasor of the tone and the mean over the last whole periods of a record.

    Least squares of a quadratic drift and the tone, each sample weighted by its share
    of the window, so that the slow settling after the start and the simulator's uneven
    steps do not bias it. The phasor X stands for X exp(j w t).
    """
    stop = time[-1]
    start = stop - periods / tone
    if start < time[0]:
        raise RippleError(f"record of {stop - time[0]:.3g} s is shorter than {periods} periods of {tone:g} Hz")
    inside = time >= start
    t = time[inside] - start
    if len(t) < 20 * periods:
        raise RippleError(f"{len(t)} samples are too few for {periods} periods of {tone:g} Hz")
    weight = np.sqrt(np.gradient(t))
    drift = t / (stop - start) - 0.5
    angle = 2 * np.pi * tone * t
    matrix = np.column_stack([np.ones_like(t), drift, drift ** 2, np.cos(angle), -np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(matrix * weight[:, None], value[inside] * weight, rcond=None)
    if rank < matrix.shape[1]:
        raise RippleError(f"the fit at {tone:g} Hz is singular")
    phase = np.exp(-2j * np.pi * tone * start)
    return complex(solution[3], solution[4]) * phase, solution[0] + solution[2] / 12


def tone_transfers(time, columns, tone):
    """Transfer from the vcc pins to each quantity at the tone: V/V, or for a current
    its fraction per volt."""
    ripple, _ = tone_fit(time, columns["v(vcc)"], tone)
    if ripple == 0:
        raise RippleError(f"no ripple at the vcc pins at {tone:g} Hz")
    result = {}
    for name, value in signals(columns).items():
        phasor, mean = tone_fit(time, value, tone)
        result[name] = phasor / ripple
        if name in RELATIVE:
            if mean <= 0:
                raise RippleError(f"{name} averages {mean:g} at {tone:g} Hz")
            result[name] /= mean
    return result


# one run

def analyse(folder):
    """Tone frequencies and each quantity's transfer at them with the LO off, and, when
    the run has the LO-on record, both LO states in dB at the highest tone."""
    folder = Path(folder)
    tones = read_tones(folder / "tones.txt")
    frequency = np.array([tone for _, tone in tones])
    found = [tone_transfers(*read_table(folder / f"tran{record}.txt"), tone) for record, tone in tones]
    result = {name: np.array([item[name] for item in found]) for name in QUANTITIES}
    check = None
    if (folder / "tran_lo.txt").exists():
        lo_on = tone_transfers(*read_table(folder / "tran_lo.txt"), frequency[-1])
        check = (frequency[-1], {name: (db(result[name][-1]), db(lo_on[name])) for name in QUANTITIES})
    return frequency, result, check


def db(value):
    magnitude = np.abs(value)
    return 20 * np.log10(np.where(magnitude > 0, magnitude, 1e-300))


def band_points(frequency, low, high):
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    if not np.any(inside):
        raise RippleError(f"no tone from {low:g} to {high:g} Hz")
    return inside


def band_worst(frequency, values, low, high):
    """Largest magnitude over the band, both edges included."""
    return float(np.max(np.abs(values[band_points(frequency, low, high)])))


def group_worst(result, names):
    return np.max(np.array([np.abs(result[name]) for name in names]), axis=0)


def ripple_limit(result):
    """Largest ripple at each tone, in volts peak, that holds the IF differential error
    to ERROR_V and every bias and supply current to CURRENT_FRACTION."""
    currents = group_worst(result, RELATIVE)
    differential = np.abs(result["if_diff"])
    with np.errstate(divide="ignore"):
        return np.minimum(ERROR_V / differential, CURRENT_FRACTION / currents)


def band_figures(frequency, result):
    figures = {}
    limit = ripple_limit(result)
    for band, low, high in BANDS:
        for group, names in GROUPS.items():
            worst = band_worst(frequency, group_worst(result, names), low, high)
            figures[f"{group}_db_{band}"] = 20 * math.log10(worst)
        figures[f"limit_mv_{band}"] = 1e3 * float(np.min(limit[band_points(frequency, low, high)]))
    return figures


def check_figures(check):
    tone, rows = check
    figures = {}
    for group, names in GROUPS.items():
        for column, state in enumerate(("lo_off", "lo_on")):
            figures[f"check_{group}_{state}_db"] = max(float(rows[name][column]) for name in names)
    return figures


def print_run(folder, out=None):
    out = out or sys.stdout
    frequency, result, check = analyse(folder)
    figures = band_figures(frequency, result)
    if check:
        figures.update(check_figures(check))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", file=out)


# every run of the make target

def run_name(folder):
    """Corner and sample ('nominal' or the seed) from a signoff run folder's name."""
    found = re.fullmatch(r"(?P<corner>[a-z][a-z0-9_]*?)(?:_lo_check_[0-9.]+)?(?:_sample_(?P<sample>\d+))?",
                         Path(folder).name)
    if not found:
        raise RippleError(f"{folder}: not a run folder")
    return found["corner"], found["sample"] or "nominal"


def run_folders(root):
    folders = sorted(path for path in Path(root).glob("*/spec/supply_ripple/*") if path.is_dir())
    if not folders:
        raise RippleError(f"{root}: no runs of supply_ripple")
    return folders


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "benches", "cells", "tools"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def collect(root, table, out=None):
    """Writes every run's transfers to the table, prints them by band, and returns the
    smallest ripple limit of each band over the runs."""
    out = out or sys.stdout
    runs = []
    for folder in run_folders(root):
        corner, sample = run_name(folder)
        if any(run[:2] == (corner, sample) for run in runs):
            raise RippleError(f"{folder}: a second run at {corner}, {sample}")
        runs.append((corner, sample) + analyse(folder))
    runs.sort(key=lambda run: (run[0] != "tt", run[0], run[1] != "nominal", run[1]))

    with open(table, "w", newline="") as handle:
        handle.write(f"# commit {commit()}, {COMMAND}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "frequency_hz"] + [f"{name}_db" for name in QUANTITIES] + ["limit_mv"])
        for corner, sample, frequency, result, _ in runs:
            limit = ripple_limit(result)
            for index, hertz in enumerate(frequency):
                writer.writerow([corner, sample, f"{hertz:.6g}"]
                                + [f"{float(db(result[name][index])):.3f}" for name in QUANTITIES]
                                + [f"{1e3 * limit[index]:.4g}"])

    limits = {band: math.inf for band, _, _ in BANDS}
    for corner, sample, frequency, result, check in runs:
        figures = band_figures(frequency, result)
        print(f"{corner}, {sample}: worst dB in each band, and the limit", file=out)
        for band, _, _ in BANDS:
            limits[band] = min(limits[band], figures[f"limit_mv_{band}"])
            print(f"  {band:9s} " + "  ".join(f"{group} {figures[f'{group}_db_{band}']:7.1f}" for group in GROUPS)
                  + f"  limit {figures[f'limit_mv_{band}']:.3g} mV", file=out)
        if check:
            tone, rows = check
            print(f"  at {tone / 1e6:g} MHz, dB with the LO off and on:", file=out)
            for name, values in rows.items():
                print(f"    {name:10s} {float(values[0]):8.2f} {float(values[1]):8.2f}", file=out)
    print("smallest limit over the runs: " + ", ".join(f"{band} {value:.3g} mV" for band, value in limits.items()),
          file=out)
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help=f"every run under FOLDER (make uses {RUNS})")
    parser.add_argument("--table", default=str(ROOT / TABLE))
    arguments = parser.parse_args(argv)
    try:
        if arguments.collect:
            collect(arguments.collect, arguments.table)
        else:
            print_run(os.environ.get("SIGNOFF_DIR", "."))
    except RippleError as error:
        print(f"supply_rejection: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
