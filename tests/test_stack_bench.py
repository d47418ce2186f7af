"""The stack bench's figures against the schematic's own device parameters."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from spicedeck import ROOT, kit_header, number, run_deck  # noqa: E402

NFET = "msky130_fd_pr__nfet_01v8"

# The schematic's own margins, read from the devices inside sum_mirror in both
# phases; the bench must give the same figures from its copies.
SCHEMATIC_MARGINS = f"""
set d12 = 1e30
set d34 = 1e30
set d6 = 1e30
set drep = 1e30
set d5 = -1e30
let ph = 0
while ph lt 2
  if ph = 1
    alter @vph[dc] = 1.8
    alter @gsv[gain] = -1m
  end
  op
  let w = min(v(el) - @m.xm.xm1.{NFET}[vdsat], v(er) - @m.xm.xm2.{NFET}[vdsat])
  let w = min($d12, 1000*w)
  set d12 = "$&w"
  let m3 = @m.xm.xm3.{NFET}[vds] - @m.xm.xm3.{NFET}[vdsat]
  let m3c = @m.xm.xm3c.{NFET}[vds] - @m.xm.xm3c.{NFET}[vdsat]
  let m4 = @m.xm.xm4.{NFET}[vds] - @m.xm.xm4.{NFET}[vdsat]
  let m4c = @m.xm.xm4c.{NFET}[vds] - @m.xm.xm4c.{NFET}[vdsat]
  let w = min($d34, 1000*min(min(m3, m3c), min(m4, m4c)))
  set d34 = "$&w"
  let w = min($d6, 1000*(@m.xm.xm6.{NFET}[vds] - @m.xm.xm6.{NFET}[vdsat]))
  set d6 = "$&w"
  let w = min($drep, 1000*(@m.xm.xm6r.{NFET}[vds] - @m.xm.xm6r.{NFET}[vdsat]))
  set drep = "$&w"
  let r5 = @m.xm.xm5.{NFET}[vds]/@m.xm.xm5.{NFET}[vdsat]
  let r5r = @m.xm.xm5r.{NFET}[vds]/@m.xm.xm5r.{NFET}[vdsat]
  let w = max($d5, max(r5, r5r))
  set d5 = "$&w"
  let ph = ph + 1
end
echo "dut_m12_mv = $d12"
echo "dut_m34_mv = $d34"
echo "dut_m6_mv = $d6"
echo "dut_replica_mv = $drep"
echo "dut_m5_ratio = $d5"
"""


def run_bench(tmp_path, extra="", edit=None):
    header = kit_header("stack bench at tt, 27 C, 1.8 V") + [".param vdd=1.8", ".param vcm=1.15"]
    body = (ROOT / "tb" / "stack.sp").read_text().splitlines()[1:]
    body = [line.replace(".include circuit/", f".include {ROOT}/circuit/") for line in body]
    if edit:
        body = edit(body)
    end = body.index(".endc")
    body = body[:end] + extra.splitlines() + body[end:]
    return run_deck(tmp_path, header + body)


def test_copies_agree_with_the_schematic(kit, tmp_path):
    figures = run_bench(tmp_path, extra=SCHEMATIC_MARGINS)
    assert number(figures, "copy_current_err_pct") < 0.01
    for bench, dut in [("margin_m12_mv", "dut_m12_mv"), ("margin_m34_mv", "dut_m34_mv"),
                       ("margin_m6_mv", "dut_m6_mv"), ("margin_replica_mv", "dut_replica_mv")]:
        # the bench takes V_DS from the nodes, the device's own V_DS leaves out its
        # contact resistance (0.4 mV on M3C)
        assert number(figures, bench) == pytest.approx(number(figures, dut), abs=1.0), bench
    assert number(figures, "m5_ratio") == pytest.approx(number(figures, "dut_m5_ratio"), abs=0.002)
    # a margin is V_DS - V_DSAT: positive and well below V_DS itself
    assert 0 < number(figures, "margin_m12_mv") < number(figures, "v_x_mv")


def test_drifts_at_the_reference_point(kit, tmp_path):
    # the corner is the reference itself: no drift, and the known +1% reads 1%
    figures = run_bench(tmp_path)
    assert number(figures, "eps_drift_pct") == pytest.approx(0, abs=1e-6)
    assert number(figures, "xfer_fb_drift_pct") == pytest.approx(0, abs=1e-6)
    assert number(figures, "xfer_in_drift_pct") == pytest.approx(0, abs=1e-6)
    assert number(figures, "drift_check_pct") == pytest.approx(1.0, abs=0.01)
    # (1 - eps_dl)/(1 - eps_x) is the differential ratio; both losses are a few %
    assert abs(number(figures, "eps_check_pct")) < 0.05
    assert 1 < number(figures, "eps_x_pct") < 10
    assert 1 < number(figures, "eps_dl_pct") < 10


def test_no_margin_from_a_misplaced_copy(kit, tmp_path):
    # M1's copy with its gate on A instead of B carries another current
    def swap(body):
        return [line.replace("XQM1 qx1 qb 0 0", "XQM1 qx1 qa 0 0") for line in body]
    figures = run_bench(tmp_path, edit=swap)
    for name in ("margin_m6_mv", "margin_m34_mv", "margin_m12_mv", "margin_replica_mv", "m5_ratio"):
        assert name not in figures, name
    assert number(figures, "copy_current_err_pct") > 1
    # the blocks' own devices still give their figures
    assert number(figures, "margin_fold_mv") > 0
