#!/usr/bin/env python3
"""Datasheet curve of the supply rejection from doc/supply_rejection.csv."""
import argparse
import csv
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import supply_rejection  # noqa: E402

PLOT = "doc/datasheet_supply_rejection.png"
CONFIGURATION = "benches/supply_ripple.toml"
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000
CURVES = (
    ("hold", ("hold",), "hold, V/V"),
    ("if_cm", ("if_cm",), "IF common mode, V/V"),
    ("if_diff", ("if_diff",), "IF differential, V/V"),
    ("bias", tuple(supply_rejection.BIAS), "worst bias current, 1/V"),
    ("supply", tuple(supply_rejection.SUPPLY), "worst supply current, 1/V"),
)
CORNERS = {"tt": "-", "fast": "--"}


def read_table(path):
    """The table's comment line and its rows, every row of every run."""
    path = Path(path)
    if not path.is_file():
        raise supply_rejection.RippleError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# commit "):
        raise supply_rejection.RippleError(f"{path}: no '# commit' line first")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise supply_rejection.RippleError(f"{path}: no rows")
    return lines[0][2:], rows


def worst_curve(rows, corner, columns, smallest=False):
    """At each frequency of the corner, the largest value over the columns and the runs,
    or the smallest one."""
    pick = min if smallest else max
    curve = {}
    for row in rows:
        if row["corner"] != corner:
            continue
        try:
            hertz = float(row["frequency_hz"])
            value = pick(float(row[column]) for column in columns)
        except (KeyError, ValueError):
            raise supply_rejection.RippleError(f"garbled row: {row}")
        curve[hertz] = pick(value, curve.get(hertz, value))
    if not curve:
        raise supply_rejection.RippleError(f"no rows at {corner}")
    frequency = sorted(curve)
    return frequency, [curve[hertz] for hertz in frequency]


def proposed_limits(configuration):
    """The datasheet's ripple limit of each band, the min of its nominal row."""
    try:
        rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise supply_rejection.RippleError(f"{configuration}: {error}")
    limits = {}
    for band, low, high in supply_rejection.BANDS:
        found = [row.get("min") for row in rows if row.get("name") == f"ripple_limit_{band}"]
        if len(found) != 1 or not isinstance(found[0], (int, float)):
            raise supply_rejection.RippleError(f"{configuration}: no single row ripple_limit_{band} with a min")
        limits[(low, high)] = float(found[0])
    return limits


def plot(table, configuration, path):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    from matplotlib import pyplot

    source, rows = read_table(table)
    figure, (transfers, limits) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for (key, names, label), colour in zip(CURVES, colours):
        for corner, style in CORNERS.items():
            frequency, values = worst_curve(rows, corner, [f"{name}_db" for name in names])
            transfers.semilogx(frequency, values, style, color=colour, label=label if corner == "tt" else None)
    transfers.set_xlabel("ripple frequency, Hz")
    transfers.set_ylabel("transfer from vcc ripple, dB")
    transfers.set_title("LO off, worst run, tt solid, fast dashed", fontsize=8)
    transfers.legend(fontsize=6, loc="upper left", bbox_to_anchor=(0.0, 0.6))
    transfers.grid(True, which="both", linewidth=0.3)

    for corner, style in CORNERS.items():
        frequency, values = worst_curve(rows, corner, ("limit_mv",), smallest=True)
        limits.loglog(frequency, values, style, color="k", label=corner)
    for (low, high), value in proposed_limits(configuration).items():
        limits.loglog([low, high], [value, value], color="tab:red", linewidth=2,
                      label="datasheet limit" if low == supply_rejection.BANDS[0][1] else None)
    limits.set_yticks([2, 5, 10, 20, 50, 100])
    limits.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    limits.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    limits.set_xlabel("ripple frequency, Hz")
    limits.set_ylabel("largest ripple at the vcc pins, mV peak")
    limits.set_title("IF error 0.1 mV, currents 1%, worst run", fontsize=8)
    limits.legend(fontsize=6)
    limits.grid(True, which="both", linewidth=0.3)

    note = textwrap.wrap(f"Made by tools/supply_rejection_plot.py from doc/supply_rejection.csv ({source}), "
                         "nominal and mismatch samples 1 and 2 at each corner, schematic with the extracted mixer core",
                         130)
    figure.text(0.01, 0.01, "\n".join(note), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.025 * len(note) + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise supply_rejection.RippleError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"{path}: {size} bytes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(ROOT / supply_rejection.TABLE))
    parser.add_argument("--configuration", default=str(ROOT / CONFIGURATION))
    parser.add_argument("--plot", default=str(ROOT / PLOT))
    arguments = parser.parse_args()
    try:
        plot(arguments.table, arguments.configuration, arguments.plot)
    except supply_rejection.RippleError as error:
        print(f"supply_rejection_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
