# Excursion of inner nets beyond the rails

import os
import sys

import numpy as np

RAW = "rails.raw"
SUPPLY = "vdd"

# instance prefix in the rails deck, its figure, whether rails_excursion_mv takes it
BLOCKS = [("xrd", "rails_colrd_mv", True), ("xsd", "rails_sdelay_mv", True),
          ("xwr", "rails_colwr_mv", False)]


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {name: values} of a transient written by ngspice's binary write."""
    if not os.path.isfile(path):
        raise RawError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                name = words[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append((name, words[2]))
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data, expected a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 2:
        raise RawError(f"{path}: {len(body)} bytes of data, {points} points of {count} expected")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: holds a value that is not finite")
    return {name: table[:, index] for index, (name, kind) in enumerate(names)
            if index == 0 or kind == "voltage"}


def excursions(waves, prefix):
    """Largest max(v - VDD, VSS - v) of each net under prefix, in volts, with its time."""
    if SUPPLY not in waves:
        raise RawError(f"no supply node {SUPPLY} in the waveforms")
    time = waves["time"]
    supply = waves[SUPPLY]
    found = {}
    for name, values in waves.items():
        if not name.startswith(prefix + "."):
            continue
        beyond = np.maximum(values - supply, -values)
        index = int(np.argmax(beyond))
        found[name] = (float(beyond[index]), float(time[index]), bool(values[index] < 0))
    if not found:
        raise RawError(f"no net under {prefix} in the waveforms")
    return found


def worst(found):
    """Name, excursion, time and side of the worst net."""
    name = max(found, key=lambda key: found[key][0])
    return (name,) + found[name]


def main(folder):
    waves = read_raw(os.path.join(folder, RAW))
    overall = None
    for prefix, figure, judged in BLOCKS:
        found = excursions(waves, prefix)
        name, volts, time, below = worst(found)
        side = "below VSS" if below else "above VDD"
        print(f"{prefix}: {len(found)} nets, worst {name} {volts * 1e3:.1f} mV {side} "
              f"at {time * 1e9:.3f} ns")
        print(f"{figure} = {volts * 1e3:.2f}")
        if judged and (overall is None or volts > overall[1]):
            overall = (name, volts, time, side)
    name, volts, time, side = overall
    print(f"worst net {name}, {volts * 1e3:.1f} mV {side} at {time * 1e9:.3f} ns")
    print(f"rails_excursion_mv = {volts * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except RawError as error:
        print(f"rails: {error}", file=sys.stderr)
        sys.exit(1)
