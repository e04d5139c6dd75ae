#!/usr/bin/env python3
"""Two-tone IIP3 of the whole I channel at tt, written to doc/two_tone_tt.txt."""
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import ifdft  # noqa: E402
from model.bench import BenchError, compose  # noqa: E402

DECK = ROOT / "benches" / "two_tone.sp"
RECORD = "two_tone_if.txt"
MODEL_TT = ROOT / "build" / "model_tt"

LO_HARMONIC = 17.2e9
TONES = (17.23e9, 17.25e9)
SINGLE = 17.21e9
SINGLE_DBM = -50.0
LEVELS_DBM = (-55.0, -50.0)
START, STOP = 15e-9, 115e-9
Z0 = 50.0
JOBS = 2

ERROR = re.compile(r"error(?!\w)|timestep too small", re.IGNORECASE)
FAILED = re.compile(r"fail", re.IGNORECASE)
STEPPING = re.compile(r"stepping failed", re.IGNORECASE)


class TwoToneError(Exception):
    pass


# levels and frequencies

def emf(dbm):
    """Peak EMF of a 50 ohm source with dbm available."""
    return 2 * math.sqrt(2 * Z0 * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def intermediate(rf):
    return round(abs(rf - LO_HARMONIC))


def products(low, high):
    """IFs of the lower and upper third-order products of two RF tones."""
    return intermediate(2 * low - high), intermediate(2 * high - low)


LOWER_PRODUCT, UPPER_PRODUCT = products(*TONES)
FUNDAMENTALS = tuple(intermediate(tone) for tone in TONES)
SECOND_ORDER = round(TONES[1] - TONES[0])
SINGLE_IF = intermediate(SINGLE)
BINS = tuple(sorted({LOWER_PRODUCT, SECOND_ORDER, *FUNDAMENTALS, UPPER_PRODUCT, SINGLE_IF}))


@dataclass
class Run:
    name: str
    tones: tuple
    level_dbm: float
    cpu_seconds: float = None
    wall_seconds: float = None
    bins: dict = None
    failure: str = None

    def parameters(self):
        amplitude = emf(self.level_dbm)
        if len(self.tones) == 1:
            return {"frf1": self.tones[0], "arf1": amplitude, "arf2": 0.0}
        return {"frf1": self.tones[0], "frf2": self.tones[1], "arf1": amplitude, "arf2": amplitude}


def plan():
    runs = [Run(f"single_m{-SINGLE_DBM:.0f}", (SINGLE,), SINGLE_DBM)]
    runs += [Run(f"two_tone_m{-level:.0f}", TONES, level) for level in LEVELS_DBM]
    return runs


# simulation

def configure(text, values):
    """The deck with each named parameter of its .param lines set, each found exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+")
        hits = [number for number, line in enumerate(lines)
                if line.lower().startswith(".param") for _ in pattern.finditer(line)]
        if len(hits) != 1:
            raise TwoToneError(f"parameter {name} appears {len(hits)} times in the deck's .param lines")
        lines[hits[0]] = pattern.sub(f"{name}={value:.9g}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def check_log(log, returncode):
    """The first failure in an ngspice log, or None. Operating-point fallbacks warn 'stepping failed' in good runs."""
    for line in log.splitlines():
        if ERROR.search(line) or FAILED.search(STEPPING.sub("", line)):
            return line.strip()
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    return None


def progress(text):
    # Each line goes out in one write, because print() from the two workers ran lines together.
    sys.stdout.write(f"two_tone: {text}\n")
    sys.stdout.flush()


def simulate(run, folder, header, netlist, userinit):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (RECORD, f"{run.name}.log"):
        (folder / stale).unlink(missing_ok=True)

    deck = folder / f"{run.name}.sp"
    try:
        deck.write_text(configure(compose(str(DECK), str(header), str(netlist)), run.parameters()))
    except (BenchError, TwoToneError, OSError) as error:
        run.failure = f"deck not written: {error}"
        return run

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit))
    log_path = folder / f"{run.name}.log"
    progress(f"{run.name} started")
    began = clock.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            run.failure = f"ngspice not started: {error}"
            return run
        # wait4 gives this child's own CPU time, which a shared RUSAGE_CHILDREN would not.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall_seconds = clock.monotonic() - began
    run.cpu_seconds = usage.ru_utime + usage.ru_stime

    run.failure = check_log(log_path.read_text(errors="replace"), process.returncode)
    if run.failure is None:
        try:
            run.bins = measure(folder / RECORD)
        except ifdft.MeasurementError as error:
            run.failure = f"measurement: {error}"
    status = "failed" if run.failure else "done"
    progress(f"{run.name} {status} after {run.cpu_seconds:.0f} s of CPU")
    return run


# measurement

def measure(path):
    """Peak IF amplitude in each bin over the one window that holds whole periods of all of them."""
    time, value = ifdft.read_wrdata(path)
    span = STOP - START
    bins = {}
    for frequency in BINS:
        periods = round(frequency * span)
        if periods < 1 or abs(frequency * span - periods) > 1e-6:
            raise ifdft.MeasurementError(
                f"{span * 1e9:.1f} ns is not a whole number of periods at {megahertz(frequency)}")
        bins[frequency] = ifdft.bin_amplitude(time, value, frequency, stop=STOP, periods=periods)
    return bins


def ip3_amplitude(available, product, gain):
    """Input IP3 amplitude from the tone amplitude and the product at the IF referred through gain."""
    if not (available > 0 and product > 0 and gain > 0):
        raise TwoToneError(f"tone {available:.4g} V, product {product:.4g} V and gain {gain:.4g} must be positive")
    referred = product / gain
    return available * math.sqrt(available / referred)


@dataclass
class Level:
    level_dbm: float
    fundamentals: tuple
    products: tuple
    referred_dbm: float
    iip3_dbm: float


@dataclass
class Summary:
    gain_db: float = None
    levels: list = field(default_factory=list)
    slopes: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def evaluate(runs):
    summary = Summary(failures=[(run.name, run.failure) for run in runs if run.failure])
    single = next(run for run in runs if len(run.tones) == 1)
    if single.bins is None:
        summary.failures.append(("iip3", f"no gain at {megahertz(SINGLE_IF)}, {single.name} failed"))
        return summary
    gain = single.bins[SINGLE_IF] / (emf(single.level_dbm) / 2)
    summary.gain_db = 20 * math.log10(gain)

    for run in runs:
        if run is single or run.bins is None:
            continue
        available = emf(run.level_dbm) / 2
        product = run.bins[LOWER_PRODUCT]
        try:
            ip3 = ip3_amplitude(available, product, gain)
        except TwoToneError as error:
            summary.failures.append((run.name, str(error)))
            continue
        summary.levels.append(Level(
            level_dbm=run.level_dbm,
            fundamentals=tuple(run.bins[frequency] for frequency in FUNDAMENTALS),
            products=(product, run.bins[UPPER_PRODUCT]),
            referred_dbm=available_dbm(product / gain),
            iip3_dbm=available_dbm(ip3)))

    if len(summary.levels) >= 2:
        low, high = summary.levels[0], summary.levels[-1]
        step = high.level_dbm - low.level_dbm
        pairs = {
            f"fundamental at {megahertz(FUNDAMENTALS[0])}": (low.fundamentals[0], high.fundamentals[0]),
            f"fundamental at {megahertz(FUNDAMENTALS[1])}": (low.fundamentals[1], high.fundamentals[1]),
            f"product at {megahertz(LOWER_PRODUCT)}": (low.products[0], high.products[0]),
            f"product at {megahertz(UPPER_PRODUCT)}": (low.products[1], high.products[1]),
        }
        summary.slopes = {name: 20 * math.log10(b / a) / step for name, (a, b) in pairs.items()}
    return summary


# report

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = [header] + rows
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def megahertz(frequency):
    return f"{frequency / 1e6:g} MHz"


def report(runs, summary, header, netlist, date=None, commit=None):
    date = date or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if commit is None:
        commit = git("rev-parse", "--short", "HEAD") or "unknown"
        if git("status", "--porcelain"):
            commit += ", with uncommitted changes in the working tree"

    text = [
        "# generated by tools/two_tone.py",
        "Two-tone IIP3 of the I channel at tt",
        "",
        f"Date: {date}",
        f"Commit: {commit}",
        f"Models: {shown(header)}",
        f"Cells: {shown(netlist)}",
        f"Tones: {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, IFs {megahertz(FUNDAMENTALS[0])} "
        f"and {megahertz(FUNDAMENTALS[1])}, third-order products at {megahertz(LOWER_PRODUCT)} "
        f"and {megahertz(UPPER_PRODUCT)}",
        f"Gain reference: one tone at {SINGLE / 1e9:g} GHz and {SINGLE_DBM:g} dBm, IF {megahertz(SINGLE_IF)}",
        f"Bins: one whole period of each from {START * 1e9:g} to {STOP * 1e9:g} ns, peak volts at the IF (if_p - if_n)",
        "",
        "Runs",
        table(["run", "tones (GHz)", "dBm a tone", "EMF a tone (mV)", "CPU (s)", "wall (s)", "status"],
              [[run.name, " ".join(f"{tone / 1e9:g}" for tone in run.tones), f"{run.level_dbm:g}",
                f"{emf(run.level_dbm) * 1e3:.3f}",
                "-" if run.cpu_seconds is None else f"{run.cpu_seconds:.0f}",
                "-" if run.wall_seconds is None else f"{run.wall_seconds:.0f}",
                "failed" if run.failure else "ok"] for run in runs]),
        "",
        "IF bins (mV peak)",
        table(["run"] + [megahertz(frequency) for frequency in BINS],
              [[run.name] + (["-"] * len(BINS) if run.bins is None
                             else [f"{run.bins[frequency] * 1e3:.4g}" for frequency in BINS]) for run in runs]),
        "",
    ]

    if summary.gain_db is not None:
        text += [f"Conversion gain at {megahertz(SINGLE_IF)}: {summary.gain_db:.2f} dB "
                 f"(IF peak over the available amplitude, half the EMF)", ""]
    if summary.levels:
        text += [
            f"IIP3 from the lower product, referred to the input through the gain at {megahertz(SINGLE_IF)}",
            table(["dBm a tone",
                   f"gain at {megahertz(FUNDAMENTALS[0])} (dB)", f"gain at {megahertz(FUNDAMENTALS[1])} (dB)",
                   "product at the input (dBm)", "IIP3 (dBm)"],
                  [[f"{level.level_dbm:g}",
                    f"{20 * math.log10(level.fundamentals[0] / (emf(level.level_dbm) / 2)):.2f}",
                    f"{20 * math.log10(level.fundamentals[1] / (emf(level.level_dbm) / 2)):.2f}",
                    f"{level.referred_dbm:.2f}", f"{level.iip3_dbm:.2f}"] for level in summary.levels]),
            "",
        ]
    if summary.slopes:
        low, high = summary.levels[0].level_dbm, summary.levels[-1].level_dbm
        text += [f"Slopes from {low:g} to {high:g} dBm (dB/dB, 1 for a fundamental and 3 for a product "
                 f"in the third-order region)",
                 table(["bin", "slope"], [[name, f"{slope:.2f}"] for name, slope in summary.slopes.items()]),
                 ""]

    text.append("Failures")
    text += [f"{name}: {reason}" for name, reason in summary.failures] or ["none"]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, default=MODEL_TT / "spec" / "model" / "tt" / "header.spice")
    parser.add_argument("--netlist", type=Path, default=MODEL_TT / "spec" / "model" / "tt" / "cells.spice")
    parser.add_argument("--userinit", type=Path, default=MODEL_TT / "spice",
                        help="folder of the .spiceinit that loads the kit's models")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "two_tone_tt")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "two_tone_tt.txt")
    options = parser.parse_args()

    header, netlist, userinit = (path.resolve() for path in (options.header, options.netlist, options.userinit))
    missing = [path for path in (header, netlist, userinit / ".spiceinit") if not path.is_file()]

    runs = plan()
    if missing:
        for run in runs:
            run.failure = f"not run, {shown(missing[0])}: no such file"
    else:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(simulate, run, options.out.resolve() / run.name, header, netlist, userinit)
                       for run in runs]
            runs = [future.result() for future in futures]

    summary = evaluate(runs)
    text = report(runs, summary, header, netlist)
    options.report.write_text(text)
    print(text, end="")
    return 1 if summary.failures else 0


if __name__ == "__main__":
    sys.exit(main())
