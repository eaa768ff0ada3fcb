"""Macro read-back, access time and power from a bench's waveforms"""

import os
import sys

import numpy as np

BITS = 16
SAMPLE_BEFORE_EDGE = 1e-9
STANDBY_WINDOW = 50e-9
STANDBY_SETTLE = 40e-9


def fill_value(word):
    """The word that the recal bench's deck stores by initial conditions before its supply step,
    the bench core's fill_value: a checkerboard that alternates from word to word."""
    return 0xAAAA if word % 2 == 0 else 0x5555


class WaveError(Exception):
    pass


def load(path):
    """Waveforms written by wrdata with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise WaveError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names for {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not numbers")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Times where wave crosses level in one direction, linearly interpolated."""
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    slope = (wave[index + 1] - wave[index])
    fraction = (level[index] if np.ndim(level) else level) - wave[index]
    return time[index] + fraction / slope * (time[index + 1] - time[index])


def at(time, wave, instant):
    return np.interp(instant, time, wave)


class Bench:
    """One run: clock edges, requests sampled at the macro pins, and the read data."""

    def __init__(self, waves):
        needed = ["time", "v(clk)", "v(rst_n)", "v(ready)", "v(ce)", "v(we)", "v(recal)", "v(vdd)"]
        needed += [f"v(a{i})" for i in range(4)] + [f"v(d{i})" for i in range(BITS)]
        needed += [f"v(q{i})" for i in range(BITS)]
        missing = [name for name in needed if name not in waves]
        if missing:
            raise WaveError("waveforms missing: " + " ".join(missing))
        self.waves = waves
        self.time = waves["time"]
        self.half = waves["v(vdd)"] / 2
        # While the supply first ramps up every node follows it, and a clock that stands a few
        # microvolts above half the supply there is no edge, so edges count from the time the
        # supply first reaches 90% of its highest level.
        supply = waves["v(vdd)"]
        powered = self.time[np.argmax(supply >= 0.9 * supply.max())]
        edges = crossings(self.time, waves["v(clk)"], self.half)
        self.edges = edges[edges >= powered]
        if len(self.edges) < 3:
            raise WaveError("fewer than three clock edges")

    def level(self, name, instant):
        wave = self.waves[name]
        return at(self.time, wave, instant) > at(self.time, self.half, instant)

    def word(self, prefix, instant):
        return sum(int(self.level(f"v({prefix}{bit})", instant)) << bit for bit in range(BITS))

    def address(self, instant):
        return sum(int(self.level(f"v(a{bit})", instant)) << bit for bit in range(4))

    def requests(self):
        """Each edge's request as the input flops capture it."""
        found = []
        for index, edge in enumerate(self.edges[:-1]):
            sample = edge - SAMPLE_BEFORE_EDGE
            found.append({
                "index": index,
                "edge": edge,
                "next": self.edges[index + 1],
                "ready": self.level("v(ready)", sample),
                "reset": not self.level("v(rst_n)", sample),
                "ce": self.level("v(ce)", sample),
                "we": self.level("v(we)", sample),
                "recal": self.level("v(recal)", sample),
                "address": self.address(sample),
                "data": self.word("d", sample),
            })
        return found

    def q_at_end(self, request):
        return self.word("q", request["next"] - SAMPLE_BEFORE_EDGE / 4)

    def settle_time(self, request, bit, expected):
        """Last crossing of Q bit toward its expected level within the cycle, from the edge."""
        window = (self.time >= request["edge"]) & (self.time <= request["next"])
        time = self.time[window]
        wave = self.waves[f"v(q{bit})"][window]
        found = crossings(time, wave, self.half[window], rising=bool(expected))
        if len(found) == 0:
            return None
        return found[-1] - request["edge"]


def ready_rises(bench):
    return crossings(bench.time, bench.waves["v(ready)"], bench.half)


def replay(bench, stored=None):
    """Replay every accepted request on a memory model that starts with stored; one record a
    read."""
    memory = dict(stored or {})
    reads = []
    holds = []
    handover = None
    ignored = []
    previous_q = None
    after_recal = False
    for request in bench.requests():
        taken = request["ready"] and request["ce"] and not request["reset"]
        q_end = bench.q_at_end(request)
        if taken and request["we"]:
            memory[request["address"]] = request["data"]
            if request["recal"]:
                handover = {"address": request["address"], "data": request["data"], "ok": None}
        elif after_recal and request["ce"] and request["we"] and not request["ready"]:
            ignored.append({"address": request["address"], "data": request["data"], "ok": None})
        after_recal = taken and request["recal"]
        if taken and not request["we"] and request["address"] in memory:
            expected = memory[request["address"]]
            record = {"request": request, "q": q_end, "expected": expected,
                      "wrong": bin((q_end ^ expected) & 0xFFFF).count("1"), "delays": []}
            for bit in range(BITS):
                value = (expected >> bit) & 1
                changed = previous_q is None or ((previous_q >> bit) & 1) != value
                if changed and ((q_end >> bit) & 1) == value:
                    delay = bench.settle_time(request, bit, value)
                    if delay is not None:
                        record["delays"].append(delay)
            for case in [handover] + ignored:
                if case and case["ok"] is None and case["address"] == request["address"]:
                    case["ok"] = int(q_end == expected and (case is handover or q_end != case["data"]))
            reads.append(record)
        elif previous_q is not None and request["ready"]:
            holds.append(bin((q_end ^ previous_q) & 0xFFFF).count("1"))
        previous_q = q_end
    return reads, holds, handover, ignored


def power_uw(bench, start, stop):
    window = (bench.time >= start) & (bench.time <= stop)
    if stop <= start or np.count_nonzero(window) < 2:
        raise WaveError("no alternating phase to average power over")
    time = bench.time[window]
    current = -bench.waves["i(vmacro)"][window]
    supply = bench.waves["v(vdd)"][window]
    energy = np.trapezoid(current * supply, time)
    return energy / (time[-1] - time[0]) * 1e6


def block_energy_pj(bench, start, stop, cycles):
    """Energy a cycle drawn through each block rail probe (i(vrail_NAME)) between start and stop."""
    rails = sorted(name[len("i(vrail_"):-1] for name in bench.waves if name.startswith("i(vrail_"))
    window = (bench.time >= start) & (bench.time <= stop)
    if not rails:
        return {}
    if stop <= start or np.count_nonzero(window) < 2 or cycles < 1:
        raise WaveError("no alternating phase to take the energy by block over")
    time = bench.time[window]
    supply = bench.waves["v(vdd)"][window]
    return {f"e_{rail}_pj": np.trapezoid(bench.waves[f"i(vrail_{rail})"][window] * supply, time)
            / cycles * 1e12 for rail in rails}


def standby_ua(bench):
    """Mean macro supply current over the last STANDBY_WINDOW, with CLK stopped low before it."""
    end = bench.time[-1]
    start = end - STANDBY_WINDOW
    if bench.edges[-1] > start - STANDBY_SETTLE:
        raise WaveError("the clock did not stop early enough for a standby window")
    if bench.level("v(clk)", end):
        raise WaveError("the clock stopped high, which is not standby")
    window = bench.time >= start
    time = bench.time[window]
    current = -bench.waves["i(vmacro)"][window]
    return np.trapezoid(current, time) / (time[-1] - time[0]) * 1e6


def cycles_between(edges, start, stop):
    """Rising edges after start and before stop."""
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def status(bench, instant):
    code = sum(int(bench.level(f"v(cal_code{i})", instant)) << i for i in range(4))
    return code, int(bench.level("v(cal_fail)", instant))


def calibration_reads(bench):
    """RDEN to SAE of each read while READY is low, with the code that the logic gave it.

    The logic's code is read at its CAL_CODE pins just before the edge that takes the read, so
    a read that fires SAE at another tap shows against the code it was meant for."""
    rden = bench.waves["v(xdut.rden)"]
    sae = bench.waves["v(xdut.sae)"]
    starts = crossings(bench.time, rden, bench.half)
    ends = crossings(bench.time, rden, bench.half, rising=False)
    fires = crossings(bench.time, sae, bench.half)
    releases = crossings(bench.time, bench.waves["v(rst_n)"], bench.half)
    reads = []
    for start in starts:
        if len(releases) == 0 or start < releases[0] or bench.level("v(ready)", start):
            continue
        taken = bench.edges[bench.edges < start]
        if len(taken) == 0:
            raise WaveError(f"RDEN rose at {start * 1e9:.3f} ns before any clock edge")
        code, _ = status(bench, taken[-1] - SAMPLE_BEFORE_EDGE)
        later = ends[ends > start]
        stop = later[0] if len(later) else bench.time[-1]
        fired = fires[(fires > start) & (fires < stop)]
        reads.append({"start": start, "code": code,
                      "delay": fired[0] - start if len(fired) else None})
    return reads


def cal_tap_error_steps(reads):
    """Worst difference between the two reads of one code of one calibration, in steps of the
    delay line at that code (second read of the code less the second read of the code below).
    None when no code has two reads and a code below it."""
    worst = None
    runs = []
    for read in reads:
        if runs and read["code"] >= runs[-1][-1]["code"] and read["start"] - runs[-1][-1]["start"] < 200e-9:
            runs[-1].append(read)
        else:
            runs.append([read])
    for run in runs:
        second = {}
        first = {}
        for read in run:
            if read["code"] in first:
                second.setdefault(read["code"], read["delay"])
            else:
                first[read["code"]] = read["delay"]
        for code in sorted(second):
            if code - 1 not in second:
                continue
            values = (first[code], second[code], second[code - 1])
            if None in values:
                raise WaveError(f"a calibration read at code {code} or {code - 1} fired no SAE")
            step = second[code] - second[code - 1]
            if step <= 0:
                raise WaveError(f"code {code} fires SAE no later than code {code - 1}")
            error = abs(first[code] - second[code]) / step
            worst = error if worst is None else max(worst, error)
    return worst


def macro_figures(waves):
    bench = Bench(waves)
    releases = crossings(bench.time, waves["v(rst_n)"], bench.half)
    rises = ready_rises(bench)
    if len(releases) == 0:
        raise WaveError("reset is never released")
    if len(rises) == 0:
        return {"cal_cycles": cycles_between(bench.edges, releases[0], bench.time[-1]) + 1,
                "bits_ok": 0}
    reads, holds, _, _ = replay(bench)
    figures = {"cal_cycles": cycles_between(bench.edges, releases[0], rises[0]),
               "bits_ok": sum(BITS - read["wrong"] for read in reads),
               "bit_errors": sum(read["wrong"] for read in reads),
               "q_hold_errors": sum(holds), "reads": len(reads)}
    figures["cal_code"], figures["cal_fail"] = status(bench, bench.time[-1])
    delays = [delay for read in reads for delay in read["delays"]]
    if delays:
        figures["t_access_ns"] = max(delays) * 1e9
    taken = [r for r in bench.requests() if r["ready"] and r["ce"]]
    alternating = [r for r, following in zip(taken, taken[1:]) if r["we"] != following["we"]]
    if len(alternating) >= 4:
        start, stop = alternating[0]["edge"], alternating[-1]["next"]
        figures["power_uw"] = power_uw(bench, start, stop)
        figures.update(block_energy_pj(bench, start, stop, cycles_between(bench.edges, start - 1e-12, stop)))
    figures["standby_ua"] = standby_ua(bench)
    if "v(xdut.rden)" in waves and "v(xdut.sae)" in waves:
        error = cal_tap_error_steps(calibration_reads(bench))
        if error is not None:
            figures["cal_tap_error_steps"] = error
    return figures


def recal_figures(waves):
    bench = Bench(waves)
    requests = bench.requests()
    recals = [r for r in requests if r["recal"] and r["ready"]]
    if not recals:
        raise WaveError("no recal request was taken")
    recal_edge = recals[0]["edge"]
    rises = [t for t in ready_rises(bench) if t > recal_edge]
    code_before, _ = status(bench, recal_edge - SAMPLE_BEFORE_EDGE)
    figures = {"code_before": code_before}
    if not rises:
        figures["recal_cycles"] = cycles_between(bench.edges, recal_edge, bench.time[-1]) + 1
        figures["bits_ok"] = 0
        return figures
    figures["recal_cycles"] = cycles_between(bench.edges, recal_edge, rises[0])
    reads, _, handover, ignored = replay(bench, {word: fill_value(word) for word in range(16)})
    after = [read for read in reads if read["request"]["edge"] > rises[0]]
    before = [read for read in reads if read["request"]["edge"] < recal_edge
              and read["request"]["edge"] > recal_edge - 10 * (bench.edges[1] - bench.edges[0])]
    figures["bits_ok"] = sum(BITS - read["wrong"] for read in after)
    figures["errors_before_recal"] = sum(read["wrong"] for read in before)
    figures["write_with_recal_ok"] = int(bool(handover and handover["ok"]))
    figures["ignored_after_recal_ok"] = int(bool(ignored) and all(case["ok"] for case in ignored))
    figures["code_after"], figures["cal_fail"] = status(bench, bench.time[-1])
    return figures


FIGURES = {"macro": macro_figures, "recal": recal_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print("usage: python3 -m measure.access macro|recal", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = load(os.path.join(folder, "waves.txt"))
        figures = FIGURES[argv[0]](waves)
    except WaveError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
