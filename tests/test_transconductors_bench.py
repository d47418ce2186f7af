"""The transconductors bench's own figures against stand-in blocks with known answers."""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from spicedeck import ROOT, kit_header, number, run_deck  # noqa: E402

STUB = ROOT / "tests" / "cases" / "transconductors_stub.spice"


def run_bench(tmp_path, temp=27, vdd=1.8, vcm=1.15, **params):
    header = kit_header("transconductors bench on stand-in blocks", temp)
    header += [f".param vdd={vdd} vcm={vcm}", f".include {STUB}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    body = (ROOT / "tb" / "transconductors.sp").read_text().splitlines()[1:]
    body = [line for line in body if not re.match(r"\.include\s+circuit/", line)]
    return run_deck(tmp_path, header + body)


def test_degeneration_and_supply_drift(kit, tmp_path):
    figures = run_bench(tmp_path)
    # ideal pairs and tails: x = gm*R/2, so x1/x2 = 600u/500u up to R1/R2
    assert number(figures, "x_ratio_1v8") == pytest.approx(1.2, rel=0.01)
    r2 = number(figures, "r2_kohm") * 1e3
    assert number(figures, "x1_1v8") == pytest.approx(600e-6 * r2 / 2, rel=0.01)
    assert number(figures, "x2_1v8") == pytest.approx(500e-6 * r2 / 2, rel=0.01)
    # gm_in moves by 0.1 per volt of VDD, gm_fb not at all
    assert number(figures, "x_ratio_drift_1v62_pct") == pytest.approx(-1.8, abs=0.05)
    assert number(figures, "x_ratio_drift_1v98_pct") == pytest.approx(1.8, abs=0.05)
    assert abs(number(figures, "gm_in_cm_pct")) < 0.01
    assert abs(number(figures, "tau_in_ns")) < 0.05
    assert abs(number(figures, "tau_fb_ns")) < 0.05


def test_drift_from_the_trim_point(kit, tmp_path):
    figures = run_bench(tmp_path, temp=100, vdd=1.98, vcm=1.3)
    # x1 carries (1 + 0.1*0.18)*(1 - 0.001*73); R1 and R2 drift alike
    expected = ((1 + 0.1 * 0.18) * (1 - 0.001 * 73) - 1) * 100
    assert number(figures, "x_ratio_drift_trim_pct") == pytest.approx(expected, abs=0.1)


def test_tail_conductance_counts_in_x(kit, tmp_path):
    figures = run_bench(tmp_path, ktin=0, gtail=2e-6)
    r = number(figures, "r2_kohm") * 1e3
    big_g = 2 / r + 2e-6
    a = 600e-6 * big_g / (600e-6 + big_g) * r / 2
    assert number(figures, "x1_1v8") == pytest.approx(a / (1 - a), rel=0.01)


def test_no_figure_when_x_is_undefined(kit, tmp_path):
    # a cross current makes Gm*R/2 exceed 1, which no degenerated pair can give
    figures = run_bench(tmp_path, gx=50e-6)
    assert figures.get("x_ratio_drift_1v62_pct") == "failed"
    assert figures.get("x_ratio_drift_1v98_pct") == "failed"
    assert figures.get("x_ratio_drift_trim_pct") == "failed"


def run_real(tmp_path, name, deck_body, temp=27, vdd=1.62, vcm=1.15):
    header = kit_header(f"transconductors bench on the real blocks: {name}", temp)
    header += [f".param vdd={vdd} vcm={vcm}"]
    body = [re.sub(r"^\.include\s+(circuit/\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in deck_body]
    return run_deck(tmp_path, header + body, name)


def bench_body(replace=None):
    text = (ROOT / "tb" / "transconductors.sp").read_text()
    if replace:
        old, new = replace
        assert old in text, old
        text = text.replace(old, new)
    return text.splitlines()[1:]


# V_DS - V_DSAT read on the blocks' own devices, which the bench may not use
# because an extracted netlist renames them
PROBE = """
.control
set num_threads=1
alter VCM dc=1.0
alter VD dc=25m
op
let in_b = @m.xgmin.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xgmin.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let in_c = @m.xgmin.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xgmin.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let in_p = @m.xgmin.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xgmin.xm2.msky130_fd_pr__nfet_01v8[vdsat]
print in_b in_c in_p
alter VCM dc=1.15
foreach level 1 2
  if $level = 1
    alter VRS dc=0.325
    alter VD dc=25m
  else
    alter VRS dc=0.3
    alter VD dc=-5m
  end
  op
  let fb_b = abs(@m.xgmfb.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgmfb.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
  let fb_c = abs(@m.xgmfb.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgmfb.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
  let fb_p = abs(@m.xgmfb.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgmfb.xm1.msky130_fd_pr__pfet_01v8[vdsat])
  echo "fb_b_$level = $&fb_b"
  echo "fb_c_$level = $&fb_c"
  echo "fb_p_$level = $&fb_p"
end
.endc
.end
"""


def probe_body():
    lines = bench_body()
    return lines[:lines.index(".control")] + PROBE.splitlines()


def test_stack_margins_are_those_of_the_block_devices(kit, tmp_path):
    figures = run_real(tmp_path, "bench", bench_body())
    truth = run_real(tmp_path, "probe", probe_body())
    for side, name in (("b", "bottom"), ("c", "cascode"), ("p", "pair")):
        expected = number(truth, f"in_{side}") * 1e3
        assert number(figures, f"gm_in_margin_{name}_mv") == pytest.approx(expected, abs=1.0)
        expected = min(number(truth, f"fb_{side}_1"), number(truth, f"fb_{side}_2")) * 1e3
        assert number(figures, f"gm_fb_margin_{name}_mv") == pytest.approx(expected, abs=1.0)
    # the tightest devices at 1.62 V sit in the tens of mV, not at zero or at the rail
    assert 20 < number(figures, "gm_fb_margin_bottom_mv") < 200


@pytest.mark.parametrize("old, new, figure", [
    ("XQPB pt1 pbs vdd vdd sky130_fd_pr__pfet_01v8 W=312", "XQPB pt1 pbs vdd vdd sky130_fd_pr__pfet_01v8 W=624",
     "gm_fb_margin_bottom_mv"),
    ("XQPP pd1 yp ps1 ps1", "XQPP ps1 yp pd1 pd1", "gm_fb_margin_pair_mv"),
    ("XQNC ns2 ng2 nt2 0 sky130_fd_pr__nfet_01v8 W=30", "XQNC ns2 ng2 nt2 0 sky130_fd_pr__nfet_01v8 W=60",
     "gm_in_margin_cascode_mv"),
])
def test_no_margin_from_a_copy_that_misses_the_branch_current(kit, tmp_path, old, new, figure):
    figures = run_real(tmp_path, "wrong_copy", bench_body((old, new)))
    assert figures.get(figure) == "failed"


def test_no_margin_without_transistor_stacks(kit, tmp_path):
    figures = run_bench(tmp_path)
    for name in ("gm_in_margin_bottom_mv", "gm_fb_margin_bottom_mv", "gm_fb_margin_pair_mv"):
        assert figures.get(name) == "failed"
