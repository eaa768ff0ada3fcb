#!/usr/bin/env python3
"""ngspice CPU time of a sign-off run"""

import os
import re
import sys

BUDGET_MIN = 360
FIGURE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def runs(folder):
    """Each run folder under folder: (bench, path, command line, log text)."""
    for root, _, files in os.walk(folder):
        # A deck's run logs to run.log and a command bench's to command.log.
        for name in ("run.log", "command.log"):
            if name + ".cmd" not in files:
                continue
            with open(os.path.join(root, name + ".cmd")) as handle:
                command = handle.read()
            log = ""
            if name in files:
                with open(os.path.join(root, name), errors="replace") as handle:
                    log = handle.read()
            bench = os.path.relpath(root, folder).split(os.sep)
            yield (bench[1] if len(bench) > 1 else bench[0]), root, command, log


def tally(folders):
    """CPU seconds by bench, and the ngspice runs that printed none."""
    seconds, unread, counted = {}, [], 0
    for folder in folders:
        if not os.path.isdir(folder):
            raise FileNotFoundError(f"{folder} is missing")
        for bench, path, command, log in runs(folder):
            figures = FIGURE.findall(log)
            if figures:
                seconds[bench] = seconds.get(bench, 0.0) + float(figures[-1])
                counted += 1
            elif "ngspice" in command:
                unread.append(path)
    return seconds, unread, counted


def open_item(pending, key):
    if not os.path.exists(pending):
        return False
    with open(pending) as handle:
        return any(line.split()[:1] == [key] for line in handle)


def main(argv):
    folders = argv or ["build/signoff/tonwell8", "build/signoff/tonwell8_tile"]
    try:
        seconds, unread, counted = tally(folders)
    except (OSError, ValueError) as error:
        print(f"cpu: {error}")
        return 1
    total = sum(seconds.values())
    print(f"cpu: {counted} runs in {', '.join(folders)}")
    for bench, value in sorted(seconds.items(), key=lambda item: -item[1]):
        print(f"cpu: {bench:<14} {value:9.0f} s")
    print(f"ngspice_cpu_min = {total / 60:.1f} (budget {BUDGET_MIN})")
    if unread:
        print(f"cpu: {len(unread)} ngspice runs printed no cpu_s, so the sum is incomplete:")
        for path in unread[:20]:
            print(f"cpu:   {path}")
        return 1
    if counted == 0:
        print("cpu: no run printed cpu_s")
        return 1
    if total / 60 > BUDGET_MIN:
        listed = open_item("signoff/pending", "ci_cpu")
        print(f"cpu: over the budget of {BUDGET_MIN} CPU-minutes"
              + (", listed in signoff/pending as ci_cpu" if listed else ", and not listed in signoff/pending"))
        return 0 if listed else 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
