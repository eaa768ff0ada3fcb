#!/usr/bin/env python3
"""Results table of a sign-off run, as Markdown for the README"""

import json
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
# what each bench simulates
VIEWS = {
    "macro": "extracted tiles, schematic periphery", "recal": "extracted tiles, schematic periphery",
    "margin": "extracted tiles, schematic periphery", "drift": "extracted tiles, schematic periphery",
    "leak": "extracted tiles, schematic periphery", "snm": "schematic", "sdelay_read": "schematic",
    "rails": "schematic", "model": "model against extracted tiles", "cal_tb": "model with the RTL",
    "cal_reset": "RTL and routed netlist", "cal_flow": "routed logic",
}
TEXT = re.compile(r"^(?P<worst>.+?) \((?P<limit>[^)]*)\)(?: at (?P<at>[^;]+))?(?:; (?P<range>.*))?$")


def config(path):
    """Rows and benches of a configuration and the files that it includes."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows, benches = [], {}
    if "include" in data:
        included_rows, included_benches = config(data["include"])
        rows += included_rows
        benches.update(included_benches)
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return rows, benches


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


def table(report_path, config_path):
    with open(report_path) as handle:
        report = json.load(handle)
    rows, benches = config(config_path)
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
                     f"| {VIEWS.get(bench_name, '')} | {match['limit']} | {match['worst']} | {match['at'] or ''} | {match['range'] or ''} "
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
