"""cocotb side of the TRIM checks: sspll_ctrl's own search, from a table of amp_high by tail code."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.plant import Parameters, Plant

TRIM = 3
STATES = ("RESET", "BIAS", "BAND", "TRIM", "FINE", "FLL", "SS", "LOCKED", "NO_BAND", "AMP_FAIL")
LIMIT_CYCLES = 4000


@cocotb.test()
async def trim(dut):
    request = json.loads(Path(os.environ["TRIM_RTL_REQUEST"]).read_text())
    table = request["table"]
    dut.reset.value = 1
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    dut.amp_high.value = 0
    Clock(dut.ref_clk, 4, unit="ns").start()
    await Timer(10, unit="ns")

    # With the plant, amp_high comes from its table. Without it the oscillator is dead, band search
    # ends on band 0, and the bench holds amp_high at the table's level only in the cycle before
    # each step's read edge and at the opposite level in every other cycle.
    if request["plant"]:
        Plant(dut, Parameters(amp_high_by_code=tuple(table))).start(cocotb)
    else:
        for name in ("fdiv", "up", "dn"):
            getattr(dut, name).value = 0
        dut.q.value = 0
    read_edges = set(request["read_edges"])

    await Timer(40, unit="ns")
    dut.reset.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk_logic)
    await FallingEdge(dut.clk_logic)
    dut.reg_write_data.value = 0b101
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_logic)
    dut.reg_write.value = 0

    # edge 0 enters TRIM, so the first falling edge in TRIM comes before edge 1
    steps, evaluations, entered = [], [], None
    for cycle in range(LIMIT_CYCLES):
        await FallingEdge(dut.clk_logic)
        state = int(dut.status.value) >> 4
        if state == TRIM and entered is None:
            entered = cycle
        if entered is not None and state != TRIM:
            break
        if state != TRIM:
            continue
        following = cycle - entered + 1
        tail = int(dut.tail.value)
        if not request["plant"]:
            level = table[tail]
            if level is None:
                raise AssertionError(f"TRIM put code {tail} on the oscillator, which the table does not hold")
            dut.amp_high.value = level if following in read_edges else 1 - level
        if int(dut.control.timer.value) == 0:
            steps.append([int(dut.control.tail_trial.value), tail])
            evaluations.append(following)
    else:
        raise AssertionError(f"TRIM did not end within {LIMIT_CYCLES} cycles")

    result = {"steps": steps, "evaluations": evaluations, "state": STATES[int(dut.status.value) >> 4],
              "tail": int(dut.tail.value)}
    Path(os.environ["TRIM_RTL_RESULT"]).write_text(json.dumps(result))
