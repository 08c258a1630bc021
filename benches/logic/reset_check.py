"""Outputs after reset with no clock"""

import json
import os

import cocotb
from cocotb.triggers import Timer

from logic_loop import INPUTS, PORT_WIDTHS


@cocotb.test()
async def reset_without_clock(dut):
    """Hold the clocks low, raise reset once and record every output."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(1, "ns")
    dut.reset.value = 1
    await Timer(5, "ns")
    values = {name: str(getattr(dut, name).value) for name in PORT_WIDTHS}
    for name, value in values.items():
        dut._log.info(f"{name} = {value}")
    with open(os.environ["LOGIC_RESET_VALUES"], "w") as stream:
        json.dump(values, stream, indent=1)
