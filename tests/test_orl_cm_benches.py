"""The orl_cm and orl_noreset benches' figures against a stand-in circuit with a known common mode,
integrator difference and residual."""

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CM_TIMES = dict(trun=7.5e-6, t0=28.5e-6, t1=61.5e-6, t2=74.5e-6)
NORESET_TIMES = dict(trun=12e-6, t0=11e-6, t1=91.5e-6, t2=104.5e-6)


def run_bench(tmp_path, bench, times, **params):
    values = dict(cm0=-0.006, cmc=-0.045, cmh=-0.05, sh=-500.0, vd0=0.1, vdc=0.1003, sd=20.0, tc=0.0,
                  resid=0.1e-3, gain=20.0, chop_ok=1, run_ok=1, ileak=0.0)
    values.update(times)
    values.update(params)
    deck = (ROOT / "tb" / f"{bench}.sp").read_text()
    deck = deck.replace(".include circuit/thasense.spice", f".include {ROOT / 'tests/cases/orl_cm_fake_dut.spice'}")
    deck = deck.replace(".include tb/", f".include {ROOT / 'tb'}/")
    # the leakage sources need nodes of the real orl; the stand-in has none
    deck = re.sub(r"^Ilk\d .*$", "", deck, flags=re.MULTILINE)
    title, rest = deck.split("\n", 1)
    lines = [".param vdd=1.8 vcm=1.15"] + [f".param {name}={value!r}" for name, value in values.items()]
    path = tmp_path / f"{bench}_fake.sp"
    path.write_text(title + "\n" + "\n".join(lines) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return dict(re.findall(r"^(orl_\w+) = (\S+)$", result.stdout, re.MULTILINE))


@pytest.mark.parametrize("cmc, sh, vdc, sd, resid", [(-0.045, -500.0, 0.1003, 20.0, 0.1e-3),
                                                     (0.034, 800.0, 0.0995, -40.0, -0.3e-3),
                                                     (0.3, 0.0, 0.1, 0.0, 0.6e-3)])
def test_orl_cm_known_figures(tmp_path, cmc, sh, vdc, sd, resid):
    figures = run_bench(tmp_path, "orl_cm", CM_TIMES, cmc=cmc, sh=sh, vdc=vdc, sd=sd, resid=resid)
    assert float(figures["orl_cm_start_mv"]) == pytest.approx(-6.0, abs=0.01)
    assert float(figures["orl_cm_leak_chop_mv"]) == pytest.approx(cmc * 1e3, abs=0.01)
    mid = (CM_TIMES["t1"] + CM_TIMES["t2"]) / 2
    assert float(figures["orl_cm_leak_hold_mv"]) == pytest.approx((-0.05 + sh * (74.25e-6 - mid)) * 1e3, abs=0.01)
    assert float(figures["orl_cm_hold_drift_mv"]) == pytest.approx(sh * 12e-6 * 1e3, abs=0.01)
    assert float(figures["orl_cm_vd_shift_mv"]) == pytest.approx((vdc - 0.1) * 1e3, abs=0.005)
    assert float(figures["orl_cm_vd_hold_drift_mv"]) == pytest.approx(sd * 12e-6 * 1e3, abs=0.005)
    assert float(figures["orl_cm_leak_resid_mv"]) == pytest.approx(resid * 1e3, rel=0.01)


@pytest.mark.parametrize("fault", [{"chop_ok": 0}, {"run_ok": 0}, {"gain": 0.5}])
def test_orl_cm_stalled_chopper_run_or_gain_gives_no_figure(tmp_path, fault):
    figures = run_bench(tmp_path, "orl_cm", CM_TIMES, **fault)
    assert figures.get("orl_cm_leak_chop_mv") == "failed"
    assert figures.get("orl_cm_leak_resid_mv") == "failed"
    assert "orl_cm_leak_hold_mv" not in figures


def expected_noreset(cm0, cmc, tc):
    def cm(t):
        return cm0 if t < 11e-6 else cmc + (cm0 - cmc) * math.exp(-(t - 11e-6) / tc)

    def avg(a, b, n=2000):
        return sum(cm(a + (b - a) * (k + 0.5) / n) for k in range(n)) / n

    t_out = 11e-6
    for k in range(11, 90):
        if abs(avg(k * 1e-6, (k + 1) * 1e-6)) > 20e-3:
            t_out = (k + 1) * 1e-6
    return avg(11e-6, 12e-6), avg(88e-6, 90e-6), (t_out - 11e-6) * 1e6


@pytest.mark.parametrize("cm0, cmc, tc", [(0.155, -0.004, 15e-6), (-0.12, 0.006, 8e-6), (0.15, 0.03, 10e-6),
                                          (0.01, 0.005, 5e-6)])
def test_orl_noreset_known_figures(tmp_path, cm0, cmc, tc):
    figures = run_bench(tmp_path, "orl_noreset", NORESET_TIMES, cm0=cm0, cmc=cmc, tc=tc, sh=0.0, sd=0.0,
                        resid=-0.2e-3)
    start, end, settle = expected_noreset(cm0, cmc, tc)
    assert float(figures["orl_noreset_cm_start_mv"]) == pytest.approx(start * 1e3, abs=0.05)
    assert float(figures["orl_noreset_cm_mv"]) == pytest.approx(end * 1e3, abs=0.05)
    assert float(figures["orl_noreset_cm_settle_us"]) == pytest.approx(settle, abs=1e-6)
    assert float(figures["orl_noreset_resid_mv"]) == pytest.approx(-0.2, rel=0.01)


@pytest.mark.parametrize("fault", [{"chop_ok": 0}, {"run_ok": 0}, {"gain": 0.5}])
def test_orl_noreset_stalled_chopper_run_or_gain_gives_no_figure(tmp_path, fault):
    figures = run_bench(tmp_path, "orl_noreset", NORESET_TIMES, tc=10e-6, **fault)
    assert figures.get("orl_noreset_cm_mv") == "failed"
    assert figures.get("orl_noreset_resid_mv") == "failed"
    assert figures.get("orl_noreset_cm_settle_us") == "failed"
