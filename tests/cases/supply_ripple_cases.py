#!/usr/bin/env python3
"""Writes the supply_ripple run in this folder from known transfers; rerun to regenerate it."""
from pathlib import Path

import numpy as np

rng = np.random.default_rng(5)
FOLDER = Path(__file__).parent / "supply_ripple_run"

TONES = (10e3, 100e3, 1e6, 10e6, 20e6)
RIPPLE = 0.01
# transfers at each tone: IF differential and common mode and the hold in V/V, the
# currents as a fraction per volt
DIFFERENTIAL = (0.001, 0.002, 0.005, 0.01, 0.02)
DIFFERENTIAL_LO_ON = 0.03
COMMON_MODE = 0.2 * np.exp(0.5j)
HOLD = 0.8
CURRENT = 0.01
LNA_BIAS = 0.02
TIA_SUPPLY = (0.05, 0.05, 0.1, 0.2, 4.0)

LEVELS = {
    "i(vbias_pin)": 3.5e-4, "i(vlna_pin)": 3.1e-3, "i(vlo_pin)": 5.1e-3, "i(vmix_pin)": 1.4e-3,
    "i(vtia_pin)": 9.6e-4, "v(xdut.xlna.ed)": 0.111, "v(xdut.xlo.eref)": 0.141,
    "v(xdut.xcore.xmix_eref)": 0.128, "v(xdut.xtia.xamp.eib)": 0.052, "v(xdut.xbias.eb)": 0.056,
}


def uneven_time(tone, periods=3, steps=60):
    stop = periods / tone
    widths = rng.uniform(0.5, 1.5, size=periods * steps) * stop / (periods * steps)
    time = np.concatenate(([0.0], np.cumsum(widths)))
    return np.append(time[time < stop], stop)


def record(path, tone, differential, tia_supply):
    time = uneven_time(tone)
    phase = 2 * np.pi * tone * time + 0.3
    drift = 1e-3 * np.exp(-time * tone / 20)
    ripple = RIPPLE * np.cos(phase)

    def follow(transfer):
        return np.real(transfer * RIPPLE * np.exp(1j * phase))

    columns = {"v(vcc)": 1.789 + ripple}
    common = 1.06 + follow(COMMON_MODE) + drift
    columns["v(if_p)"] = common + follow(differential) / 2
    columns["v(if_n)"] = common - follow(differential) / 2
    columns["v(xdut.hold)"] = 1.457 + follow(HOLD) - drift
    for name, level in LEVELS.items():
        fraction = {"v(xdut.xlna.ed)": LNA_BIAS, "i(vtia_pin)": tia_supply}.get(name, CURRENT)
        columns[name] = level * (1 + follow(fraction) + 0.1 * drift)
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    FOLDER.mkdir(exist_ok=True)
    with open(FOLDER / "tones.txt", "w") as handle:
        handle.write("\n")
        for number, tone in enumerate(TONES, 1):
            handle.write(f"{number} {tone:g}\n")
            record(FOLDER / f"tran{number}.txt", tone, DIFFERENTIAL[number - 1], TIA_SUPPLY[number - 1])
    record(FOLDER / "tran_lo.txt", TONES[-1], DIFFERENTIAL_LO_ON, TIA_SUPPLY[-1])


if __name__ == "__main__":
    main()
