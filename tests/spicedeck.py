"""Kit header and ngspice run shared by the bench tests."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def kit_header(title, temp=27):
    """Title, nominal mismatch switches, the kit's tt models and the temperature."""
    lines = [f"* {title}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in MODELS]
    return lines + [f".temp {temp}"]


def run_deck(tmp_path, lines, name="bench"):
    """Write the deck, run ngspice in batch mode and return every 'name = value' it printed."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    return dict(FIGURE.findall(result.stdout))


def number(figures, name):
    """A printed figure as a number; a missing one fails the test."""
    assert name in figures, f"{name} not printed"
    return float(figures[name])
