#!/usr/bin/env python3
"""Production gain-trim search for thasense.

The search trims the chopped closed-loop gain at 27 C, 1.8 V and 1.15 V common
mode on the corner's process, inside one ngspice session so that the mismatch
sample is kept, then measures the trimmed gain at the corner's own supply,
temperature and common mode. It uses at most four gain measurements and picks
the code whose gain lies nearest 20 V/V.

The search's measurements share one transient: the first code waits for the
offset loop to settle from reset, and each later code is set on the trim pins
while the run is paused, so it only waits for the loop to follow the new code.
"""

import math
import os
import re
import subprocess
import sys

from gen_fb_div import beta

TARGET_GAIN = 20.0
CODES = range(0, 32)
MIDDLE_CODE = 16
MEASUREMENT_BUDGET = 4

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_VCM = 1.15

# input step and averaging windows of one gain measurement (whole chop periods)
VIN_LOW = 0.0
VIN_HIGH = 0.040
STEP_AT_US = 24
LOW_WINDOW_US = (22, 24)
HIGH_WINDOW_US = (30, 32)
STOP_US = 32
STEP_US = "50n"

# later codes of a search: the loop settles 5 us after the code changes (40 mV
# of OUT at the largest first guess, about 15 uV left of it at slow_cold), one
# window, the input step, 6 us as after the first step, the other window
CODE_SETTLE_US = 5
INPUT_SETTLE_US = 6
WINDOW_US = 2
SEGMENT_US = CODE_SETTLE_US + WINDOW_US + INPUT_SETTLE_US + WINDOW_US
SEARCH_STOP_US = STOP_US + SEGMENT_US * (MEASUREMENT_BUDGET - 1)

PH_CHECK = "tb/ph_chops.inc"
PH_WINDOW_US = (LOW_WINDOW_US[0], HIGH_WINDOW_US[1])

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SENTINEL = "trim-search-ready"


class TrimError(Exception):
    pass


# search

def pick_best(gains, target=TARGET_GAIN):
    """Code with the gain nearest the target; a tie goes to the lower code."""
    if not gains:
        raise TrimError("no gain was measured")
    return min(gains, key=lambda code: (abs(gains[code] - target), code))


def clamp(code):
    return max(CODES[0], min(CODES[-1], code))


def crossing(gains, target=TARGET_GAIN):
    """Fractional code where the line through the two most useful points meets the target.

    A pair that brackets the target is preferred, nearest first; otherwise the
    two points nearest the target.
    """
    codes = sorted(gains)
    pairs = [(a, b) for i, a in enumerate(codes) for b in codes[i + 1:]]
    bracketing = [(a, b) for a, b in pairs
                  if (gains[a] - target) * (gains[b] - target) <= 0]
    if bracketing:
        a, b = min(bracketing, key=lambda p: (p[1] - p[0], p))
    else:
        a, b = sorted(sorted(codes, key=lambda c: (abs(gains[c] - target), c))[:2])
    slope = (gains[b] - gains[a]) / (b - a)
    if slope == 0:
        raise TrimError(f"the gain does not move between codes {a} and {b}")
    return a + (target - gains[a]) / slope


def divider_ratio(code_from, code_to):
    """Gain at code_to over gain at code_from, from the divider's design (beta ratios)."""
    return float(beta(code_from) / beta(code_to))


def predicted_code(code, gain, target=TARGET_GAIN):
    """Code whose gain, scaled from one measurement by the divider's ratios, lies nearest the target."""
    return min(CODES, key=lambda c: (abs(gain * divider_ratio(code, c) - target), c))


def bracketed(gains, code, target=TARGET_GAIN):
    """A measured neighbour lies on the other side of the target from code."""
    side = gains[code] - target
    return any(n in gains and (gains[n] - target) * side <= 0 for n in (code - 1, code + 1))


def near_enough(gains, code, target=TARGET_GAIN):
    """Within a quarter of the smaller design step of the target: no neighbour can be nearer,
    even where a real step is half the design step."""
    steps = [abs(divider_ratio(code, n) - 1) for n in (code - 1, code + 1) if n in CODES]
    return abs(gains[code] / target - 1) <= 0.25 * min(steps)


def search(measure, target=TARGET_GAIN, budget=MEASUREMENT_BUDGET):
    """Find the code nearest the target with at most `budget` calls of measure(code).

    The first measurement, at the middle code, is scaled by the divider's design
    ratios to a first guess; then secants, until the best code is near enough,
    bracketed by a measured neighbour, or at the end of the range."""
    gains = {}

    def take(code):
        gain = measure(code)
        if not isinstance(gain, float) or not math.isfinite(gain) or gain <= 0:
            raise TrimError(f"code {code}: no valid gain ({gain!r})")
        gains[code] = gain

    take(MIDDLE_CODE)
    guess = predicted_code(MIDDLE_CODE, gains[MIDDLE_CODE], target)
    if guess != MIDDLE_CODE:
        take(guess)

    while len(gains) < budget:
        best = pick_best(gains, target)
        if near_enough(gains, best, target) or bracketed(gains, best, target):
            break
        if len(gains) == 1:
            toward = 1 if gains[best] < target else -1
            estimate = best + toward * 0.5
        else:
            estimate = crossing(gains, target)
        near = {clamp(math.floor(estimate)), clamp(math.ceil(estimate))}
        fresh = sorted(near - set(gains), key=lambda c: (abs(c - estimate), c))
        if not fresh:
            break
        take(fresh[0])

    return pick_best(gains, target), gains


# simulator output

def parse_figures(text, names):
    """Values of `names` from 'name = number' lines; each must appear once and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise TrimError(f"unreadable value for {name}: {raw!r}")
        if not math.isfinite(value):
            raise TrimError(f"{name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise TrimError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError("missing from the simulator output: " + ", ".join(missing))
    return found


def ph_check_commands(root, stop=PH_WINDOW_US[1]):
    """The chopped benches' PH check as pipe commands, from the first window to `stop` (us)."""
    lines = [line.strip() for line in open(os.path.join(root, PH_CHECK))]
    start = PH_WINDOW_US[0]
    return [f"set ph_from = {start}u", f"set ph_to = {stop}u",
            f"set ph_periods = {stop - start}"] + [
        line for line in lines if line and not line.startswith("*")]


def expected_search_failure(line):
    """The PH check's search for one edge more than expected fails by design."""
    return "ph_rise" in line


def check_chopping(text, code):
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR)\b|failed!", line) and not expected_search_failure(line)]
    if errors:
        raise TrimError(f"code {code}: PH check failed to run: {errors[0].strip()}")
    figures = parse_figures(text, ["ph_duty", "ph_edges", "ph_chops"])
    if figures["ph_chops"] != 1:
        raise TrimError(f"code {code}: PH did not chop (duty {figures['ph_duty']}, "
                        f"{figures['ph_edges']:.0f} rising edges)")


def gain_from_averages(out_low, out_high):
    gain = (out_high - out_low) / (VIN_HIGH - VIN_LOW)
    if not math.isfinite(gain) or gain <= 0:
        raise TrimError(f"output averages {out_low!r}, {out_high!r} give no positive gain")
    return gain


# one transient for the whole search

def segment(index):
    """Low window, high window and end (us) of the search's measurement `index` (0 the first).

    Later segments start at the level that the one before left and step to the other."""
    if index == 0:
        return LOW_WINDOW_US, HIGH_WINDOW_US, STOP_US
    start = STOP_US + SEGMENT_US * (index - 1)
    first = (start + CODE_SETTLE_US, start + CODE_SETTLE_US + WINDOW_US)
    second = (first[1] + INPUT_SETTLE_US, first[1] + INPUT_SETTLE_US + WINDOW_US)
    if index % 2:
        return second, first, second[1]
    return first, second, second[1]


def input_pwl():
    """Vdiff for the whole search: low, high from STEP_AT_US, then one step in each later segment."""
    points = [(0, VIN_LOW), (STEP_AT_US, VIN_LOW), (STEP_AT_US + 0.1, VIN_HIGH)]
    level = VIN_HIGH
    for index in range(1, MEASUREMENT_BUDGET):
        at = segment(index)[0 if index % 2 == 0 else 1][1]
        other = VIN_LOW if level == VIN_HIGH else VIN_HIGH
        points += [(at, level), (at + 0.1, other)]
        level = other
    return " ".join(f"{t:g}u {v:g}" for t, v in points)


def trim_pin_levels(code, vdd):
    """TRIM0..TRIM4 for a code, least significant first."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to 31")
    return [vdd * ((code >> bit) & 1) for bit in range(5)]


# ngspice session

def trim_deck(header, netlist, root):
    return f"""* thasense trim search
.include {header}
.include {netlist}
.include {root}/circuit/thasense.spice
.include {root}/tb/fixture.spice
* KLU solver, for speed; its figures against Sparse 1.3: design notes, CI time
.options klu
.param code={MIDDLE_CODE}

Vvdd vdd 0 dc {{vdd}}
Vclk clk_s 0 pulse(0 {{vdd}} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {{vdd}})
Ven chop_en 0 dc {{vdd}}
Vhold hold_ph 0 dc 0
Vdiff vdiff 0 pwl({input_pwl()})
.end
"""


class Session:
    """One ngspice process in pipe mode; the circuit and its mismatch draw stay loaded."""

    def __init__(self, deck_path, log_path, root):
        self.root = root
        self.measured = 0
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marker = 0
        self.run(["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1",
                  f"source {deck_path}"])

    def run(self, commands):
        self.marker += 1
        end = f"{SENTINEL}-{self.marker}"
        for command in commands + [f"echo {end}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip().endswith(end) and "echo" not in line:
                return "".join(lines)
            lines.append(line)
        raise TrimError("ngspice ended before answering: see " + self.log.name)

    def measure(self, code, low, high):
        """Output averages over the two windows of the run so far, and its PH check up to the later one."""
        text = self.run([
            f"meas tran out_low avg v(out) from={low[0]}u to={low[1]}u",
            f"meas tran out_high avg v(out) from={high[0]}u to={high[1]}u",
            'echo "out_low = $&out_low"', 'echo "out_high = $&out_high"'])
        if re.search(r"^\s*(Error|ERROR)\b|failed!", text, re.MULTILINE):
            raise TrimError(f"code {code}: ngspice reported an error, see {self.log.name}")
        figures = parse_figures(text, ["out_low", "out_high"])
        end = max(low[1], high[1])
        check_chopping(self.run(ph_check_commands(self.root, end) + ['echo "ph_chops = $&ph_chops"']), code)
        return gain_from_averages(figures["out_low"], figures["out_high"])

    def search_gain(self, code):
        """Gain at the trim point; the first call starts the search's transient, later ones continue it."""
        index = self.measured
        if index >= MEASUREMENT_BUDGET:
            raise TrimError("the search asked for more measurements than its transient holds")
        low, high, end = segment(index)
        if index == 0:
            self.run(["delete all", "destroy all",
                      f"alterparam code={code}", f"alterparam vdd={TRIM_VDD}",
                      f"alterparam vcm={TRIM_VCM}", "reset", f"option temp={TRIM_TEMP}",
                      f"stop when time > {end}u", f"tran {STEP_US} {SEARCH_STOP_US}u"])
        else:
            levels = trim_pin_levels(code, TRIM_VDD)
            self.run([f"alter vt{bit} dc = {level:g}" for bit, level in enumerate(levels)]
                     + ["delete all", f"stop when time > {end}u", "resume"])
        self.measured += 1
        return self.measure(code, low, high)

    def corner_gain(self, code, vdd, temp, vcm):
        """Gain at one code and the corner's conditions, in a fresh transient from reset."""
        low, high, end = segment(0)
        self.run(["delete all", "destroy all",
                  f"alterparam code={code}", f"alterparam vdd={vdd}", f"alterparam vcm={vcm}",
                  "reset", f"option temp={temp}", f"tran {STEP_US} {end}u"])
        return self.measure(code, low, high)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def at_trim_point(vdd, temp, vcm):
    """The corner's conditions are the trim's own, so the search already measured the trimmed gain."""
    return (vdd, temp, vcm) == (TRIM_VDD, TRIM_TEMP, TRIM_VCM)


def corner_conditions(environ):
    try:
        return (float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                float(environ["SIGNOFF_VCM"]))
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set")
    except ValueError as bad:
        raise TrimError(f"unreadable corner condition: {bad}")


def main():
    environ = os.environ
    try:
        header, netlist, folder = (environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set")
    vdd, temp, vcm = corner_conditions(environ)
    root = os.getcwd()

    deck_path = os.path.join(folder, "trim.sp")
    with open(deck_path, "w") as deck:
        deck.write(trim_deck(header, netlist, root))

    session = Session(deck_path, os.path.join(folder, "trim.log"), root)
    try:
        def measure(code):
            gain = session.search_gain(code)
            print(f"trim code {code}: gain {gain:.5f}", flush=True)
            return gain

        code, gains = search(measure)
        if at_trim_point(vdd, temp, vcm):
            trimmed = gains[code]
        else:
            trimmed = session.corner_gain(code, vdd, temp, vcm)
    finally:
        session.close()

    print(f"code = {code}")
    print(f"measurements = {len(gains)}")
    print(f"gain_at_trim = {gains[code]:.6f}")
    print(f"gain = {trimmed:.6f}")
    print(f"gain_error_pct = {(trimmed / TARGET_GAIN - 1) * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
