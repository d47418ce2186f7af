"""The orl bench's figures against a stand-in circuit with a known residual, correction and settling."""

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
START, HOLD, RELEASE = 7.5e-6, 29.5e-6, 6e-6


def run_bench(tmp_path, **params):
    values = dict(resid=0.2e-3, raw=10e-3, unchopped=0.1e-3, gain=20.0, tau=3e-6, chop_ok=1, run_ok=1, reset_max=1.75)
    values.update(params)
    deck = (ROOT / "tb" / "orl.sp").read_text()
    deck = deck.replace(".include circuit/thasense.spice", f".include {ROOT / 'tests/cases/orl_fake_dut.spice'}")
    deck = deck.replace(".include tb/", f".include {ROOT / 'tb'}/")
    title, rest = deck.split("\n", 1)
    lines = [".param vdd=1.8 vcm=1.15"] + [f".param {name}={value!r}" for name, value in values.items()]
    path = tmp_path / "orl_fake.sp"
    path.write_text(title + "\n" + "\n".join(lines) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(orl_\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def expected_settle_us(resid, raw, tau):
    corr = raw - resid

    def vd(t):
        t = min(t, HOLD)
        return 0.0 if t < START else -10 * corr * (1 - math.exp(-(t - START) / tau)) / (1 - math.exp(-22e-6 / tau))

    final, settled = vd(HOLD), None
    for n in range(22):
        t = 6.49e-6 + n * 1e-6
        left = resid + (final - vd(t)) / (final - vd(0.0)) * corr
        if abs(left * 1e3) > 0.5:
            settled = None
        elif settled is None:
            settled = t
    return None if settled is None else (settled - RELEASE) * 1e6


# raw offsets of 45 mV and more, and 30 mV at a gain of 11, clip the reset level of one
# phase at zero input; up to 100 mV is the loop's range
@pytest.mark.parametrize("resid, raw, gain, tau", [(0.2e-3, 10e-3, 20.0, 3e-6), (-0.2e-3, -10e-3, 20.0, 3e-6),
                                                   (0.3e-3, -20e-3, 20.0, 1.5e-6), (-0.1e-3, 45e-3, 20.0, 2e-6),
                                                   (0.1e-3, -45e-3, 20.0, 2.5e-6), (0.25e-3, 15e-3, 11.0, 3e-6),
                                                   (-0.25e-3, 30e-3, 11.0, 3e-6), (-0.2e-3, 80e-3, 20.0, 2.5e-6),
                                                   (0.2e-3, -100e-3, 20.0, 3e-6), (0.1e-3, 100e-3, 11.0, 3e-6),
                                                   (-0.1e-3, -70e-3, 11.0, 2e-6)])
def test_known_residual_and_settling(tmp_path, resid, raw, gain, tau):
    figures = run_bench(tmp_path, resid=resid, raw=raw, gain=gain, tau=tau)
    assert float(figures["orl_resid_mv"]) == pytest.approx(resid * 1e3, rel=0.01)
    assert float(figures["orl_raw_mv"]) == pytest.approx(raw * 1e3, rel=0.01)
    expected = expected_settle_us(resid, raw, tau)
    assert expected is not None and expected > 3
    assert float(figures["orl_settle_us"]) == pytest.approx(expected, abs=0.01)


def test_settling_scales_with_the_time_constant(tmp_path):
    slow = float(run_bench(tmp_path, tau=3e-6)["orl_settle_us"])
    fast = float(run_bench(tmp_path, tau=1.5e-6)["orl_settle_us"])
    # both start 1.5 us after the release; the one-period sampling leaves up to 1 us
    assert abs((slow - 1.5) - 2 * (fast - 1.5)) <= 1.01


def test_residual_above_budget_gives_no_settling_time(tmp_path):
    figures = run_bench(tmp_path, resid=0.6e-3)
    assert float(figures["orl_resid_mv"]) == pytest.approx(0.6, rel=0.01)
    assert figures["orl_settle_us"] == "failed"


@pytest.mark.parametrize("fault", [{"chop_ok": 0}, {"run_ok": 0}, {"gain": 0.5}])
def test_stalled_chopper_run_or_gain_gives_no_figure(tmp_path, fault):
    figures = run_bench(tmp_path, **fault)
    assert figures.get("orl_resid_mv") == "failed"
    assert figures.get("orl_settle_us") == "failed"


@pytest.mark.parametrize("reset_max", [0.65, 0.5])
def test_servo_that_cannot_reach_its_level_gives_no_raw_offset_or_settling(tmp_path, reset_max):
    figures = run_bench(tmp_path, raw=60e-3, reset_max=reset_max)
    assert float(figures["orl_resid_mv"]) == pytest.approx(0.2, rel=0.01)
    assert "orl_raw_mv" not in figures
    assert figures["orl_settle_us"] == "failed"
