import io
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import supply_rejection  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "supply_ripple_run"


def figures(folder, capsys):
    supply_rejection.print_run(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def copy_run(folder, scale_differential=1.0):
    """The case run under a signoff-like folder, its IF differential scaled."""
    folder.mkdir(parents=True)
    for path in RUN.iterdir():
        shutil.copy(path, folder / path.name)
    if scale_differential != 1.0:
        for path in folder.glob("tran*.txt"):
            lines = path.read_text().splitlines()
            names = lines[0].split()
            positive, negative = names.index("v(if_p)"), names.index("v(if_n)")
            rows = []
            for line in lines[1:]:
                values = [float(field) for field in line.split()]
                middle = (values[positive] + values[negative]) / 2
                half = (values[positive] - values[negative]) / 2 * scale_differential
                values[positive], values[negative] = middle + half, middle - half
                rows.append(" ".join(f"{value:.9e}" for value in values))
            path.write_text("\n".join([lines[0]] + rows) + "\n")


# one record

def test_fit_of_a_known_tone_on_drift():
    time = np.sort(np.random.default_rng(1).uniform(0, 3e-6, 500))
    value = 0.7 + 2e-3 * time / 3e-6 + 0.05 * np.cos(2 * np.pi * 1e6 * time + 0.4)
    phasor, mean = supply_rejection.tone_fit(time, value, 1e6)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)
    assert mean == pytest.approx(0.7 + 2e-3 * 2 / 3, rel=1e-5)


def test_fit_of_a_record_shorter_than_two_periods_fails():
    time = np.linspace(0, 1.5e-6, 300)
    with pytest.raises(supply_rejection.RippleError, match="shorter than 2 periods"):
        supply_rejection.tone_fit(time, np.cos(2 * np.pi * 1e6 * time), 1e6)


def test_transfers_of_the_case_record():
    time, columns = supply_rejection.read_table(RUN / "tran3.txt")
    found = supply_rejection.tone_transfers(time, columns, 1e6)
    # if_p above if_n in phase with vcc gives a positive real transfer
    assert found["if_diff"].real == pytest.approx(0.005, rel=1e-3)
    assert abs(found["if_diff"].imag) < 1e-5
    assert found["if_cm"] == pytest.approx(0.2 * np.exp(0.5j), rel=1e-3)
    assert found["hold"] == pytest.approx(0.8, rel=1e-3)
    assert found["ib_lna"] == pytest.approx(0.02, rel=1e-3)
    assert found["icc_tia"] == pytest.approx(0.1, rel=1e-3)
    assert found["ptat_core"] == pytest.approx(0.01, rel=1e-3)


# a run's figures

def test_band_figures_of_the_case_run(capsys):
    found = figures(RUN, capsys)
    assert found["if_diff_db_10k_100k"] == pytest.approx(20 * math.log10(0.002), abs=0.02)
    assert found["bias_db_1m_10m"] == pytest.approx(20 * math.log10(0.02), abs=0.02)
    assert found["hold_db_10m_20m"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    # the IF error sets the limit below 20 MHz, the TIA supply current at 20 MHz
    assert found["limit_mv_10k_100k"] == pytest.approx(50, rel=2e-3)
    assert found["limit_mv_100k_1m"] == pytest.approx(20, rel=2e-3)
    assert found["limit_mv_1m_10m"] == pytest.approx(10, rel=2e-3)
    assert found["limit_mv_10m_20m"] == pytest.approx(2.5, rel=2e-3)
    assert found["check_if_diff_lo_off_db"] == pytest.approx(20 * math.log10(0.02), abs=0.02)
    assert found["check_if_diff_lo_on_db"] == pytest.approx(20 * math.log10(0.03), abs=0.02)


def test_band_worst_in_either_order():
    frequency = np.array([1e4, 3e4, 1e5, 3e5])
    rising = np.array([0.1, 0.2, 0.3, 0.9])
    assert supply_rejection.band_worst(frequency, rising, 1e4, 1e5) == 0.3
    assert supply_rejection.band_worst(frequency, rising[::-1], 1e4, 1e5) == 0.9
    with pytest.raises(supply_rejection.RippleError, match="no tone"):
        supply_rejection.band_worst(frequency, rising, 1e6, 1e7)


def test_limit_takes_the_tighter_criterion_in_either_order():
    result = {name: np.array([0.001, 0.001]) for name in supply_rejection.QUANTITIES}
    result["if_diff"] = np.array([0.01, 1e-4])
    result["icc_lo"] = np.array([0.001, 0.5])
    limit = supply_rejection.ripple_limit(result)
    assert limit == pytest.approx([0.01, 0.02])
    result["icc_lo"] = np.array([0.5, 0.001])
    result["if_diff"] = np.array([1e-4, 0.01])
    assert supply_rejection.ripple_limit(result) == pytest.approx([0.02, 0.01])


# the make target's collection

def test_collect_keeps_the_smallest_limit_over_runs(tmp_path):
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        root = tmp_path / f"order_{first}"
        copy_run(root / "tt-0-0/spec/supply_ripple/tt_lo_check_0.0", first)
        copy_run(root / "tt-2-1/spec/supply_ripple/tt_lo_check_1.0_sample_1", second)
        table = root / "table.csv"
        limits = supply_rejection.collect(root, table, out=io.StringIO())
        assert limits["10k_100k"] == pytest.approx(25, rel=2e-3)
        assert limits["10m_20m"] == pytest.approx(2.5, rel=2e-3)
        lines = table.read_text().splitlines()
        assert lines[0].startswith("# commit ")
        assert lines[2].startswith("tt,nominal,10000,")
        assert lines[7].startswith("tt,1,10000,")


def test_run_names():
    assert supply_rejection.run_name("x/tt_lo_check_0.0") == ("tt", "nominal")
    assert supply_rejection.run_name("x/fast_lo_check_1.0_sample_2") == ("fast", "2")
    assert supply_rejection.run_name("x/fast_sample_1") == ("fast", "1")
    with pytest.raises(supply_rejection.RippleError):
        supply_rejection.run_name("x/Tt sample")


# bad inputs

def test_garbled_table_fails(tmp_path):
    lines = (RUN / "tran1.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "tran1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(supply_rejection.RippleError, match="not a number"):
        supply_rejection.read_table(tmp_path / "tran1.txt")


def test_table_without_a_current_fails(tmp_path):
    lines = (RUN / "tran1.txt").read_text().splitlines()
    (tmp_path / "tran1.txt").write_text("\n".join([lines[0].replace("i(vtia_pin)", "i(vother)")] + lines[1:]) + "\n")
    with pytest.raises(supply_rejection.RippleError, match=r"no i\(vtia_pin\)"):
        supply_rejection.read_table(tmp_path / "tran1.txt")


def test_garbled_tones_fail(tmp_path):
    (tmp_path / "tones.txt").write_text("1 10000\n2 twenty\n")
    with pytest.raises(supply_rejection.RippleError, match="expected a record number"):
        supply_rejection.read_tones(tmp_path / "tones.txt")
    (tmp_path / "tones.txt").write_text("1 20000\n2 10000\n")
    with pytest.raises(supply_rejection.RippleError, match="do not rise"):
        supply_rejection.read_tones(tmp_path / "tones.txt")


def test_missing_record_fails_the_script(tmp_path, monkeypatch, capsys):
    copy_run(tmp_path / "run")
    (tmp_path / "run/tran4.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert supply_rejection.main([]) == 1
    assert "tran4.txt: no such file" in capsys.readouterr().err


def test_a_second_run_of_the_same_sample_fails(tmp_path):
    copy_run(tmp_path / "tt-0-0/spec/supply_ripple/tt_lo_check_0.0")
    copy_run(tmp_path / "tt-2-1/spec/supply_ripple/tt_lo_check_1.0")
    with pytest.raises(supply_rejection.RippleError, match="a second run at tt, nominal"):
        supply_rejection.collect(tmp_path, tmp_path / "table.csv", out=io.StringIO())
