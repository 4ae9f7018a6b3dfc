"""Cold start of the loop with the logic attached: sspll_ctrl in Icarus through cocotb, around model.plant.

run(parameters, no_band=False) simulates from reset through BAND, TRIM, FINE, FLL and SS
to LOCKED in a temporary folder and returns a ColdStart:

    cold_start_us    enable to lock in microseconds, or None if lock never rose within RUN_LIMIT_US
    no_band_flagged  True when the sequencer stopped in NO_BAND with lock low
    state            the sequencer's state at the end, by name
    band, tail       the codes it left on the oscillator

parameters is a model.plant.Parameters or a dict of its fields, for example
{"band_hz": [32 frequencies at vtune 0.6 V, band 0 first], "kvco_hz_per_v": 185e6,
"swing_v_by_code": [32 tank swings in V], "helper_tau_s": 0.8e-6, "ss_tau_s": 50e-9}.
Fields left out keep their nominal values. With amp_high_by_code, amp_high in TRIM comes from
that table, and a code that it does not hold stops the run. With no_band=True every band is moved
200 MHz above 8 GHz, out of reach of the tune window. Icarus (iverilog, vvp) and
cocotb must be installed; a run that cannot complete raises ColdStartError.
"""

import dataclasses
import json
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_LIMIT_US = 40
STATES = ("RESET", "BIAS", "BAND", "TRIM", "FINE", "FLL", "SS", "LOCKED", "NO_BAND", "AMP_FAIL")


class ColdStartError(Exception):
    pass


@dataclasses.dataclass
class ColdStart:
    cold_start_us: float | None
    no_band_flagged: bool
    state: str
    band: int
    tail: int


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ColdStartError("no RTL in rtl/")
    return sources


def simulate(folder, test_module, module_path, extra_env=None, parameters=None, log_file=None):
    """Build sspll_ctrl in Icarus and run a cocotb module against it, printing to stdout or to log_file."""
    import shutil

    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ColdStartError(f"missing tool: {tool}")
    for path in (str(ROOT), str(module_path)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="sspll_ctrl", build_dir=Path(folder) / "build",
                 timescale=("1ns", "1fs"), parameters=parameters or {}, always=True, log_file=log_file)
    return runner.test(test_module=test_module, hdl_toplevel="sspll_ctrl", build_dir=Path(folder) / "build",
                       test_dir=folder, extra_env=extra_env or {}, timescale=("1ns", "1fs"), log_file=log_file)


def _parameters(parameters):
    from model.plant import Parameters

    if isinstance(parameters, Parameters):
        return parameters
    if dataclasses.is_dataclass(parameters):
        parameters = dataclasses.asdict(parameters)
    fields = {field.name for field in dataclasses.fields(Parameters)}
    unknown = set(parameters) - fields
    if unknown:
        raise ColdStartError(f"unknown plant parameters: {sorted(unknown)}")
    values = {name: tuple(value) if isinstance(value, (list, tuple)) else value for name, value in parameters.items()}
    return Parameters(**values)


def run(parameters, no_band=False):
    plant = _parameters(parameters)
    if no_band:
        shift = 8.0e9 + 200e6 - min(plant.band_hz)
        plant = plant.with_changes(band_hz=tuple(f + shift for f in plant.band_hz))
    with tempfile.TemporaryDirectory(prefix="coldstart") as folder:
        folder = Path(folder)
        request = folder / "parameters.json"
        answer = folder / "result.json"
        request.write_text(json.dumps(dataclasses.asdict(plant)))
        log = folder / "coldstart.log"

        # cocotb's runner exits when a test fails, for one when the plant meets a code it has no amp_high for
        try:
            simulate(folder, "model.coldstart", ROOT,
                     {"COLDSTART_PARAMETERS": str(request), "COLDSTART_RESULT": str(answer)}, log_file=log)
        except SystemExit:
            answer.unlink(missing_ok=True)
        if not answer.exists():
            tail = log.read_text()[-3000:] if log.exists() else "no log"
            raise ColdStartError(f"the cold-start run wrote no result:\n{tail}")
        result = json.loads(answer.read_text())
    return ColdStart(**result)


# the cocotb side, run inside the simulator

def _cocotb_test():
    import cocotb
    from cocotb.clock import Clock
    from cocotb.simtime import get_sim_time
    from cocotb.triggers import FallingEdge, RisingEdge, Timer

    from model.plant import Plant

    @cocotb.test()
    async def cold_start(dut):
        plant = _parameters(json.loads(Path(os.environ["COLDSTART_PARAMETERS"]).read_text()))
        dut.reset.value = 1
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        Clock(dut.ref_clk, 4, unit="ns").start()
        await Timer(10, unit="ns")
        Plant(dut, plant).start(cocotb)
        await Timer(40, unit="ns")
        dut.reset.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk_logic)

        # CTRL: enable and relock_on_lol
        await FallingEdge(dut.clk_logic)
        dut.reg_write_data.value = 0b101
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_logic)
        start = get_sim_time("ns")
        await FallingEdge(dut.clk_logic)
        dut.reg_write.value = 0

        took = None
        while get_sim_time("ns") - start < RUN_LIMIT_US * 1000:
            if int(dut.lock.value):
                took = (get_sim_time("ns") - start) / 1000
                break
            if int(dut.status.value) >> 4 in (8, 9):
                break
            await Timer(10, unit="ns")
        state = STATES[int(dut.status.value) >> 4]
        result = {"cold_start_us": took,
                  "no_band_flagged": state == "NO_BAND" and not int(dut.lock.value),
                  "state": state, "band": int(dut.band.value), "tail": int(dut.tail.value)}
        Path(os.environ["COLDSTART_RESULT"]).write_text(json.dumps(result))

    return cold_start


if "COLDSTART_PARAMETERS" in os.environ:
    cold_start = _cocotb_test()
