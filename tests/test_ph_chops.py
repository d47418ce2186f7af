"""The PH check that every chopped bench includes (tb/ph_chops.inc)."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ph_chops.sp"

# window 2 to 10 us, eight periods; rising edges near k us + 2.5 ns
SOURCES = {
    "chops": "pulse(0 1.8 2n 1n 1n 499n 1u)",
    "stalled_low": "dc 0",
    "stalled_high": "dc 1.8",
    "skips_one_period": "pwl(0 0 " + " ".join(
        f"{k}.002u 0 {k}.003u 1.8 {k}.502u 1.8 {k}.503u 0" for k in range(0, 12) if k != 5) + ")",
    "runt_pulse": "pwl(0 0 " + " ".join(
        f"{k}.002u 0 {k}.003u 1.8 {k}.502u 1.8 {k}.503u 0" + (f" {k}.700u 0 {k}.701u 1.8 {k}.702u 1.8 {k}.703u 0" if k == 6 else "")
        for k in range(0, 12)) + ")",
    "duty_30_percent": "pulse(0 1.8 2n 1n 1n 299n 1u)",
}


def run_check(tmp_path, source):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "ph_chops.sp"
    deck.write_text(DECK.read_text().replace("PH_SOURCE", source).replace(
        "../../tb/ph_chops.inc", str(ROOT / "tb" / "ph_chops.inc")))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(ph_\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert "ph_chops" in figures, result.stdout[-2000:]
    return figures


def test_clean_chopping_passes(tmp_path):
    figures = run_check(tmp_path, SOURCES["chops"])
    assert float(figures["ph_chops"]) == 1
    assert float(figures["ph_edges"]) == 8
    assert abs(float(figures["ph_duty"]) - 0.5) < 0.002


@pytest.mark.parametrize("case", ["stalled_low", "stalled_high", "skips_one_period",
                                  "runt_pulse", "duty_30_percent"])
def test_broken_chopping_fails(tmp_path, case):
    figures = run_check(tmp_path, SOURCES[case])
    assert float(figures["ph_chops"]) == 0, figures
