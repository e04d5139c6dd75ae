#!/usr/bin/env python3
"""IF amplitude of the chain testbench as an exact DFT bin over one IF period.

The deck writes v(if_p) - v(if_n) on the simulator's own time points with
wrdata (single scale, vector names).  We integrate v(t) exp(-j w t) with the
trapezoid rule over the last IF period, so no resampling or window enters.
"""
import math
import os
import sys

import numpy as np

IF_HZ = 10e6
# -50 dBm available from 50 ohm: half the EMF, in volts peak
AVAILABLE_V = math.sqrt(8 * 50 * 10 ** (-50 / 10) * 1e-3) / 2


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one scale."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _is_number(fields[0]):
                continue
            try:
                rows.append([float(field) for field in fields[:2]])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(rows[-1]) != 2:
                raise MeasurementError(f"{path}:{number}: expected time and value")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three samples")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def bin_amplitude(time, value, frequency, periods=1):
    """Peak amplitude of the tone at frequency over the last whole periods."""
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-15:
        raise MeasurementError(f"record of {time[-1] - time[0]:.3g} s is shorter than {span:.3g} s")
    inside = time >= start
    t = time[inside]
    v = value[inside]
    if t[0] > start:
        v0 = np.interp(start, time, value)
        t = np.concatenate(([start], t))
        v = np.concatenate(([v0], v))
    phasor = np.exp(-2j * np.pi * frequency * t)
    integral = np.trapezoid(v * phasor, t) if hasattr(np, "trapezoid") else np.trapz(v * phasor, t)
    return 2 * abs(integral) / span


def gain_db(if_amplitude, input_amplitude=AVAILABLE_V):
    if if_amplitude <= 0:
        raise MeasurementError("IF amplitude is zero")
    return 20 * math.log10(if_amplitude / input_amplitude)


def main(folder):
    rf_time, rf_value = read_wrdata(os.path.join(folder, "if_rf.txt"))
    lo_time, lo_value = read_wrdata(os.path.join(folder, "if_lo.txt"))
    wanted = bin_amplitude(rf_time, rf_value, IF_HZ)
    image = bin_amplitude(lo_time, lo_value, IF_HZ)
    cg = gain_db(wanted)
    rejection = cg - gain_db(image)
    print(f"cg_db = {cg:.3f}")
    print(f"lo_rejection_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"ifdft: {error}", file=sys.stderr)
        sys.exit(1)
