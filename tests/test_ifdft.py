import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ifdft  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_bin_of_known_tone():
    time, value = ifdft.read_wrdata(CASES / "ifdft_wanted.txt")
    assert ifdft.bin_amplitude(time, value, 10e6) == pytest.approx(0.1, rel=2e-3)


def test_bin_ignores_dc_and_residue():
    time = np.linspace(0, 100e-9, 20001)
    value = 0.7 + 0.3 * np.cos(2 * np.pi * 1e9 * time)
    assert ifdft.bin_amplitude(time, value, 10e6) < 1e-4


def test_available_input_is_one_millivolt():
    assert ifdft.AVAILABLE_V == pytest.approx(1e-3, rel=1e-9)
    assert ifdft.gain_db(31.6228e-3) == pytest.approx(30.0, abs=1e-3)


def test_bin_of_image_tone_before_the_switch():
    time, value = ifdft.read_wrdata(CASES / "ifdft_switch.txt")
    windows = ifdft.read_windows(CASES / "ifdft_windows.txt")
    assert ifdft.bin_amplitude(time, value, 10e6, stop=windows["image_stop"]) == pytest.approx(0.005, rel=5e-3)


def test_fit_of_wanted_tone_over_half_a_period():
    time, value = ifdft.read_wrdata(CASES / "ifdft_switch.txt")
    windows = ifdft.read_windows(CASES / "ifdft_windows.txt")
    amplitude = ifdft.fit_amplitude(time, value, 10e6, windows["wanted_start"], windows["wanted_stop"])
    assert amplitude == pytest.approx(0.1, rel=2e-3)


def test_fit_ignores_dc_and_second_harmonic():
    time = np.linspace(0, 50e-9, 5001)
    value = 0.7 + 0.05 * np.cos(2 * np.pi * 20e6 * time + 0.8)
    assert ifdft.fit_amplitude(time, value, 10e6, 0.0, 50e-9) < 1e-6


def test_fit_outside_the_record_fails():
    time, value = ifdft.read_wrdata(CASES / "ifdft_switch.txt")
    with pytest.raises(ifdft.MeasurementError, match="outside the record"):
        ifdft.fit_amplitude(time, value, 10e6, 150e-9, 200e-9)


def test_main_prints_gain_and_rejection(tmp_path, capsys):
    shutil.copy(CASES / "ifdft_switch.txt", tmp_path / "if_out.txt")
    shutil.copy(CASES / "ifdft_windows.txt", tmp_path / "if_windows.txt")
    ifdft.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["cg_db"]) == pytest.approx(40.0, abs=0.02)
    assert float(out["lo_rejection_db"]) == pytest.approx(20 * math.log10(20), abs=0.05)


def test_rejection_sign_follows_the_records(tmp_path, capsys):
    shutil.copy(CASES / "ifdft_switch_swapped.txt", tmp_path / "if_out.txt")
    shutil.copy(CASES / "ifdft_windows.txt", tmp_path / "if_windows.txt")
    ifdft.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["cg_db"]) == pytest.approx(20 * math.log10(5), abs=0.05)
    assert float(out["lo_rejection_db"]) == pytest.approx(-20 * math.log10(20), abs=0.05)


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "ifdft_windows.txt", tmp_path / "if_windows.txt")
    with pytest.raises(ifdft.MeasurementError, match="no such file"):
        ifdft.main(str(tmp_path))


def test_missing_windows_fail(tmp_path):
    shutil.copy(CASES / "ifdft_switch.txt", tmp_path / "if_out.txt")
    with pytest.raises(ifdft.MeasurementError, match="no such file"):
        ifdft.main(str(tmp_path))


def test_garbled_windows_fail():
    with pytest.raises(ifdft.MeasurementError, match="not a number"):
        ifdft.read_windows(CASES / "ifdft_windows_garbled.txt")


def test_windows_out_of_order_fail():
    with pytest.raises(ifdft.MeasurementError, match="out of order"):
        ifdft.read_windows(CASES / "ifdft_windows_order.txt")


def test_garbled_record_fails():
    with pytest.raises(ifdft.MeasurementError, match="not a number"):
        ifdft.read_wrdata(CASES / "ifdft_garbled.txt")


def test_short_record_fails():
    time, value = ifdft.read_wrdata(CASES / "ifdft_short.txt")
    with pytest.raises(ifdft.MeasurementError, match="shorter"):
        ifdft.bin_amplitude(time, value, 10e6)


def test_record_with_more_columns_fails(tmp_path):
    record = tmp_path / "if_out.txt"
    record.write_text("time v(xdut.rf) ifout\n0.0 1.7 0.1\n1e-12 1.8 0.2\n2e-12 1.7 0.1\n")
    with pytest.raises(ifdft.MeasurementError, match="expected time and value"):
        ifdft.read_wrdata(record)
