"""Cold start to lock for one parameter set"""

import os

import cocotb

from logic_loop import LogicLoop, ScaledPlant
from logic_trace import TRACE_HEADER


@cocotb.test()
async def cold_start(dut):
    """Run from reset until locked or cal_fail rises, tracing both every reference cycle."""
    plant = ScaledPlant(os.environ["LOGIC_PARAMS"], start=os.environ.get("LOGIC_START", "vmid"))
    loop = LogicLoop(dut, plant)
    await loop.reset()
    await loop.run(int(os.environ["LOGIC_LIMIT"]), stop=lambda out: out["locked"] == 1 or out["cal_fail"] == 1)
    with open(os.environ["LOGIC_TRACE"], "w") as stream:
        stream.write(TRACE_HEADER + "\n")
        for row in loop.trace:
            stream.write(f"{row['cycle']} {row['locked']} {row['cal_fail']}\n")
    dut._log.info(f"stopped at cycle {loop.cycle}: locked {loop.trace[-1]['locked']}, "
                  f"cal_fail {loop.trace[-1]['cal_fail']}, band {loop.trace[-1]['band']}")
