import math
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import two_tone  # noqa: E402
from benches import ifdft  # noqa: E402

CASES = Path(__file__).parent / "cases"

# the cubic of tests/cases/two_tone_cases.py, y = x - c x^3, and its IP3 in dBm available
CUBIC = 4000 / 3
IIP3_DBM = 10 * math.log10(4 / (3 * CUBIC) / (2 * 50) / 1e-3)


def measured_runs(order=(-40, -35)):
    runs = [two_tone.Run("single_m50", (two_tone.SINGLE,), -50.0)]
    runs[0].bins = two_tone.measure(CASES / "two_tone_single.txt")
    for level in order:
        run = two_tone.Run(f"two_tone_m{-level}", two_tone.TONES, float(level))
        run.bins = two_tone.measure(CASES / f"two_tone_m{-level}.txt")
        runs.append(run)
    return runs


# levels and bins

def test_source_levels():
    assert two_tone.emf(-50) == pytest.approx(2e-3, rel=1e-9)
    assert two_tone.emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert two_tone.available_dbm(1e-3) == pytest.approx(-50, abs=1e-9)


def test_frequency_plan():
    assert two_tone.FUNDAMENTALS == (30e6, 50e6)
    assert (two_tone.LOWER_PRODUCT, two_tone.UPPER_PRODUCT) == (10e6, 70e6)
    assert two_tone.SINGLE_IF == 10e6
    assert two_tone.BINS == (10e6, 20e6, 30e6, 50e6, 70e6)


def test_bins_of_the_cubic():
    bins = two_tone.measure(CASES / "two_tone_m40.txt")
    tone = math.sqrt(2 * 50 * 1e-7)
    product = 0.75 * CUBIC * tone ** 3
    assert bins[10e6] == pytest.approx(100 * product, rel=1e-3)
    assert bins[70e6] == pytest.approx(10 * product, rel=1e-3)
    assert bins[30e6] == pytest.approx(50 * tone * (1 - 2.25 * CUBIC * tone ** 2), rel=1e-3)
    assert bins[50e6] == pytest.approx(25 * tone * (1 - 2.25 * CUBIC * tone ** 2), rel=1e-3)
    assert bins[20e6] < 1e-6


# IIP3

def test_cubic_gives_back_its_iip3():
    summary = two_tone.evaluate(measured_runs())
    assert summary.failures == []
    assert summary.gain_db == pytest.approx(40.0, abs=0.02)
    assert [level.level_dbm for level in summary.levels] == [-40, -35]
    for level in summary.levels:
        assert level.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.1)
    assert summary.slopes["product at 10 MHz"] == pytest.approx(3.0, abs=0.01)


def test_level_order_does_not_change_slopes():
    forward = two_tone.evaluate(measured_runs((-40, -35))).slopes
    backward = two_tone.evaluate(measured_runs((-35, -40))).slopes
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward["fundamental at 30 MHz"] < 1.0 < forward["product at 10 MHz"]


def test_ip3_from_product():
    gain = 40.0
    tone = 3.1623e-3
    referred = tone ** 3 / 0.1 ** 2
    assert two_tone.ip3_amplitude(tone, gain * referred, gain) == pytest.approx(0.1, rel=1e-9)
    assert two_tone.ip3_amplitude(tone, 4 * gain * referred, gain) == pytest.approx(0.05, rel=1e-9)


def test_ip3_of_a_missing_product_fails():
    with pytest.raises(two_tone.TwoToneError):
        two_tone.ip3_amplitude(1e-3, 0.0, 100.0)
    with pytest.raises(two_tone.TwoToneError):
        two_tone.ip3_amplitude(1e-3, 1e-5, -100.0)


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(ifdft.MeasurementError, match="no such file"):
        two_tone.measure(tmp_path / "two_tone_if.txt")


def test_garbled_record_fails():
    with pytest.raises(ifdft.MeasurementError, match="not a number"):
        two_tone.measure(CASES / "two_tone_garbled.txt")


def test_record_starting_late_fails():
    with pytest.raises(ifdft.MeasurementError, match="shorter"):
        two_tone.measure(CASES / "two_tone_late.txt")


def test_record_cut_short_fails():
    with pytest.raises(ifdft.MeasurementError, match="outside the record"):
        two_tone.measure(CASES / "two_tone_cut.txt")


# decks and logs

def test_configure_sets_each_parameter_once():
    text = "title\n.param arf1=6.32m arf2=6.32m frf1=17.23g\n"
    result = two_tone.configure(text, {"arf1": 2e-3, "frf1": 17.21e9})
    assert result.splitlines()[1] == ".param arf1=0.002 arf2=6.32m frf1=1.721e+10"


def test_configure_unknown_or_repeated_parameter_fails():
    with pytest.raises(two_tone.TwoToneError, match="0 times"):
        two_tone.configure("title\n.param arf1=1m\n", {"arf": 1e-3})
    with pytest.raises(two_tone.TwoToneError, match="2 times"):
        two_tone.configure("title\n.param arf1=1m\n.param arf1=2m\n", {"arf1": 1e-3})


def test_deck_takes_every_run_parameter():
    text = two_tone.DECK.read_text()
    for run in two_tone.plan():
        two_tone.configure(text, run.parameters())


def test_stepping_warnings_pass():
    log = (CASES / "two_tone_good.log").read_text()
    assert two_tone.check_log(log, 0) is None


@pytest.mark.parametrize("line", [
    "Error: measure  icc_bias  avg(TRIG) : no such vector as 'i(vbias_pin)'",
    " meas tran icc_bias avg i(vbias_pin) from=15n to=115n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-19: trouble with node xdut.rf",
    "error: bias cell draws -1.2e-05 A, the receiver is not biased",
    "OSDI(debug) n.xWarning: True gmin stepping failedError: no convergence",
])
def test_failures_in_the_log_are_found(line):
    log = (CASES / "two_tone_good.log").read_text() + line + "\n"
    assert two_tone.check_log(log, 0) is not None


def test_nonzero_exit_fails():
    assert "exited with 1" in two_tone.check_log((CASES / "two_tone_good.log").read_text(), 1)


# runs and the report

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_failed_run_is_recorded(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, f"cat {CASES / 'two_tone_good.log'}\necho ' meas tran icc_bias failed!'\n"
                           f"cp {CASES / 'two_tone_m40.txt'} two_tone_if.txt\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    run = two_tone.Run("two_tone_m40", two_tone.TONES, -40.0)
    two_tone.simulate(run, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert "failed!" in run.failure
    assert run.bins is None
    assert run.cpu_seconds is not None


def test_good_run_is_measured(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, f"cat {CASES / 'two_tone_good.log'}\ncp {CASES / 'two_tone_m40.txt'} two_tone_if.txt\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    run = two_tone.Run("two_tone_m40", two_tone.TONES, -40.0)
    two_tone.simulate(run, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert run.failure is None
    assert run.bins[10e6] > 0
    assert ".param arf1=0.00632455532 arf2=0.00632455532" in (tmp_path / "run" / "two_tone_m40.sp").read_text()


def test_stale_record_is_not_measured(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, f"cat {CASES / 'two_tone_good.log'}\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "two_tone_if.txt").write_text((CASES / "two_tone_m40.txt").read_text())
    run = two_tone.Run("two_tone_m40", two_tone.TONES, -40.0)
    two_tone.simulate(run, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert "no such file" in run.failure


def test_report_keeps_a_failed_level():
    runs = measured_runs()
    runs[2].bins, runs[2].failure = None, "ngspice exited with 1"
    summary = two_tone.evaluate(runs)
    text = two_tone.report(runs, summary, "header.spice", "cells.spice", date="today", commit="abc1234")
    assert text.startswith("# generated by tools/two_tone.py\n")
    assert "two_tone_m35: ngspice exited with 1" in text
    assert [level.level_dbm for level in summary.levels] == [-40]
    assert f"{summary.levels[0].iip3_dbm:.2f}" in text


def test_failed_single_tone_leaves_no_iip3():
    runs = measured_runs()
    runs[0].bins, runs[0].failure = None, "ngspice exited with 1"
    summary = two_tone.evaluate(runs)
    assert summary.gain_db is None and summary.levels == []
    assert any("no gain" in reason for _, reason in summary.failures)


def test_missing_netlist_is_recorded(tmp_path, monkeypatch):
    record = tmp_path / "two_tone_tt.txt"
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setattr(sys, "argv", ["two_tone.py", "--header", str(tmp_path / "header.spice"),
                                      "--netlist", str(tmp_path / "cells.spice"), "--userinit", str(tmp_path),
                                      "--out", str(tmp_path / "runs"), "--report", str(record)])
    assert two_tone.main() == 1
    text = record.read_text()
    assert "single_m50: not run" in text and "cells.spice: no such file" in text
    assert not (tmp_path / "runs").exists()
