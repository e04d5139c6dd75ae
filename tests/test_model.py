import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, receiver  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_friis_depends_on_the_order():
    # a: F = 2, gain 10; b: F = 10, gain 100
    assert receiver.friis(2, 10, 10) == pytest.approx(2.9, rel=1e-12)
    assert receiver.friis(10, 100, 2) == pytest.approx(10.01, rel=1e-12)


def test_ip3_cascade_depends_on_the_order():
    # a: IP3 1 V, gain 10; b: IP3 2 V, gain 1
    assert receiver.cascade_ip3(1.0, 10.0, 2.0) == pytest.approx(1 / math.sqrt(26), rel=1e-12)
    assert receiver.cascade_ip3(2.0, 1.0, 1.0) == pytest.approx(1 / math.sqrt(1.25), rel=1e-12)


def test_ip3_of_a_known_cubic_from_its_waveform():
    # y = x - 0.1 x^3 has its IP3 at sqrt(4/3 / 0.1) volts
    time = np.linspace(0, 20 / 17.21e9, 20001)
    gains = []
    for amplitude in (0.1, 1.0):
        x = amplitude * np.cos(2 * np.pi * 17.21e9 * time)
        y = x - 0.1 * x ** 3
        gains.append(abs(bench.phasor(time, y, 17.21e9, time[-1], 20)) / amplitude)
    assert gains[1] == pytest.approx(1 - 0.075, rel=1e-6)
    ip3 = receiver.ip3_amplitude(0.1, gains[0], 1.0, gains[1])
    assert ip3 == pytest.approx(math.sqrt(4 / 3 / 0.1), rel=1e-6)


def test_ip3_needs_increasing_amplitudes():
    with pytest.raises(receiver.ModelError):
        receiver.ip3_amplitude(1.0, 0.9, 0.1, 1.0)


def test_two_port_of_a_shunt_resistor():
    # 50 ohm to ground between the ports: S11 = -1/3, S21 = 2/3, and into 50 ohm the
    # port voltage is a third of the EMF, two thirds of the available voltage
    network = receiver.two_port([17.2e9], np.full((1, 2, 2), 50.0 + 0j))
    assert network.s[0, 0, 0] == pytest.approx(-1 / 3, abs=1e-12)
    assert network.s[0, 1, 0] == pytest.approx(2 / 3, abs=1e-12)
    gain = receiver.loaded_voltage_gain(network.s[0], receiver.reflection(50.0))
    assert gain == pytest.approx(2 / 3, abs=1e-12)
    assert receiver.available_gain(network.s[0]) == pytest.approx((4 / 9) / (8 / 9), rel=1e-12)


def test_z_parameters_from_the_two_runs():
    z = np.array([[100 + 20j, 40 - 5j], [300 + 100j, 80 + 30j]])
    # run a: 1 V EMF behind 50 ohm at port 1, port 2 open
    i1a = 1 / (50 + z[0, 0])
    v1a, v2a = z[0, 0] * i1a, z[1, 0] * i1a
    # run b: 50 ohm at port 1, 1 A into port 2
    i1b = -z[0, 1] / (50 + z[0, 0])
    v1b, v2b = z[0, 0] * i1b + z[0, 1], z[1, 0] * i1b + z[1, 1]
    found = receiver.z_from_two_runs([v1a], [v2a], [v1b], [v2b])
    assert np.allclose(found[0], z, rtol=1e-12)
    # swapping the runs' ports must not give the same matrix
    swapped = receiver.z_from_two_runs([v2a], [v1a], [v2b], [v1b])
    assert not np.allclose(swapped[0], z, rtol=1e-3)


def test_noise_factor_of_a_noise_source_equal_to_the_source():
    density = math.sqrt(4 * receiver.BOLTZMANN * receiver.T0 * 50)
    assert receiver.noise_factor(density) == pytest.approx(2, rel=1e-12)
    assert receiver.dsb_noise_factor(math.sqrt(2) * 10 * density, 10) == pytest.approx(2, rel=1e-12)


def test_available_power_of_one_millivolt():
    assert receiver.available_dbm(1e-3) == pytest.approx(-50, abs=1e-9)


def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.read_columns(tmp_path / "model_lna_ac.txt", 8)


def test_garbled_simulation_output_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_columns(CASES / "model_garbled.txt", 2)
    with pytest.raises(bench.BenchError, match="expected 3 numbers"):
        bench.read_columns(CASES / "model_short_row.txt", 2)


def test_failed_simulation_fails():
    with pytest.raises(bench.BenchError, match="exited"):
        bench.check_log("model_lna", "", 1)
    with pytest.raises(bench.BenchError, match="Error"):
        bench.check_log("model_lna", "Note: ok\nError: no such vector v(out_a)\n", 0)


def test_printed_figure_must_appear_once():
    assert bench.printed("onoise_balanced = 1.5e-08\n", "onoise_balanced") == pytest.approx(1.5e-8)
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.printed("onoise_other = 1e-8\n", "onoise_balanced")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.printed("onoise_balanced = nan?\n", "onoise_balanced")
