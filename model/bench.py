"""The model's testbench: block simulations at one corner, the model, and the chain's wanted tone.

signoff runs it once for each corner from the project's root, with the corner's models
in $SIGNOFF_HEADER and the cells, the drawn core extracted, in $SIGNOFF_NETLIST. Each
deck runs in $SIGNOFF_DIR, and every figure is printed as "name = value".
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from benches import ifdft
from benches.ifdft import phasor
from model import receiver

FRF = 17.21e9
IF_HZ = 10e6
DECKS = ("model_lna", "model_conversion", "model_chain")

# source amplitudes of the decks, in volts
LNA_EMF = (2e-3, 100e-3)
STAGE_EMF = (5e-3, 20e-3)
CHAIN_AVAILABLE = ifdft.AVAILABLE_V


class BenchError(Exception):
    pass


# simulation

def compose(deck, header, netlist):
    """The deck with the corner's header and the cells included after its title line."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{deck}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(name, folder, header, netlist):
    """Run one deck with ngspice in folder and return its log; any error fails."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.path.join("benches", f"{name}.sp"), header, netlist))
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    check_log(name, log, result.returncode)
    return log


def check_log(name, log, returncode):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}")
    for line in log.splitlines():
        lower = line.lower()
        if "error" in lower and not re.search(r"\b(error_[np]|xerr)", lower) or \
                "failed" in re.sub(r"(gmin|source) stepping failed", "", lower):
            raise BenchError(f"{name}: {line.strip()}")


def printed(log, name):
    """A value that the deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name}: not a number: {found[0]!r}")


def read_columns(path, count):
    """The scale and count value columns of a wrdata file with one scale."""
    try:
        return ifdft.read_wrdata(path, count)
    except ifdft.MeasurementError as error:
        raise BenchError(str(error))


def read_step(path):
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2 or fields[0] != "tone_step":
        raise BenchError(f"{path}: expected 'tone_step' and a time")
    return float(fields[1])


# measurements

def lna_parameters(folder):
    ac = read_columns(os.path.join(folder, "model_lna_ac.txt"), 8)
    frequency = ac[0]
    v1a, v2a, v1b, v2b = (ac[k] + 1j * ac[k + 1] for k in (1, 3, 5, 7))
    z = receiver.z_from_two_runs(v1a, v2a, v1b, v2b)
    network = receiver.two_port(frequency, z)
    noise = read_columns(os.path.join(folder, "model_lna_noise.txt"), 1)
    if not np.allclose(noise[0], frequency, rtol=0, atol=1):
        raise BenchError("model_lna: noise and ac frequencies differ")
    factor = receiver.noise_factor(noise[1])

    time, emf, out = read_columns(os.path.join(folder, "model_lna_tran.txt"), 2)
    step = read_step(os.path.join(folder, "model_lna_windows.txt"))
    gains = []
    for stop, amplitude in ((step, LNA_EMF[0] / 2), (time[-1], LNA_EMF[1] / 2)):
        stop = math.floor(stop * FRF + 1e-6) / FRF
        gains.append(abs(phasor(time, out, FRF, stop, 30)) / amplitude)
    ip3 = receiver.ip3_amplitude(LNA_EMF[0] / 2, gains[0], LNA_EMF[1] / 2, gains[1])
    return receiver.Lna(network=network, noise_factor=factor, ip3=ip3), gains


def stage_parameters(folder, log):
    time, rf, current, ifout = read_columns(os.path.join(folder, "model_conversion_tran.txt"), 3)
    step = read_step(os.path.join(folder, "model_conversion_windows.txt"))
    windows = ((15e-9, 65e-9), (step + 10e-9, step + 60e-9))
    measured = []
    for start, stop in windows:
        rf_stop = math.floor(stop * FRF + 1e-6) / FRF
        voltage = phasor(time, rf, FRF, rf_stop, 860)
        into = phasor(time, current, FRF, rf_stop, 860)
        if_amplitude = ifdft.fit_amplitude(time, ifout, IF_HZ, start, stop)
        measured.append((voltage, into, if_amplitude))
    (v_small, i_small, if_small), (v_large, i_large, if_large) = measured
    gain = if_small / abs(v_small)
    ip3 = receiver.ip3_amplitude(abs(v_small), if_small / abs(v_small), abs(v_large), if_large / abs(v_large))
    emf_gain = if_small / STAGE_EMF[0]
    output_noise = printed(log, "onoise_balanced")
    factor = float(receiver.dsb_noise_factor(output_noise, emf_gain))
    stage = receiver.ConversionStage(gain=gain, input_impedance=v_small / i_small, emf_gain=emf_gain,
                                     noise_factor=factor, ip3=ip3)
    return stage, abs(v_small), abs(v_large), if_small, if_large


def chain_gain(folder):
    time, rf, ifout = read_columns(os.path.join(folder, "model_chain_tran.txt"), 2)
    if_amplitude = ifdft.fit_amplitude(time, ifout, IF_HZ, 15e-9, 65e-9)
    rf_amplitude = abs(phasor(time, rf, FRF, math.floor(65e-9 * FRF) / FRF, 860))
    return ifdft.gain_db(if_amplitude, CHAIN_AVAILABLE), rf_amplitude


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    logs = {name: simulate(name, folder, header, netlist) for name in DECKS}

    lna, lna_gains = lna_parameters(folder)
    stage, rf_small, rf_large, if_small, if_large = stage_parameters(folder, logs["model_conversion"])
    rx = receiver.Receiver(lna=lna, stage=stage, frequency=FRF)
    cg_chain, rf_chain = chain_gain(folder)
    cg_model = rx.conversion_gain_db()

    figures = {
        "cg_model_db": cg_model,
        "cg_chain_db": cg_chain,
        "cg_error_db": abs(cg_model - cg_chain),
        "lna_gain_db": receiver.db20(rx.lna_gain()),
        "lna_gain_chain_db": receiver.db20(rf_chain / CHAIN_AVAILABLE),
        "stage_gain_db": receiver.db20(stage.gain),
        "stage_input_ohm_re": stage.input_impedance.real,
        "stage_input_ohm_im": stage.input_impedance.imag,
        "s11_db": rx.input_match_db(),
        "lna_nf_db": receiver.db10(float(np.interp(FRF, lna.network.f, lna.noise_factor))),
        "stage_nf_db": receiver.db10(stage.noise_factor),
        "nf_db": rx.noise_figure_db(),
        "lna_iip3_dbm": receiver.available_dbm(lna.ip3),
        "stage_iip3_v": stage.ip3,
        "iip3_dbm": rx.iip3_dbm(),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, receiver.ModelError, ifdft.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
