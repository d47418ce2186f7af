"""The crossing line: rows met and missed from signoff sim's text, and FAILED wherever a figure is missing."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from crossings import summary  # noqa: E402

RUN = "chop_in_ron sf_cold: ron_1v0_ohm=812.78, ron_1v3_ohm=174.21, ron_ratio=4.6656"
MET = "row input_switch_resistance, met on the schematic: 812.778 Ohm (at most 1000) at sf_cold"
MISSED = "row input_switch_flatness, missed on the schematic: 4.665561 (at most 1.3) at sf_cold"
TAIL = "Not a sign-off. Schematic of chop_in, bias, gm_in; runs in build/crossings/x/spec"


def test_counts_met_and_missed_rows():
    line, ok = summary("chop_in_ron", "sf_cold", "\n".join([RUN, MET, MISSED, TAIL]))
    assert ok
    assert line.split()[:2] == ["chop_in_ron", "sf_cold"]
    assert "1 met, 1 missed (input_switch_flatness)" in line
    assert "FAILED" not in line


def test_names_every_missed_row_and_none_met():
    other = MET.replace("input_switch_resistance, met", "input_switch_resistance, missed")
    line, ok = summary("chop_in_ron", "sf_cold", "\n".join([RUN, MISSED, other]))
    assert ok
    assert "0 met, 2 missed (input_switch_flatness input_switch_resistance)" in line


def test_all_met():
    line, ok = summary("chop_in_ron", "sf_cold", "\n".join([RUN, MET, TAIL]))
    assert ok and line.endswith("1 met, 0 missed")


def test_failed_run_fails():
    broken = "chop_in_ron sf_cold: ngspice: Error: no such vector ron; see build/x/run.log"
    line, ok = summary("chop_in_ron", "sf_cold", "\n".join([broken, MET, TAIL]))
    assert not ok and "FAILED" in line


def test_one_failed_run_of_several_fails():
    good = "orl sf_cold_iraw_-3.7e-06: orl_resid_mv=-0.2, orl_settle_us=15"
    bad = "orl sf_cold_iraw_3.7e-06: the measure edge_t found nothing, and other figures rest on it"
    row = "row orl_residual_range, missed on the schematic: 0.7 mV (at most 0.5) at sf_cold_iraw_3.7e-06"
    line, ok = summary("orl", "sf_cold", "\n".join([good, bad, row]))
    assert not ok and "FAILED" in line and "orl_residual_range" in line


def test_row_without_figure_fails():
    unmeasured = "row orl_settling_range, not measured: no run gave orl_settle_us"
    good = "orl sf_cold_iraw_3.7e-06: orl_resid_mv=0.7, orl_settle_us=none"
    line, ok = summary("orl", "sf_cold", "\n".join([good, unmeasured]))
    assert not ok
    assert "FAILED, no figure for orl_settling_range" in line


def test_empty_or_garbled_log_fails():
    for text in ["", TAIL, "Traceback (most recent call last):\n  signoff: there is no corner sf_cold"]:
        line, ok = summary("chop_in_ron", "sf_cold", text)
        assert not ok and "FAILED" in line


def test_run_with_no_row_fails():
    line, ok = summary("chop_in_ron", "sf_cold", "\n".join([RUN, TAIL]))
    assert not ok and "FAILED" in line


def test_other_bench_lines_are_not_this_bench():
    line, ok = summary("orl", "sf_cold", "\n".join(["orl_stop sf_cold: orl_stop_low_gain_pct=0.1", MET]))
    assert not ok and "FAILED" in line
