"""Gain, noise figure and IIP3 of the I chain, cascaded from the LNA and the conversion stage.

The LNA is a two-port (its S-parameters at 50 ohm and its noise figure), loaded by
the conversion stage's input impedance. The conversion stage (mixer core and TIA)
has a conversion gain from the voltage at its input to the IF, a noise factor
estimated from .noise at frozen LO phases, and a third-order coefficient from its
compression. Every parameter comes from a block simulation at the corner.
"""
import math
from dataclasses import dataclass

import numpy as np
import skrf

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


class ModelError(Exception):
    pass


# LNA two-port

def z_from_two_runs(v1a, v2a, v1b, v2b, emf=1.0, source=Z0, current=1.0):
    """Z-parameters from two ac runs of the same two-port.

    Run a: an EMF behind the source resistance at port 1, port 2 open.
    Run b: the source resistance alone at port 1, a current into port 2.
    """
    v1a, v2a, v1b, v2b = (np.asarray(v, dtype=complex) for v in (v1a, v2a, v1b, v2b))
    i1a = (emf - v1a) / source
    i1b = -v1b / source
    if np.any(np.abs(i1a) == 0):
        raise ModelError("no input current in run a")
    z11 = v1a / i1a
    z21 = v2a / i1a
    z12 = (v1b - z11 * i1b) / current
    z22 = (v2b - z21 * i1b) / current
    return np.stack([np.stack([z11, z12], -1), np.stack([z21, z22], -1)], -2)


def two_port(frequency, z):
    """An skrf network at 50 ohm from Z-parameters of shape (points, 2, 2)."""
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency), unit="hz"), z=z, z0=Z0)


def reflection(impedance, reference=Z0):
    return (impedance - reference) / (impedance + reference)


def loaded_voltage_gain(s, load_reflection):
    """Port-2 voltage over the available source voltage (half the EMF), from a 50 ohm source."""
    return s[..., 1, 0] * (1 + load_reflection) / (1 - s[..., 1, 1] * load_reflection)


def input_reflection(s, load_reflection):
    return s[..., 0, 0] + s[..., 0, 1] * s[..., 1, 0] * load_reflection / (1 - s[..., 1, 1] * load_reflection)


def available_gain(s):
    """Available power gain from a 50 ohm source."""
    return np.abs(s[..., 1, 0]) ** 2 / (1 - np.abs(s[..., 1, 1]) ** 2)


def noise_factor(input_noise, source=Z0):
    """Noise factor from the input-referred noise EMF density (V/rtHz) of a noiseless source."""
    return 1 + np.asarray(input_noise) ** 2 / (4 * BOLTZMANN * T0 * source)


# conversion stage

def dsb_noise_factor(output_noise, emf_gain, source=Z0):
    """Noise factor of a mixer from its IF noise density (V/rtHz) and its IF over source-EMF gain.

    The source's noise reaches the IF from both sidebands of the LO's second harmonic.
    """
    source_at_if = 2 * np.abs(emf_gain) ** 2 * 4 * BOLTZMANN * T0 * source
    return 1 + np.asarray(output_noise) ** 2 / source_at_if


# distortion

def ip3_amplitude(small, small_gain, large, large_gain):
    """Input IP3 amplitude of y = a1 x + a3 x^3 from its gain at two input amplitudes.

    The fundamental's gain at amplitude A is a1 + 3/4 a3 A^2, and the IP3 amplitude is
    sqrt(4/3 |a1/a3|).
    """
    if not 0 < small < large:
        raise ModelError(f"amplitudes {small} and {large} are not increasing")
    ratio = abs(large_gain) / abs(small_gain)
    # ratio = (1 + c large^2) / (1 + c small^2), with c = 3/4 a3/a1 = -1/IP3^2 when compressing
    c = (ratio - 1) / (large ** 2 - ratio * small ** 2)
    if c == 0:
        return math.inf
    return 1 / math.sqrt(abs(c))


def cascade_ip3(first_ip3, first_gain, second_ip3):
    """Input IP3 amplitude of two stages, the second's referred through the first's voltage gain."""
    return 1 / math.sqrt(1 / first_ip3 ** 2 + abs(first_gain) ** 2 / second_ip3 ** 2)


def friis(first_factor, first_gain, second_factor):
    """Noise factor of two stages from the first's available gain."""
    return first_factor + (second_factor - 1) / first_gain


def available_dbm(amplitude, source=Z0):
    """Available power of a source whose open-circuit amplitude is twice the given one."""
    return 10 * math.log10(amplitude ** 2 / (2 * source) / 1e-3)


def db20(value):
    return 20 * math.log10(abs(value))


def db10(value):
    return 10 * math.log10(value)


# the receiver

@dataclass
class Lna:
    network: skrf.Network      # 50 ohm two-port over the band
    noise_factor: np.ndarray   # over the same frequencies
    ip3: float                 # input IP3, available volts


@dataclass
class ConversionStage:
    gain: complex              # IF volts over volts at the stage input
    input_impedance: complex   # at the RF frequency, with the LO on
    emf_gain: complex          # IF volts over the bench source's EMF
    noise_factor: float        # double sideband, against 50 ohm
    ip3: float                 # input IP3, volts at the stage input


@dataclass
class Receiver:
    lna: Lna
    stage: ConversionStage
    frequency: float           # RF frequency of the figures

    def _s(self, frequency=None):
        frequency = self.frequency if frequency is None else frequency
        f = self.lna.network.f
        if not f[0] - 1 <= frequency <= f[-1] + 1:
            raise ModelError(f"{frequency:.6g} Hz is outside the LNA data from {f[0]:.6g} to {f[-1]:.6g} Hz")
        s = self.lna.network.s
        return np.array([[np.interp(frequency, f, s[:, i, j].real) + 1j * np.interp(frequency, f, s[:, i, j].imag)
                          for j in range(2)] for i in range(2)])

    def lna_gain(self, frequency=None):
        """Voltage at the mixer input over the available input voltage."""
        return loaded_voltage_gain(self._s(frequency), reflection(self.stage.input_impedance))

    def conversion_gain_db(self, frequency=None):
        return db20(self.lna_gain(frequency) * self.stage.gain)

    def input_match_db(self, frequency=None):
        return db20(input_reflection(self._s(frequency), reflection(self.stage.input_impedance)))

    def noise_figure_db(self):
        f = self.lna.network.f
        lna_factor = float(np.interp(self.frequency, f, self.lna.noise_factor))
        gain = float(available_gain(self._s()))
        return db10(friis(lna_factor, gain, self.stage.noise_factor))

    def iip3_dbm(self):
        return available_dbm(cascade_ip3(self.lna.ip3, self.lna_gain(), self.stage.ip3))

    def if_amplitude(self, available):
        """IF amplitude at an available input amplitude, third-order compression included."""
        total_ip3 = cascade_ip3(self.lna.ip3, self.lna_gain(), self.stage.ip3)
        small = abs(self.lna_gain() * self.stage.gain)
        return small * available * (1 - available ** 2 / total_ip3 ** 2)
