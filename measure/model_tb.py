"""Model testbench: reset, calibrate, write and read the farthest word, time CLK to Q"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, RisingEdge, Timer, ValueChange

PERIOD_NS = 20
SETTLE_NS = 0.4
CAL_LIMIT = 100
FAR_WORD = 15
NEAR_WORD = 14
FAR_DATA = 0xF0F0
NEAR_DATA = 0x0F0F


async def request(dut, ce, we=0, address=0, data=0):
    """Change the request a flop's clock-to-Q after the rising edge, as a core does."""
    await RisingEdge(dut.CLK)
    await Timer(SETTLE_NS, unit="ns")
    dut.CE.value = ce
    dut.WE.value = we
    dut.A.value = address
    dut.D.value = data


@cocotb.test()
async def read_farthest_word(dut):
    vdd = float(os.environ["MODEL_VDD"])
    temp = float(os.environ["MODEL_TEMP"])
    dut.vdd.value = vdd
    dut.temp.value = temp
    dut.RST_N.value = 0
    dut.RECAL.value = 0
    dut.CE.value = 0
    dut.WE.value = 0
    dut.A.value = 0
    dut.D.value = 0
    cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start())

    # reset and calibrate
    for _ in range(2):
        await RisingEdge(dut.CLK)
    await Timer(SETTLE_NS, unit="ns")
    dut.RST_N.value = 1
    cycles = 0
    while not int(dut.READY.value):
        await RisingEdge(dut.CLK)
        cycles += 1
        assert cycles <= CAL_LIMIT, f"READY not up {CAL_LIMIT} cycles after reset"
    code = int(dut.CAL_CODE.value)
    fail = int(dut.CAL_FAIL.value)
    dut._log.info("calibrated to code %d in %d cycles, fail %d", code, cycles, fail)

    # write the two words, then read the near word and the far word
    await Timer(SETTLE_NS, unit="ns")
    dut.CE.value = 1
    dut.WE.value = 1
    dut.A.value = NEAR_WORD
    dut.D.value = NEAR_DATA
    await request(dut, 1, 1, FAR_WORD, FAR_DATA)
    await request(dut, 1, 0, NEAR_WORD)
    await request(dut, 1, 0, FAR_WORD)
    errors = 0
    await RisingEdge(dut.CLK)
    near = int(dut.Q.value) if dut.Q.value.is_resolvable else -1
    await Timer(SETTLE_NS, unit="ns")
    dut.CE.value = 0

    # time the far word's read from the edge that took it
    # The edge above took the far word's read; Q answers it within the cycle.
    start = cocotb.utils.get_sim_time(unit="ps") - SETTLE_NS * 1000
    answered = await First(ValueChange(dut.Q), Timer(PERIOD_NS - 2 * SETTLE_NS, unit="ns"))
    now = cocotb.utils.get_sim_time(unit="ps")
    far = int(dut.Q.value) if dut.Q.value.is_resolvable else -1
    access_ns = (now - start) / 1000
    if near != NEAR_DATA:
        errors += 1
        dut._log.error("word %d read %#x, not %#x", NEAR_WORD, near, NEAR_DATA)
    if far != FAR_DATA or isinstance(answered, Timer):
        errors += 1
        dut._log.error("word %d read %#x, not %#x", FAR_WORD, far, FAR_DATA)
    dut._log.info("CLK to Q %.4f ns at code %d", access_ns, code)

    result = {"access_ns": access_ns, "code": code, "fail": fail, "cal_cycles": cycles,
              "read_errors": errors, "write_ns": float(dut.write_ns.value),
              "standby_ua": float(dut.standby_ua.value)}
    with open(os.environ["MODEL_RESULT"], "w") as handle:
        json.dump(result, handle)
    assert errors == 0, f"{errors} read errors"
