#!/usr/bin/env python3
"""IF amplitudes of the chain testbench: image tone by a DFT bin, wanted tone by a sine fit.

The deck runs one transient with the image tone (LO plus 10 MHz) first and the
wanted tone (twice the LO plus 10 MHz) after it, writes v(if_p) - v(if_n) on the
simulator's own time points with wrdata (single scale, vector names) to
if_out.txt, and the three window edges to if_windows.txt:

    image_stop    end of the image tone; its IF is read over the IF period before it
    wanted_start  start of the wanted tone's window, after its settling
    wanted_stop   end of that window, half an IF period later

Image: v(t) exp(-j w t) integrated by the trapezoid rule over one whole IF
period, so DC and every IF harmonic fall out exactly; the image IF is small and
rides on the second IF harmonic, which a shorter window cannot separate.
Wanted: least squares of DC, the IF tone and its second harmonic over half an IF
period, trapezoid-weighted.  Against a whole-period DFT of the same records this
moved conversion gain by 0.06 dB or less at tt and slow (CPU time, chain settings).
"""
import math
import os
import sys

import numpy as np

IF_HZ = 10e6
# -50 dBm available from 50 ohm: half the EMF, in volts peak
AVAILABLE_V = math.sqrt(8 * 50 * 10 ** (-50 / 10) * 1e-3) / 2
WINDOW_KEYS = ("image_stop", "wanted_start", "wanted_stop")


class MeasurementError(Exception):
    pass


def read_wrdata(path, values=1):
    """The scale and value columns of an ngspice wrdata file with one scale, the scale increasing."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    expected = "time and value" if values == 1 else f"{values + 1} numbers"
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _is_number(fields[0]):
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(rows[-1]) != values + 1 or not all(math.isfinite(x) for x in rows[-1]):
                raise MeasurementError(f"{path}:{number}: expected {expected}")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three samples")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return tuple(data)


def read_windows(path):
    """The window edges that the deck wrote, in seconds, each once and in order."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    windows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in WINDOW_KEYS or fields[0] in windows:
                raise MeasurementError(f"{path}:{number}: expected one of {', '.join(WINDOW_KEYS)} and a time: {line.strip()!r}")
            try:
                windows[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}")
    missing = [key for key in WINDOW_KEYS if key not in windows]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if not windows["image_stop"] < windows["wanted_start"] < windows["wanted_stop"]:
        raise MeasurementError(f"{path}: windows out of order: {windows}")
    return windows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(time, value, start, stop):
    """Samples over [start, stop], with both edges interpolated onto the record."""
    if stop <= start:
        raise MeasurementError(f"window from {start:.6g} s to {stop:.6g} s is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"window from {start:.6g} s to {stop:.6g} s is outside the record "
            f"from {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def phasor(time, value, frequency, stop=None, periods=1):
    """Complex amplitude of the tone at frequency over whole periods ending at stop (default: the record's end)."""
    span = periods / frequency
    stop = time[-1] if stop is None else stop
    start = stop - span
    if start < time[0] - 1e-15:
        raise MeasurementError(f"record from {time[0]:.3g} s is shorter than {span:.3g} s before {stop:.3g} s")
    t, v = _window(time, value, start, stop)
    rotation = np.exp(-2j * np.pi * frequency * t)
    integral = np.trapezoid(v * rotation, t) if hasattr(np, "trapezoid") else np.trapz(v * rotation, t)
    return 2 * integral / span


def bin_amplitude(time, value, frequency, stop=None, periods=1):
    """Peak amplitude of the tone at frequency over whole periods ending at stop (default: the record's end)."""
    return abs(phasor(time, value, frequency, stop, periods))


def fit_amplitude(time, value, frequency, start, stop, harmonics=2):
    """Peak amplitude of the tone at frequency by least squares of DC and its first harmonics over [start, stop]."""
    t, v = _window(time, value, start, stop)
    if len(t) < 4 * harmonics + 4:
        raise MeasurementError(f"{len(t)} samples from {start:.6g} s to {stop:.6g} s are too few for a fit")
    if (stop - start) * frequency < 0.25:
        raise MeasurementError(f"window of {stop - start:.3g} s is under a quarter period at {frequency:.3g} Hz")
    weight = np.sqrt(np.gradient(t))
    columns = [np.ones_like(t)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * frequency * (t - start)
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.array(columns).T * weight[:, None]
    solution, _, rank, _ = np.linalg.lstsq(matrix, v * weight, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError(f"fit from {start:.6g} s to {stop:.6g} s is singular")
    return math.hypot(solution[1], solution[2])


def gain_db(if_amplitude, input_amplitude=AVAILABLE_V):
    if if_amplitude <= 0:
        raise MeasurementError("IF amplitude is zero")
    return 20 * math.log10(if_amplitude / input_amplitude)


def main(folder):
    time, value = read_wrdata(os.path.join(folder, "if_out.txt"))
    windows = read_windows(os.path.join(folder, "if_windows.txt"))
    image = bin_amplitude(time, value, IF_HZ, stop=windows["image_stop"])
    wanted = fit_amplitude(time, value, IF_HZ, windows["wanted_start"], windows["wanted_stop"])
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
