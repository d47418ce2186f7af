"""The chopped benches' clock (tb/clock.spice): period, duty and edge times, and the
repeat over a whole bench's span."""

import shutil

import pytest

from spicedeck import ROOT, number, run_deck


def clock_figures(tmp_path, amp=1.8):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = ["* chop clock check", f".include {ROOT / 'tb' / 'clock.spice'}",
             f"Xclk clk chop_clock amp={amp}", "Rl clk 0 1meg", ".control",
             "tran 1n 41u", f"let half = {amp}/2",
             "meas tran rise1 when v(clk)=half rise=1",
             "meas tran fall1 when v(clk)=half fall=1",
             "meas tran rise40 when v(clk)=half rise=40",
             "meas tran duty avg v(clk) from=20u to=40u",
             "meas tran top max v(clk) from=30u to=31u",
             'echo "rise1 = $&rise1"', 'echo "fall1 = $&fall1"', 'echo "rise40 = $&rise40"',
             'echo "duty = $&duty"', 'echo "top = $&top"', ".endc", ".end"]
    return run_deck(tmp_path, lines, "clock")


def test_edges_period_and_duty(tmp_path):
    figures = clock_figures(tmp_path)
    # low at 0, 1 ns edges: the 50% points at 0.5 ns and 500.5 ns
    assert number(figures, "rise1") == pytest.approx(0.5e-9, abs=0.05e-9)
    assert number(figures, "fall1") == pytest.approx(500.5e-9, abs=0.05e-9)
    # repeats every 1 us for the whole span
    assert number(figures, "rise40") == pytest.approx(39.0005e-6, abs=0.1e-9)
    assert number(figures, "duty") / 1.8 == pytest.approx(0.5, abs=0.002)


def test_amplitude_follows_its_parameter(tmp_path):
    figures = clock_figures(tmp_path, amp=1.62)
    assert number(figures, "top") == pytest.approx(1.62, abs=1e-6)
