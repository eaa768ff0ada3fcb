#!/usr/bin/env python3
"""Results table of a sign-off run, as Markdown for the README"""

import json
import os
import re
import sys
import tomllib

# plots that show a row's figure
PLOTS = {
    "read_access": "doc/access_code.png",
    "bitline_margin": "doc/read_ss.png",
    "hold_snm": "doc/snm_butterfly.png",
    "model_access": "doc/access_code.png",
}
# what the benches without transistor blocks simulate
LOGIC_VIEWS = {
    "cal_tb": "model with the RTL", "cal_reset": "RTL and routed netlist", "cal_flow": "routed logic",
}
# benches that run more than transistors
PREFIXES = {"model": "model against "}
TEXT = re.compile(r"^(?P<worst>.+?) \((?P<limit>[^)]*)\)(?: at (?P<at>[^;]+))?(?:; (?P<range>.*))?$")


def config(path, root="."):
    """Rows, benches and cells of a configuration and the files that it includes."""
    with open(os.path.join(root, path), "rb") as handle:
        data = tomllib.load(handle)
    rows, benches, cells = [], {}, {}
    if "include" in data:
        included_rows, included_benches, included_cells = config(data["include"], root)
        rows += included_rows
        benches.update(included_benches)
        cells.update(included_cells)
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    cells.update({cell["name"].lower(): cell for cell in data.get("cell", [])})
    return rows, benches, cells


def statements(path, root):
    """Lines of a SPICE file with continuations joined, comments and control blocks left out."""
    with open(path) as handle:
        text = handle.read()
    lines, control = [], False
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped.replace("$ROOT", root))
    return lines


class Netlist:
    """Instances at the top of a deck and inside each subcircuit, following .include."""

    def __init__(self, path, root):
        self.root = root
        self.top, self.subcircuits, self.cosim_models = [], {}, set()
        self.read(path)

    def read(self, path):
        current = self.top
        for line in statements(path, self.root):
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                self.read(words[1].strip("'\""))
            elif keyword == ".subckt":
                current = self.subcircuits.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = self.top
            elif keyword == ".model" and len(words) > 2 and words[2].lower() == "d_cosim":
                self.cosim_models.add(words[1].lower())
            elif keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                current.append(names[-1].lower())
            elif keyword.startswith("a"):
                current.append(words[-1].lower())

    def blocks(self, cells):
        """Listed cells under the top level, through unlisted subcircuits, and whether d_cosim runs."""
        found, cosim, seen = [], False, set()
        pending = list(self.top)
        while pending:
            name = pending.pop()
            if name in seen:
                continue
            seen.add(name)
            if name in cells:
                found.append(name)
            elif name in self.subcircuits:
                pending += self.subcircuits[name]
            elif name in self.cosim_models:
                cosim = True
        return found, cosim


def view(bench_name, bench, cells, root):
    """Which listed blocks a bench simulates extracted and which as schematics."""
    if bench_name in LOGIC_VIEWS:
        return LOGIC_VIEWS[bench_name]
    cosim = False
    if bench.get("deck"):
        blocks, cosim = Netlist(os.path.join(root, bench["deck"]), root).blocks(cells)
    else:
        listed = bench.get("cell", [])
        blocks = [name.lower() for name in ([listed] if isinstance(listed, str) else listed)]
        blocks = [name for name in blocks if name in cells]
    if not blocks:
        raise ValueError(f"bench {bench_name}: no listed cell in what it simulates")
    order = list(cells)
    blocks = sorted(set(blocks), key=order.index)
    extracted = [name for name in blocks if cells[name].get("layout")]
    schematic = [name for name in blocks if not cells[name].get("layout")]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    if cosim:
        parts.append("logic through d_cosim")
    return PREFIXES.get(bench_name, "") + "; ".join(parts)


def sources(bench):
    """The deck or command of a bench and its measurement code."""
    run = bench.get("deck") or bench.get("command", "")
    measure = bench.get("post", "")
    if measure.startswith("python3 -m "):
        measure = measure.split()[2].replace(".", "/") + ".py"
    if run.startswith("python3 -m "):
        run = run.split()[2].replace(".", "/") + ".py"
    elif run.startswith("python3 "):
        run = run.split()[1]
    return run, measure


def table(report_path, config_path, root="."):
    with open(report_path) as handle:
        report = json.load(handle)
    rows, benches, cells = config(config_path, root)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["| row | deck | measurement | plot | view | limit | worst | at | range | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        item = items.get(name)
        if item is None:
            raise KeyError(f"the report has no row {name}")
        match = TEXT.match(item["text"])
        if not match:
            raise ValueError(f"row {name}: unread text {item['text']!r}")
        bench_name = row["figure"].split(".")[0]
        bench = benches[bench_name]
        run, measure = sources(bench)
        status = {"pass": "met", "fail": "missed", "open": "open (pending)"}.get(item["status"], item["status"])
        lines.append(f"| {name} | `{run}` | {f'`{measure}`' if measure else ''} | {PLOTS.get(name, '')} "
                     f"| {view(bench_name, bench, cells, root)} | {match['limit']} | {match['worst']} | {match['at'] or ''} | {match['range'] or ''} "
                     f"| {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    report = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tonwell8/report.json"
    configuration = sys.argv[2] if len(sys.argv) > 2 else "signoff/tonwell8.toml"
    try:
        print(table(report, configuration))
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
