"""The orl_stop bench's figures against a stand-in circuit with known gains and hold and resume delays."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, **params):
    values = dict(ga=20.5, gb=20.3, el=0.003, eh=-0.002, hd=1.6e-6, rd=5e-9, chop_ok=1, run_ok=1, hold_ok=1)
    values.update(params)
    deck = (ROOT / "tb" / "orl_stop.sp").read_text()
    deck = deck.replace(".include circuit/thasense.spice", f".include {ROOT / 'tests/cases/orl_stop_fake_dut.spice'}")
    deck = deck.replace(".include tb/", f".include {ROOT / 'tb'}/")
    title, rest = deck.split("\n", 1)
    lines = [".param vdd=1.8 vcm=1.15"] + [f".param {name}={value!r}" for name, value in values.items()]
    path = tmp_path / "orl_stop_fake.sp"
    path.write_text(title + "\n" + "\n".join(lines) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return dict(re.findall(r"^(orl_stop_\w+) = (\S+)$", result.stdout, re.MULTILINE))


@pytest.mark.parametrize("el, eh", [(0.003, -0.002), (-0.004, 0.001), (-0.25, -0.23)])
def test_known_gain_errors(tmp_path, el, eh):
    figures = run_bench(tmp_path, el=el, eh=eh)
    assert float(figures["orl_stop_low_gain_pct"]) == pytest.approx(el * 100, abs=0.005)
    assert float(figures["orl_stop_high_gain_pct"]) == pytest.approx(eh * 100, abs=0.005)
    assert float(figures["orl_stop_gain_held_a"]) == pytest.approx(20.5, rel=1e-4)
    assert float(figures["orl_stop_gain_held_b"]) == pytest.approx(20.3, rel=1e-4)


@pytest.mark.parametrize("hd, rd", [(1.6e-6, 5e-9), (0.9e-6, 0.2e-6), (2.5e-6, 20e-9)])
def test_known_hold_and_resume_delays(tmp_path, hd, rd):
    figures = run_bench(tmp_path, hd=hd, rd=rd)
    for side in ("low", "high"):
        assert float(figures[f"orl_stop_hold_{side}_us"]) == pytest.approx(hd * 1e6, abs=0.003)
        # PH crosses mid-swing half its 1 ns edge after the edge starts
        assert float(figures[f"orl_stop_resume_{side}_us"]) == pytest.approx(rd * 1e6 - 0.0005, abs=0.002)


def test_no_hold_gives_no_delays_but_the_gain_errors(tmp_path):
    figures = run_bench(tmp_path, hold_ok=0, el=-0.25)
    assert figures["orl_stop_hold_low_us"] == "failed"
    assert figures["orl_stop_resume_high_us"] == "failed"
    # RUNE never falls, so the stand-in's stopped gain is its held gain
    assert float(figures["orl_stop_low_gain_pct"]) == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("fault", [{"chop_ok": 0}, {"run_ok": 0}, {"ga": 0.5, "gb": 0.5}])
def test_stalled_chopper_run_or_gain_gives_no_figure(tmp_path, fault):
    figures = run_bench(tmp_path, **fault)
    assert figures.get("orl_stop_low_gain_pct") == "failed"
    assert figures.get("orl_stop_high_gain_pct") == "failed"
