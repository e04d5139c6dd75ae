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


def test_main_prints_gain_and_rejection(tmp_path, capsys):
    shutil.copy(CASES / "ifdft_wanted.txt", tmp_path / "if_rf.txt")
    shutil.copy(CASES / "ifdft_image.txt", tmp_path / "if_lo.txt")
    ifdft.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["cg_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(out["lo_rejection_db"]) == pytest.approx(20 * math.log10(20), abs=0.15)


def test_rejection_sign_follows_the_records(tmp_path, capsys):
    shutil.copy(CASES / "ifdft_image.txt", tmp_path / "if_rf.txt")
    shutil.copy(CASES / "ifdft_wanted.txt", tmp_path / "if_lo.txt")
    ifdft.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["lo_rejection_db"]) == pytest.approx(-20 * math.log10(20), abs=0.15)


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "ifdft_wanted.txt", tmp_path / "if_rf.txt")
    with pytest.raises(ifdft.MeasurementError, match="no such file"):
        ifdft.main(str(tmp_path))


def test_garbled_record_fails():
    with pytest.raises(ifdft.MeasurementError, match="not a number"):
        ifdft.read_wrdata(CASES / "ifdft_garbled.txt")


def test_short_record_fails():
    time, value = ifdft.read_wrdata(CASES / "ifdft_short.txt")
    with pytest.raises(ifdft.MeasurementError, match="shorter"):
        ifdft.bin_amplitude(time, value, 10e6)
