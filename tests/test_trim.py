"""Known-answer tests of the gain-trim search and its reading of ngspice output."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def curve(gain_at_16, step=0.004, direction=1, steps=None):
    """Gain against code: geometric in the step, or from explicit per-code steps."""
    gains = {16: gain_at_16}
    for code in range(17, 32):
        s = steps[code - 1] if steps else step
        gains[code] = gains[code - 1] * (1 + direction * s)
    for code in range(15, -1, -1):
        s = steps[code] if steps else step
        gains[code] = gains[code + 1] / (1 + direction * s)
    return gains


def counted(gains):
    calls = []

    def measure(code):
        calls.append(code)
        return gains[code]
    return measure, calls


def nearest(gains, target=20.0):
    return min(gains, key=lambda c: (abs(gains[c] - target), c))


@pytest.mark.parametrize("gain_at_16", [19.2, 19.6, 19.95, 20.0, 20.3, 20.9, 21.2])
def test_finds_nearest_code_within_budget(gain_at_16):
    gains = curve(gain_at_16)
    measure, calls = counted(gains)
    code, seen = trim.search(measure)
    assert code == nearest(gains)
    assert len(calls) <= 4
    assert len(set(calls)) == len(calls)


@pytest.mark.parametrize("gain_at_16", [18.9, 19.3, 19.7, 19.93, 20.04, 20.6, 21.1])
def test_divider_shaped_gain_takes_few_measurements(gain_at_16):
    # the real gain follows 1/beta(code) of the divider's design
    gains = {c: gain_at_16 * trim.divider_ratio(16, c) for c in range(32)}
    measure, calls = counted(gains)
    code, _ = trim.search(measure)
    assert code == nearest(gains)
    assert len(calls) <= 3


def test_trim_point_is_recognised_and_nothing_else():
    assert trim.at_trim_point(1.8, 27.0, 1.15)
    assert not trim.at_trim_point(1.62, 27.0, 1.15)
    assert not trim.at_trim_point(1.8, 0.0, 1.15)
    assert not trim.at_trim_point(1.8, 27.0, 1.0)


def test_known_answer_catches_a_factor_of_two_in_the_step():
    # 20/19.2 over 0.4 % steps is 10.2 codes up: code 26, not 21 or 36
    code, _ = trim.search(counted(curve(19.2))[0])
    assert code == 26


def test_reversed_code_direction():
    gains = curve(19.6, direction=-1)
    code, _ = trim.search(counted(gains)[0])
    assert code == nearest(gains)
    assert code < 16


def test_uneven_step():
    steps = [0.004] * 31
    for code in range(18, 24):
        steps[code] = 0.007
    for code in range(8, 14):
        steps[code] = 0.002
    for start in (19.5, 20.4, 19.75):
        gains = curve(start, steps=steps)
        code, _ = trim.search(counted(gains)[0])
        assert code == nearest(gains), start


def test_end_of_range_clamps():
    gains = curve(18.0)  # 11 % low: beyond the top code
    code, seen = trim.search(counted(gains)[0])
    assert code == 31
    gains = curve(22.5)
    code, _ = trim.search(counted(gains)[0])
    assert code == 0


def test_pick_best_tie_goes_to_lower_code_in_both_orders():
    assert trim.pick_best({14: 19.9, 15: 20.1}) == 14
    assert trim.pick_best({15: 20.1, 14: 19.9}) == 14


def test_pick_best_unequal_in_both_orders():
    assert trim.pick_best({3: 19.95, 4: 20.02}) == 4
    assert trim.pick_best({4: 20.02, 3: 19.95}) == 4


def test_flat_gain_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 19.0)


@pytest.mark.parametrize("bad", [float("nan"), -20.0, 0.0, None])
def test_invalid_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: bad)


def test_parse_known_output():
    text = (CASES / "trim_output_ok.txt").read_text()
    figures = trim.parse_figures(text, ["out_low", "out_high"])
    assert figures == {"out_low": 0.30012, "out_high": 1.10132}
    assert trim.gain_from_averages(figures["out_low"], figures["out_high"]) == pytest.approx(20.03, abs=1e-9)


def test_gain_sign_and_scale():
    assert trim.gain_from_averages(0.3, 1.1) == pytest.approx(20.0)
    with pytest.raises(trim.TrimError):
        trim.gain_from_averages(1.1, 0.3)


@pytest.mark.parametrize("case", ["trim_output_missing.txt", "trim_output_garbled.txt",
                                  "trim_output_nan.txt"])
def test_bad_output_fails(case):
    with pytest.raises(trim.TrimError):
        trim.parse_figures((CASES / case).read_text(), ["out_low", "out_high"])


def test_empty_output_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_figures("", ["out_low", "out_high"])


def test_missing_corner_condition_fails():
    with pytest.raises(trim.TrimError):
        trim.corner_conditions({"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    with pytest.raises(trim.TrimError):
        trim.corner_conditions({"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "hot", "SIGNOFF_VCM": "1.0"})
    assert trim.corner_conditions({"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0",
                                   "SIGNOFF_VCM": "1.0"}) == (1.62, 0.0, 1.0)


# PH check of each gain measurement

CHOPPING = """ph_mean             =  9.004e-01 from=  6.0e-06 to=  2.8e-05
Error: measure  ph_rise  when(WHEN) : out of interval
 meas tran ph_rise when v(xdut.ph)=9.0e-01 rise=2.3e+01 from=6E-06 to=2.8E-05 failed!
ph_duty = 0.500211
ph_edges = 22
ph_chops = 1
"""


def test_chopping_run_is_accepted():
    trim.check_chopping(CHOPPING, 16)


def test_stalled_phase_is_refused():
    text = CHOPPING.replace("ph_chops = 1", "ph_chops = 0").replace("ph_edges = 22", "ph_edges = 0")
    with pytest.raises(trim.TrimError, match="did not chop"):
        trim.check_chopping(text, 16)


def test_missing_check_is_refused():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.check_chopping(CHOPPING.replace("ph_chops = 1\n", ""), 16)


def test_other_error_in_check_is_refused():
    text = CHOPPING + "Error: measure  ph_mean  avg : out of interval\n"
    text = text.replace("ph_mean  avg", "ph_duty avg")
    with pytest.raises(trim.TrimError, match="failed to run"):
        trim.check_chopping(text, 16)


def test_check_commands_cover_the_measuring_span():
    commands = trim.ph_check_commands(str(pathlib.Path(__file__).resolve().parents[1]))
    assert commands[:3] == ["set ph_from = 22u", "set ph_to = 32u", "set ph_periods = 10"]
    assert any(c.startswith("meas tran ph_mean") for c in commands)
    assert not any(c.startswith("*") for c in commands)


# one transient for the whole search

def pwl_level(at_us):
    """Vdiff of the search's deck at a time, from the PWL that the deck writes."""
    values = trim.input_pwl().split()
    points = [(float(t.rstrip("u")), float(v)) for t, v in zip(values[::2], values[1::2])]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at_us <= t1:
            return v0 + (v1 - v0) * (at_us - t0) / (t1 - t0)
    return points[-1][1]


def test_first_segment_is_the_benches_own():
    assert trim.segment(0) == ((22, 24), (30, 32), 32)


def test_later_segments_known_answer():
    assert trim.segment(1) == ((45, 47), (37, 39), 47)
    assert trim.segment(2) == ((52, 54), (60, 62), 62)
    assert trim.SEARCH_STOP_US == trim.segment(trim.MEASUREMENT_BUDGET - 1)[2]


@pytest.mark.parametrize("index", range(trim.MEASUREMENT_BUDGET))
def test_input_sits_at_each_windows_level(index):
    low, high, end = trim.segment(index)
    for window, level in ((low, trim.VIN_LOW), (high, trim.VIN_HIGH)):
        for at in (window[0], sum(window) / 2, window[1]):
            assert pwl_level(at) == pytest.approx(level)
    assert max(low[1], high[1]) == end


@pytest.mark.parametrize("index", range(1, trim.MEASUREMENT_BUDGET))
def test_each_later_window_waits_after_the_last_change(index):
    low, high, _ = trim.segment(index)
    start = trim.segment(index - 1)[2]
    first, second = sorted([low, high])
    assert first[0] - start == trim.CODE_SETTLE_US
    assert second[0] - first[1] >= trim.INPUT_SETTLE_US
    assert pwl_level(first[1] + 0.2) != pytest.approx(pwl_level(first[1] - 0.2))


def test_trim_pin_levels_known_answer():
    assert trim.trim_pin_levels(19, 1.8) == [1.8, 1.8, 0.0, 0.0, 1.8]
    assert trim.trim_pin_levels(0, 1.8) == [0.0] * 5
    assert trim.trim_pin_levels(31, 1.62) == [1.62] * 5


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_pin_levels_outside_range_fail(code):
    with pytest.raises(trim.TrimError):
        trim.trim_pin_levels(code, 1.8)


def test_check_commands_follow_a_longer_search():
    commands = trim.ph_check_commands(str(pathlib.Path(__file__).resolve().parents[1]), 81)
    assert commands[:3] == ["set ph_from = 22u", "set ph_to = 81u", "set ph_periods = 59"]
