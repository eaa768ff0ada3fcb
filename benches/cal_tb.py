"""Calibration logic testbench around the real-number model, in cocotb and Icarus."""
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path(os.environ.get("TONWELL8_MODEL", ROOT / "rtl" / "tonwell8_model.sv"))
CYCLE_LIMIT = 64
PERIOD_NS = 20
CHECKERBOARD = 0xAAAA
EVERY = 0xFFFF

# cycles from the start edge to READY, for a first pass at code k
# Reset release adds the two synchroniser edges and the start edge to a RECAL's four.
RESET_EDGES = 7
RECAL_EDGES = 4
NEVER = 16


def passing_from(code):
    return (EVERY << code) & EVERY if code < 16 else 0


def ready_after(start_edges, first_pass):
    return start_edges + 3 * min(first_pass, 15)


def held_code(first_pass):
    return min(first_pass + 1, 15)


class Bench:
    """Drives the model, counts edges and records every failed check."""

    def __init__(self, dut):
        self.dut = dut
        self.cal = dut.cal
        self.failures = []
        self.checks = 0
        self.edge = 0
        self.reads = [0] * 16
        self.replica_writes = 0
        self.flaky_code = None
        self.pass_bits = 0

    def check(self, condition, name):
        self.checks += 1
        if not condition:
            self.failures.append(name)
            self.dut._log.error("FAILED %s", name)
        return condition

    def value(self, handle):
        signal = handle.value
        return int(signal) if signal.is_resolvable else None

    def force_replica(self, bits):
        self.pass_bits = bits
        self.dut.replica_pass.value = Force(bits)

    def release_replica(self):
        self.dut.replica_pass.value = Release()

    async def start(self, vdd=1.8, temp=27.0):
        self.dut.vdd.value = vdd
        self.dut.temp.value = temp
        for name in ("RST_N", "RECAL", "CE", "WE"):
            getattr(self.dut, name).value = 0
        self.dut.A.value = 0
        self.dut.D.value = 0
        cocotb.start_soon(Clock(self.dut.CLK, PERIOD_NS, unit="ns").start())
        cocotb.start_soon(self.watch_requests())

    async def watch_requests(self):
        # count the calibration's requests on the falling edge before the edge that takes them
        # A read's code must stand a cycle before the edge that takes the read, because the
        # macro's delay line decodes the code that its flops took at the edge before.
        last_code = None
        while True:
            await FallingEdge(self.dut.CLK)
            ready = self.value(self.cal.ready)
            code = self.value(self.cal.code)
            previous, last_code = last_code, code
            if ready != 0 or self.value(self.cal.cal_sel) != 1:
                continue
            if self.value(self.cal.cal_re) == 1:
                self.check(code == previous, f"a read at code {code} is requested in the cycle "
                                             f"that the code changed from {previous}")
            if self.value(self.cal.cal_we) == 1 and self.value(self.cal.cal_pat) == 1:
                self.replica_writes += 1
                self.reads = [0] * 16
            if self.value(self.cal.cal_re) == 1 and code is not None:
                self.reads[code] += 1

                # fail the second read of the flaky code, and restore the row after it
                if code == self.flaky_code and self.reads[code] == 2:
                    self.dut.replica_pass.value = Force(self.pass_bits & ~(1 << code))
                elif self.flaky_code is not None and self.reads[self.flaky_code] == 2:
                    self.dut.replica_pass.value = Force(self.pass_bits)

    async def step(self):
        # settle after the edge, as a core's flip-flops do
        await RisingEdge(self.dut.CLK)
        self.edge += 1
        await Timer(1, unit="ns")

    async def reset(self):
        self.dut.RST_N.value = 0
        self.dut.RECAL.value = 0
        await Timer(3, unit="ns")
        self.check((self.value(self.dut.READY), self.value(self.dut.CAL_FAIL),
                    self.value(self.dut.CAL_CODE)) == (0, 0, 0),
                   "READY, CAL_FAIL and CAL_CODE are 0 with RST_N low")
        await RisingEdge(self.dut.CLK)
        await RisingEdge(self.dut.CLK)
        await FallingEdge(self.dut.CLK)
        self.dut.RST_N.value = 1
        self.edge = 0
        self.replica_writes = 0
        self.reads = [0] * 16

    async def until_ready(self, after=0, limit=120):
        # edges counted from the start until READY is seen high, later than edge after
        while self.edge < limit:
            await self.step()
            if self.edge > after and self.value(self.dut.READY) == 1:
                return self.edge
        return None

    def outputs(self):
        return (self.value(self.dut.READY), self.value(self.dut.CAL_FAIL),
                self.value(self.dut.CAL_CODE))


def finish(bench, test):
    # append this test's results for the runner
    with open(os.environ.get("CAL_TB_RESULTS", "cal_tb_results.txt"), "a") as results:
        results.write(f"test {test} checks={bench.checks} failures={len(bench.failures)}\n")
        for failure in bench.failures:
            results.write(f"FAILED {test}: {failure}\n")


async def calibrate_once(bench, first_pass, name):
    bench.force_replica(passing_from(first_pass))
    await bench.reset()
    edges = await bench.until_ready()
    expected = ready_after(RESET_EDGES, first_pass)
    bench.check(edges == expected, f"{name}: READY {edges} edges after reset release, not {expected}")
    fail = 1 if first_pass >= 15 else 0
    bench.check(bench.outputs() == (1, fail, held_code(first_pass)),
                f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()}, "
                f"not (1, {fail}, {held_code(first_pass)})")
    reads = [2] * (min(first_pass, 15) + 1) + [0] * (15 - min(first_pass, 15))
    bench.check(bench.reads == reads, f"{name}: reads at each code {bench.reads}, not {reads}")
    bench.check(bench.replica_writes == 1, f"{name}: {bench.replica_writes} replica writes, not 1")
    return edges


@cocotb.test()
async def first_pass_at_every_code(dut):
    bench = Bench(dut)
    await bench.start()
    for first_pass in range(15):
        dut._log.info("first pass at code %d", first_pass)
        await calibrate_once(bench, first_pass, f"first pass at code {first_pass}")
    finish(bench, "first_pass_at_every_code")


@cocotb.test()
async def only_last_code_or_none(dut):
    bench = Bench(dut)
    await bench.start()
    dut._log.info("only code 15 passing")
    await calibrate_once(bench, 15, "only code 15 passing")
    dut._log.info("no code passing")
    edges = await calibrate_once(bench, NEVER, "no code passing")
    bench.check(edges is not None and edges <= CYCLE_LIMIT,
                f"worst calibration from reset release takes {edges} cycles, over {CYCLE_LIMIT}")
    dut._log.info("worst_reset_cycles = %s", edges)
    finish(bench, "only_last_code_or_none")


@cocotb.test()
async def one_good_read_is_not_a_pass(dut):
    bench = Bench(dut)
    await bench.start()
    for flaky in (0, 5, 14):
        name = f"code {flaky} reads once right, then wrong"
        dut._log.info(name)
        bench.flaky_code = flaky
        bench.force_replica(passing_from(flaky))
        await bench.reset()
        edges = await bench.until_ready()
        expected = ready_after(RESET_EDGES, flaky + 1)
        bench.check(edges == expected, f"{name}: READY after {edges} edges, not {expected}")
        fail = 1 if flaky + 1 >= 15 else 0
        bench.check(bench.outputs() == (1, fail, held_code(flaky + 1)),
                    f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()}, "
                    f"not (1, {fail}, {held_code(flaky + 1)})")
    bench.flaky_code = None
    finish(bench, "one_good_read_is_not_a_pass")


async def pulse_recal(bench, edge, hold=1):
    # raise RECAL after the edge before, so that the logic samples it at edge, for hold edges
    while bench.edge < edge - 1:
        await bench.step()
    bench.dut.RECAL.value = 1
    for _ in range(hold):
        await bench.step()
    bench.dut.RECAL.value = 0


@cocotb.test()
async def recal_at_every_edge(dut):
    bench = Bench(dut)
    await bench.start()
    first_pass = 5
    bench.force_replica(passing_from(first_pass))
    done = ready_after(RESET_EDGES, first_pass)

    # a RECAL at each edge of the calibration after reset release
    for edge in range(1, done + 1):
        name = f"RECAL at edge {edge} of the calibration after reset"
        await bench.reset()
        await pulse_recal(bench, edge)
        ended = await bench.until_ready(after=edge)
        expected = max(edge, 3) + RECAL_EDGES + 3 * first_pass
        bench.check(ended == expected, f"{name}: READY at edge {ended}, not {expected}")
        bench.check(bench.outputs() == (1, 0, first_pass + 1),
                    f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()}")

    # a RECAL at each edge of a calibration that a RECAL started
    # The first edge after the starting pulse is left out: RECAL high there too is one RECAL held
    # for two edges, which restarts once.
    await bench.reset()
    await bench.until_ready()
    start = bench.edge + 5
    await pulse_recal(bench, start)
    restart_done = start + ready_after(RECAL_EDGES, first_pass)
    for edge in range(start + 2, restart_done + 1):
        name = f"RECAL at edge {edge - start} of a calibration after RECAL"
        await bench.reset()
        await bench.until_ready()
        await pulse_recal(bench, start)
        await pulse_recal(bench, edge)
        ended = await bench.until_ready(after=edge)
        expected = edge + RECAL_EDGES + 3 * first_pass
        bench.check(ended == expected, f"{name}: READY at edge {ended}, not {expected}")
        bench.check(bench.outputs() == (1, 0, first_pass + 1),
                    f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()}")
    finish(bench, "recal_at_every_edge")


@cocotb.test()
async def recal_cycles(dut):
    bench = Bench(dut)
    await bench.start()
    for first_pass in (0, 5, 15, NEVER):
        name = f"RECAL after READY, first pass {first_pass}"
        bench.force_replica(passing_from(first_pass))
        await bench.reset()
        await bench.until_ready()
        start = bench.edge + 3
        await pulse_recal(bench, start)
        bench.check(bench.value(dut.READY) == 0, f"{name}: READY still high after RECAL")
        ended = await bench.until_ready(after=start)
        took = None if ended is None else ended - start
        expected = ready_after(RECAL_EDGES, first_pass)
        bench.check(took == expected, f"{name}: READY {took} cycles after RECAL, not {expected}")
        bench.check(took is not None and took <= CYCLE_LIMIT,
                    f"{name}: {took} cycles after RECAL, over {CYCLE_LIMIT}")
        bench.check(bench.replica_writes == 2, f"{name}: {bench.replica_writes} replica writes, not 2")
        if first_pass == NEVER:
            dut._log.info("worst_recal_cycles = %s", took)
    finish(bench, "recal_cycles")


@cocotb.test()
async def held_recal_restarts_once(dut):
    bench = Bench(dut)
    await bench.start()
    hold = 20
    for first_pass, during in ((NEVER, True), (NEVER, False), (5, False), (5, True)):
        name = f"RECAL held {hold} cycles {'in' if during else 'after'} a calibration, first pass {first_pass}"
        dut._log.info(name)
        bench.force_replica(passing_from(first_pass))
        await bench.reset()
        if during:
            start = 12
        else:
            await bench.until_ready()
            start = bench.edge + 3

        # hold RECAL high for the edges start to start + hold - 1, watching READY
        while bench.edge < start - 1:
            await bench.step()
        dut.RECAL.value = 1
        ended = None
        while bench.edge < start + 100:
            await bench.step()
            if bench.edge == start + hold - 1:
                dut.RECAL.value = 0
            ready = bench.value(dut.READY)
            if ended is None and ready == 1:
                ended = bench.edge
            elif ended is not None:
                bench.check(ready == 1, f"{name}: READY fell at edge {bench.edge - start} after the rise")
                if bench.edge >= start + hold + 2:
                    break
        took = None if ended is None else ended - start
        expected = ready_after(RECAL_EDGES, first_pass)
        bench.check(took == expected, f"{name}: READY {took} cycles after the rise, not {expected}")
        bench.check(bench.replica_writes == 2, f"{name}: {bench.replica_writes} replica writes, not 2")
    finish(bench, "held_recal_restarts_once")


async def recal_round(bench, start, hold, limit):
    # RECAL high for the edges start to start + hold - 1; gives the edges, counted from start, at
    # which READY is first seen low and then high again
    while bench.edge < start - 1:
        await bench.step()
    bench.dut.RECAL.value = 1
    fell = rose = None
    while bench.edge < start + limit:
        await bench.step()
        if bench.edge == start + hold - 1:
            bench.dut.RECAL.value = 0
        ready = bench.value(bench.dut.READY)
        if fell is None and ready == 0:
            fell = bench.edge - start
        elif fell is not None and rose is None and ready == 1:
            rose = bench.edge - start
        if rose is not None and bench.edge >= start + hold:
            break
    bench.dut.RECAL.value = 0
    return fell, rose


@cocotb.test()
async def recal_after_held_recal(dut):
    # A core that holds RECAL until READY returns, a request and its acknowledge, and sends more
    # RECALs later: each must restart the calibration once, through the macro's clock gate.
    bench = Bench(dut)
    await bench.start()
    for first_pass in (0, 5, NEVER):
        bench.force_replica(passing_from(first_pass))
        await bench.reset()
        await bench.until_ready()
        took = ready_after(RECAL_EDGES, first_pass)
        writes = 1
        start = bench.edge + 3
        for turn, hold in enumerate((took + 8, took + 8, 1, 1), start=1):
            name = f"first pass {first_pass}, RECAL {turn} held {hold} edges"
            dut._log.info(name)
            fell, rose = await recal_round(bench, start, hold, took + hold + 8)
            writes += 1
            bench.check(fell == 0, f"{name}: READY fell {fell} edges after RECAL rose, not 0")
            bench.check(rose == took, f"{name}: READY rose {rose} edges after RECAL, not {took}")
            bench.check(bench.replica_writes == writes,
                        f"{name}: {bench.replica_writes} replica writes, not {writes}")
            start = bench.edge + 3
    finish(bench, "recal_after_held_recal")


@cocotb.test()
async def reset_during_calibration(dut):
    bench = Bench(dut)
    await bench.start()
    first_pass = 5
    bench.force_replica(passing_from(first_pass))
    done = ready_after(RESET_EDGES, first_pass)
    for edge in range(1, done + 2, 2):
        name = f"RST_N asserted after edge {edge} of a calibration"
        await bench.reset()
        while bench.edge < edge:
            await bench.step()
        dut.RST_N.value = 0
        await Timer(3, unit="ns")
        bench.check(bench.outputs() == (0, 0, 0),
                    f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()} with RST_N low")
        await FallingEdge(dut.CLK)
        await RisingEdge(dut.CLK)
        await FallingEdge(dut.CLK)
        dut.RST_N.value = 1
        bench.edge = 0
        bench.replica_writes = 0
        ended = await bench.until_ready()
        bench.check(ended == done, f"{name}: READY {ended} edges after the release, not {done}")
        bench.check(bench.outputs() == (1, 0, first_pass + 1),
                    f"{name}: READY, CAL_FAIL, CAL_CODE = {bench.outputs()}")
        bench.check(bench.replica_writes == 1, f"{name}: {bench.replica_writes} replica writes, not 1")
    finish(bench, "reset_during_calibration")


@cocotb.test()
async def write_and_read_after_calibration(dut):
    bench = Bench(dut)
    await bench.start()
    bench.release_replica()
    for vdd, temp in ((1.4, -40.0), (1.8, 27.0), (1.95, 125.0)):
        name = f"model at {vdd} V, {temp} C"
        dut._log.info(name)
        dut.vdd.value = vdd
        dut.temp.value = temp
        await bench.reset()
        ended = await bench.until_ready()
        if not bench.check(ended is not None and bench.value(dut.CAL_FAIL) == 0,
                           f"{name}: calibration ended at {ended} with CAL_FAIL "
                           f"{bench.value(dut.CAL_FAIL)}"):
            continue

        # write the checkerboard to even words and its inverse to odd ones
        for word in range(16):
            dut.CE.value = 1
            dut.WE.value = 1
            dut.A.value = word
            dut.D.value = CHECKERBOARD if word % 2 == 0 else CHECKERBOARD ^ EVERY
            await bench.step()
        dut.WE.value = 0

        # read every word, with Q checked 2 ns before the edge after the one that takes it
        # The read access time is judged by the model's own bench, not here.
        errors = 0
        dut.A.value = 0
        for word in range(16):
            await bench.step()
            if word < 15:
                dut.A.value = word + 1
            else:
                dut.CE.value = 0
            await Timer(PERIOD_NS - 3, unit="ns")
            expected = CHECKERBOARD if word % 2 == 0 else CHECKERBOARD ^ EVERY
            if bench.value(dut.Q) != expected:
                errors += 1
                dut._log.error("word %d read %s, not %04x", word, dut.Q.value, expected)
        bench.check(errors == 0, f"{name}: {errors} of 16 words read wrong")
    finish(bench, "write_and_read_after_calibration")


def main():
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "cal_tb"
    results = build / "results.txt"
    build.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    (build / "results.xml").unlink(missing_ok=True)
    if not MODEL.is_file():
        print(f"no model at {MODEL}")
        return 1

    print(f"building {MODEL.relative_to(ROOT) if MODEL.is_relative_to(ROOT) else MODEL} with the logic")
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "tonwell8_cal.sv", MODEL], hdl_toplevel="tonwell8_model",
                 build_dir=build, timescale=("1ns", "1ps"), always=True)
    xml = runner.test(hdl_toplevel="tonwell8_model", test_module="cal_tb",
                      test_dir=ROOT / "benches", build_dir=build,
                      results_xml=str(build / "results.xml"),
                      seed=1, extra_env={"CAL_TB_RESULTS": str(results)})

    # every test must have run and written its results
    failures = []
    tests = [case.get("name") for case in ElementTree.parse(xml).iter("testcase")]
    for case in ElementTree.parse(xml).iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failures.append(f"{case.get('name')}: the test stopped with an error")
    lines = results.read_text().splitlines() if results.is_file() else []
    finished = {line.split()[1] for line in lines if line.startswith("test ")}
    for test in tests:
        if test not in finished:
            failures.append(f"{test}: wrote no results")
    failures += [line.removeprefix("FAILED ") for line in lines if line.startswith("FAILED ")]
    checks = sum(int(line.split("checks=")[1].split()[0]) for line in lines if line.startswith("test "))

    # the held RECAL case has a row of its own as well
    held = "recal_after_held_recal"
    if held not in tests:
        failures.append(f"{held}: did not run")
    held_failures = [failure for failure in failures if failure.startswith(f"{held}:")]

    print(f"{len(tests)} tests, {checks} checks")
    for failure in failures:
        print("FAILED", failure)
    print(f"recal_after_held_failures = {len(held_failures)}")
    print(f"failures = {len(failures)}")
    return 0 if tests else 1


if __name__ == "__main__":
    sys.exit(main())
