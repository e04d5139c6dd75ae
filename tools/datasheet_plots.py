#!/usr/bin/env python3
"""Datasheet curves at tt from the chain sweeps and the model's block simulations."""
import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from benches import ifdft  # noqa: E402
from model import bench, receiver  # noqa: E402
import sweeps  # noqa: E402

MODEL = "build/model_tt/spec/model/tt"
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000
BAND_HZ = (17.1e9, 17.3e9)
CHAIN = "chain at tt with the extracted core"
MODEL_RUN = "model at tt"


# arithmetic

def available_volts(dbm):
    """Available input voltage, half the EMF, in volts peak."""
    return sweeps.emf_volts(dbm) / 2


def dbv(volts):
    return 20 * math.log10(volts)


def intercept_lines(small_gain, ip3, available):
    """Extrapolated fundamental and third-order IF amplitudes, which meet at the IIP3."""
    available = np.asarray(available, dtype=float)
    fundamental = small_gain * available
    third = small_gain * available ** 3 / ip3 ** 2
    return fundamental, third


def run_label(comment):
    """Commit and day of a sweeps run from the table's comment line."""
    found = re.match(r"# commit (\w+).*?, run (\d{4}-\d\d-\d\d)", comment)
    if not found:
        raise sweeps.SweepError(f"no commit and run date in {comment!r}")
    return f"commit {found[1]}, {found[2]}"


def padded_limits(values, span):
    """Axis limits around values, at least span wide."""
    low, high = min(values), max(values)
    middle, half = (low + high) / 2, max(high - low, span) / 2 * 1.1
    return middle - half, middle + half


def compressed_span(ip3):
    """Largest available amplitude where the cubic's fundamental still rises."""
    return ip3 / math.sqrt(3)


# inputs

def build_model(folder):
    lna, _ = bench.lna_parameters(folder)
    log = (Path(folder) / "model_conversion.log").read_text()
    stage = bench.stage_parameters(folder, log)[0]
    return lna, receiver.Receiver(lna=lna, stage=stage, frequency=bench.FRF)


def chain_rows(rows, sweep):
    chosen = [row for row in rows if row["sweep"] == sweep]
    return [row for row in chosen if row["status"] == "ok"], [row for row in chosen if row["status"] != "ok"]


# figures

def new_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def footer(figure, sources, failed=()):
    text = f"Made by tools/datasheet_plots.py from the {sources}"
    if failed:
        text += ". Failed, not shown: " + ", ".join(row["name"] for row in failed)
    lines = textwrap.wrap(text, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35")
    return len(lines)


def save(figure, pyplot, path, footer_lines=1):
    figure.tight_layout(rect=(0, 0.025 * footer_lines + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise sweeps.SweepError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"{path}: {size} bytes")


def gain_and_match(pyplot, rx, rows, chain_note, path):
    frequency = np.linspace(*BAND_HZ, 81)
    gain = [rx.conversion_gain_db(f) for f in frequency]
    match = [rx.input_match_db(f) for f in frequency]
    nominal = [row for row in rows if row["input_dbm"] == sweeps.INPUT_DBM and row["lo_dbm"] == sweeps.LO_DBM
               and row["window"].startswith("fit")]
    ok = sorted((row for row in nominal if row["status"] == "ok"), key=lambda row: row["rf_ghz"])
    failed = [row for row in nominal if row["status"] != "ok"]

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    top.plot(frequency / 1e9, gain, color="C0", label="model")
    top.plot([row["rf_ghz"] for row in ok], [row["cg_db"] for row in ok], "o", color="C3",
             label="chain, -50 dBm")
    top.set_ylim(*padded_limits(gain + [row["cg_db"] for row in ok], 2.0))
    top.set_ylabel("Conversion gain (dB)")
    top.legend(fontsize=8, loc="lower center")
    top.grid(alpha=0.3)
    bottom.plot(frequency / 1e9, match, color="C0", label="model, LNA loaded by the mixer")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("RF frequency (GHz)")
    bottom.legend(fontsize=8, loc="upper center")
    bottom.grid(alpha=0.3)
    lines = footer(figure, f"{chain_note} and the {MODEL_RUN}, IF at 10 MHz", failed)
    save(figure, pyplot, path, lines)


def lna_noise(pyplot, lna, path):
    figure, axes = new_figure(pyplot)
    figure_db = 10 * np.log10(lna.noise_factor)
    axes.plot(lna.network.f / 1e9, figure_db, "-o", markersize=3, color="C0")
    axes.set_ylim(*padded_limits(figure_db, 1.0))
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("LNA noise figure (dB)")
    axes.grid(alpha=0.3)
    lines = footer(figure, f"{MODEL_RUN}, LNA .noise against a 50 ohm source at 290 K")
    save(figure, pyplot, path, lines)


def if_power(pyplot, rx, rows, chain_note, path):
    ok, failed = chain_rows(rows, "power")
    ip3 = receiver.cascade_ip3(rx.lna.ip3, rx.lna_gain(), rx.stage.ip3)
    small = abs(rx.lna_gain() * rx.stage.gain)
    iip3 = receiver.available_dbm(ip3)

    top = max(-20.0, math.ceil(iip3 / 5) * 5 + 5)
    power = np.linspace(-60, top, 161)
    volts = available_volts(0) * 10 ** (power / 20)
    fundamental, third = intercept_lines(small, ip3, volts)
    compressing = volts <= compressed_span(ip3)
    compressed = [rx.if_amplitude(v) for v in volts[compressing]]

    figure, axes = new_figure(pyplot)
    axes.plot(power, 20 * np.log10(fundamental), "--", color="C0", linewidth=1, label="model, fundamental extrapolated")
    axes.plot(power, 20 * np.log10(third), ":", color="C2", linewidth=1.2, label="model, third order extrapolated")
    axes.plot(power[compressing], 20 * np.log10(compressed), color="C0", label="model, fundamental with compression")
    axes.plot([row["input_dbm"] for row in ok], [dbv(row["if_mv"] / 1e3) for row in ok], "o", color="C3",
              label="chain")
    axes.plot([iip3], [dbv(small * ip3)], "s", color="k", markersize=4)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, dbv(small * ip3)), textcoords="offset points", xytext=(-70, 6),
                  fontsize=8)
    axes.set_xlim(-60, top)
    axes.set_ylim(dbv(small * volts[0]) - 25, dbv(small * ip3) + 10)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("IF amplitude (dBV, peak)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    lines = footer(figure, f"{chain_note}, DFT over one IF period, and the {MODEL_RUN}, 17.21 GHz", failed)
    save(figure, pyplot, path, lines)


def gain_against_lo(pyplot, rows, chain_note, path):
    ok, failed = chain_rows(rows, "lo")
    figure, axes = new_figure(pyplot)
    axes.plot([row["lo_dbm"] for row in ok], [row["cg_db"] for row in ok], "-o", color="C3", label="chain, -50 dBm")
    axes.set_xlabel("LO power at the pins (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    lines = footer(figure, f"{chain_note}, 17.21 GHz", failed)
    save(figure, pyplot, path, lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=MODEL, help="folder of the model testbench's run")
    parser.add_argument("--table", default=sweeps.TABLE)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = ROOT / arguments.table
    rows = sweeps.read_table(table)
    run = run_label(table.read_text().splitlines()[1])
    chain_note = f"{CHAIN} ({arguments.table}, {run})"
    lna, rx = build_model(str(ROOT / arguments.model))

    out = ROOT / arguments.out
    gain_and_match(pyplot, rx, rows, chain_note, out / "datasheet_gain_s11.png")
    lna_noise(pyplot, lna, out / "datasheet_lna_nf.png")
    if_power(pyplot, rx, rows, chain_note, out / "datasheet_if_power.png")
    gain_against_lo(pyplot, rows, chain_note, out / "datasheet_cg_lo.png")


if __name__ == "__main__":
    try:
        main()
    except (sweeps.SweepError, bench.BenchError, receiver.ModelError, ifdft.MeasurementError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
