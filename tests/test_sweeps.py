import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402
import sweeps  # noqa: E402

CASES = Path(__file__).parent / "cases"


def point(name):
    return next(item for item in sweeps.points() if item.name == name)


def write_record(folder, amplitude, stop):
    time = np.arange(10e-9, stop + 0.1e-9, 5e-12)
    ifout = 0.4 + amplitude * np.sin(2 * np.pi * 10e6 * time + 0.3) + 0.2 * amplitude * np.cos(2 * np.pi * 20e6 * time)
    rf = 1e-3 * np.sin(2 * np.pi * 17.21e9 * time)
    np.savetxt(folder / "model_chain_tran.txt", np.column_stack([time, rf, ifout]),
               header="time v(xdut.rf) ifout", comments="")


# source amplitudes

def test_minus_50_dbm_is_a_2_mv_emf():
    assert sweeps.emf_volts(-50) == pytest.approx(2e-3, rel=1e-9)
    assert sweeps.emf_volts(-30) == pytest.approx(20e-3, rel=1e-9)
    assert datasheet_plots.available_volts(-50) == pytest.approx(1e-3, rel=1e-9)


def test_lo_drive_scales_the_0_dbm_value():
    assert sweeps.lo_volts(0) == 0.316
    assert sweeps.lo_volts(-6) == pytest.approx(0.1584, rel=1e-3)
    assert sweeps.lo_volts(3) == pytest.approx(0.4464, rel=1e-3)


def test_lo_keeps_the_if_at_10_mhz():
    assert sweeps.lo_hz(17.21e9) == pytest.approx(8.6e9, rel=1e-12)
    assert sweeps.lo_hz(17.10e9) == pytest.approx(8.545e9, rel=1e-12)


# decks

def test_deck_of_a_frequency_point():
    text = sweeps.deck_text(point("frequency_17.30"), "header.spice", "cells.spice")
    assert ".param arf=0.002 frf=1.73e+10 alo=0.316 flo=8.645e+09\n" in text
    assert "tran 5p 65.1n 10n 5p" in text
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]


def test_deck_of_a_power_point_has_a_whole_if_period():
    text = sweeps.deck_text(point("power_-30"), "header.spice", "cells.spice")
    assert ".param arf=0.02 frf=1.721e+10 alo=0.316 flo=8.6e+09\n" in text
    assert "tran 5p 115.1n 10n 5p" in text and "from=15n to=115n" in text
    assert "65.1n" not in text and "to=65n" not in text


def test_deck_of_an_lo_point():
    text = sweeps.deck_text(point("lo_+3"), "header.spice", "cells.spice")
    assert "alo=0.446" in text and "arf=0.002 " in text


# measurement

def test_half_period_fit_gives_gain(tmp_path):
    write_record(tmp_path, 31.6228e-3, 65.1e-9)
    amplitude, gain = sweeps.measure(point("lo_0"), str(tmp_path))
    assert amplitude == pytest.approx(31.6228e-3, rel=2e-3)
    assert gain == pytest.approx(30.0, abs=0.02)


def test_whole_period_bin_gives_gain_at_the_point_power(tmp_path):
    # 20 mV EMF is 10 mV available, so 100 mV of IF is 20 dB
    write_record(tmp_path, 0.1, 115.1e-9)
    amplitude, gain = sweeps.measure(point("power_-30"), str(tmp_path))
    assert amplitude == pytest.approx(0.1, rel=2e-3)
    assert gain == pytest.approx(20.0, abs=0.02)


def test_short_record_fails_the_whole_period(tmp_path):
    write_record(tmp_path, 0.1, 65.1e-9)
    with pytest.raises(sweeps.ifdft.MeasurementError):
        sweeps.measure(point("power_-30"), str(tmp_path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(sweeps.bench.BenchError):
        sweeps.measure(point("lo_0"), str(tmp_path))


def test_log_failures():
    assert sweeps.failure("Note: Starting source stepping\nWarning: source stepping failed\n") is None
    assert "Error" in sweeps.failure("Error: no such vector ifout\n")
    assert sweeps.failure("meas tran icc_bias failed!\n") is not None
    assert sweeps.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") is not None


# table

def test_table_reads_points_and_failures():
    rows = sweeps.read_table(CASES / "sweeps_good.csv")
    assert [row["name"] for row in rows] == ["frequency_17.10", "power_-25", "lo_-6"]
    assert rows[0]["cg_db"] == 30.0 and rows[0]["rf_ghz"] == 17.1
    assert math.isnan(rows[1]["if_mv"]) and rows[1]["status"].startswith("failed")


def test_table_round_trip(tmp_path):
    rows = [{**sweeps.describe(point("lo_0")), "if_mv": "31.6228", "cg_db": "30.000", "cpu_s": "200", "status": "ok"},
            {**sweeps.describe(point("power_-25")), "if_mv": "", "cg_db": "", "cpu_s": "",
             "status": "failed: measure failed: window, too short"}]
    sweeps.write_table(tmp_path / "table.csv", rows, "# commit 0123456789ab, run 2000-01-01 00:00 UTC")
    back = sweeps.read_table(tmp_path / "table.csv")
    assert back[0]["if_mv"] == 31.6228 and back[0]["arf_mv"] == 2.0
    assert back[1]["status"] == "failed: measure failed: window, too short"


@pytest.mark.parametrize("case", ["sweeps_garbled.csv", "sweeps_short_row.csv", "sweeps_bad_status.csv"])
def test_malformed_table_fails(case):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(CASES / case)


def test_table_without_generated_line_fails(tmp_path):
    lines = (CASES / "sweeps_good.csv").read_text().splitlines()[1:]
    (tmp_path / "table.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweeps.SweepError, match="generated-by"):
        sweeps.read_table(tmp_path / "table.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(tmp_path / "none.csv")


# intercept lines

def test_lines_meet_at_the_ip3():
    fundamental, third = datasheet_plots.intercept_lines(30.0, 0.05, [0.05, 0.005])
    assert third[0] == pytest.approx(fundamental[0], rel=1e-12)
    assert 20 * math.log10(fundamental[1] / third[1]) == pytest.approx(40.0, abs=1e-9)
    assert fundamental[1] == pytest.approx(0.15, rel=1e-12)


def test_compression_peaks_below_the_ip3():
    ip3 = 0.05
    span = datasheet_plots.compressed_span(ip3)
    cubic = [a * (1 - a ** 2 / ip3 ** 2) for a in (0.99 * span, span, 1.01 * span)]
    assert cubic[1] > cubic[0] and cubic[1] > cubic[2]


def test_run_label_from_the_comment_line():
    comment = (CASES / "sweeps_good.csv").read_text().splitlines()[1]
    assert datasheet_plots.run_label(comment) == "commit 0123456789ab, 2000-01-01"
    with pytest.raises(sweeps.SweepError):
        datasheet_plots.run_label("# commit, sometime")
