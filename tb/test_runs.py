"""Lock time and temperature ramp for the model bench, with the RTL in the loop."""
import json
import math
import os

import cocotb

from harness import Bench
from ishphaselock.logic_runner import LOCK_LIMIT
from ishphaselock.model import Loop, Params

FREQUENCY = 1.6e9
RAMP_TIME = 1e-3
RAMP_TEMPS = (0.0, 105.0)
SETTLE = 100e-9


def setup():
    params = Params.load(os.environ["LOGIC_PARAMS"])
    return params, os.environ["LOGIC_OUT"]


async def locked(dut, loop):
    bench = Bench(dut, loop)
    await bench.reset()
    cycles = math.ceil(LOCK_LIMIT / (4 * loop.period))
    await bench.run(cycles, until=lambda b: b.lock or b.search_fail)
    assert bench.lock, (f"no LOCK within {LOCK_LIMIT * 1e6:g} us (band {bench.band}, "
                        f"SEARCH_FAIL {bench.search_fail})")
    return bench


@cocotb.test()
async def lock_time(dut):
    params, output = setup()
    loop = Loop(params, 1 / FREQUENCY)
    bench = Bench(dut, loop)
    await bench.reset()
    cycles = math.ceil(LOCK_LIMIT / (4 * loop.period))
    await bench.run(cycles, until=lambda b: b.lock or b.search_fail)

    # a loop that never locks is a result, reported as the whole limit
    if bench.lock:
        # LOCK rises half a cycle before the falling edge that reads it
        seconds = bench.seconds(bench.lock_rises[0] - bench.released - 0.5)
    else:
        seconds = LOCK_LIMIT
    with open(output, "w") as file:
        json.dump({"lock_time": seconds, "locked": bool(bench.lock), "band": bench.band,
                   "search_fail": bool(bench.search_fail)}, file)


@cocotb.test()
async def ramp(dut):
    params, output = setup()
    loop = Loop(params, 1 / FREQUENCY, temp=RAMP_TEMPS[0])
    bench = await locked(dut, loop)
    drops, moves = len(bench.lock_drops), len(bench.band_moves)

    cycles = round(RAMP_TIME / (4 * loop.period))
    settle = math.ceil(SETTLE / (4 * loop.period))
    start, span = RAMP_TEMPS[0], RAMP_TEMPS[1] - RAMP_TEMPS[0]
    step = bench.step
    last_move = -settle - 1
    worst = 0.0
    for count in range(1, cycles + 1):
        loop.temp = start + span * count / cycles
        sample = await step()
        if bench.band_move:
            last_move = bench.cycle
        if bench.cycle - last_move > settle:
            worst = max(worst, abs(sample.error))

    result = {"drops": len(bench.lock_drops) - drops, "moves": len(bench.band_moves) - moves,
              "error_ps": worst * 1e12, "lock_at_end": bench.lock, "band": bench.band}
    with open(output, "w") as file:
        json.dump(result, file)
