#!/usr/bin/env python3
"""Runs one block bench at one crossing through signoff sim and prints one line:
the rows met and missed there, or FAILED where a run or a row gave no figure."""

import pathlib
import re
import subprocess
import sys

ROW = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")


def summary(bench, corner, log):
    """(line, ok) from the text that signoff sim printed for BENCH at CORNER."""
    met, missed, failed = [], [], []
    for line in log.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        name, status = match.group(1), match.group(2)
        if status.startswith("met"):
            met.append(name)
        elif status.startswith("missed"):
            missed.append(name)
        else:
            failed.append(name)

    # every run of the bench prints "BENCH POINT: name=value, ..."; a failed run prints its fault
    runs = [line for line in log.splitlines() if line.startswith(f"{bench} ")]
    broken = [line for line in runs if not re.match(r"[\w.+-]+=", line.split(": ", 1)[-1])]
    head = f"{bench:<16} {corner:<20}"
    counts = f"{len(met)} met, {len(missed)} missed" + (f" ({' '.join(missed)})" if missed else "")
    if not runs or broken or failed or not (met or missed):
        why = f"no figure for {' '.join(failed)}" if failed else "a run gave no figure" if runs else "no run"
        return f"{head} FAILED, {why}; {counts}", False
    return f"{head} {counts}", True


def main(argv):
    config, bench, corner, out = argv
    folder = pathlib.Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.{corner}.log"
    with open(log, "w") as stream:
        subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                        "--out", str(folder / f"{bench}.{corner}")], stdout=stream, stderr=subprocess.STDOUT)
    line, ok = summary(bench, corner, log.read_text())
    (folder / f"{bench}.{corner}.line").write_text(line + "\n")
    print(line, flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
