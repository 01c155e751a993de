import math
import os
from pathlib import Path

import cocotb

from closed_loop import (BAND, CAL, CAL_SELECT, COUNT, CTRL, ENABLE, ERROR, LOCK_LOST, OVERRIDE, PUMP0, RELOCK,
                         START, STATUS, STATES, ADDRESSES, ClosedLoop, drift)
from kazan.logic import REFERENCE, WINDOW, plan, plant_counts
from kazan.plant import Plant

FOLDER = Path(os.environ.get("LOGIC_FOLDER", "."))
TIMEOUT = int(os.environ.get("LOGIC_CASE_CYCLES", "2000000")) * 12.5

BIAS_CYCLES = 800
COLD_START_CYCLES = 110_000
RELOCK_CYCLES = 4_000
LOCK_CYCLES = 6_000


def case(function):
    return cocotb.test(timeout_time=TIMEOUT, timeout_unit="ns")(function)


def make_plant(shift=0.0):
    given = os.environ.get("LOGIC_PLANT")
    if given:
        return Plant.from_json(given)
    return Plant.nominal(shift=shift)


async def start_loop(dut, name, plant, seed=1):
    loop = ClosedLoop(dut, plant, FOLDER / name, seed=seed)
    await loop.reset()
    return loop


async def wait_lock(loop, limit=LOCK_CYCLES):
    return await loop.run_until(lambda: loop.locked, limit)


def settled_frequency(loop, ratio, what):
    frequency = loop.plant.frequency
    target = ratio * REFERENCE
    error = (frequency - target) / target
    loop.check(abs(error) < 10e-6, f"{what}: oscillator at {frequency / 1e9:.6f} GHz, {error * 1e6:.2f} ppm "
                                   f"from {target / 1e9:.3f} GHz")


def check_lock_point(loop, what):
    plant = loop.plant
    loop.check(plant.taps[0] <= plant.tune <= plant.taps[2],
               f"{what}: lock point {plant.tune:.4f} V between the outer taps "
               f"{plant.taps[0]:.4f} and {plant.taps[2]:.4f} V")


def check_calibration(loop, registers, ratio, tolerance):
    truth = plant_counts(loop.plant, ratio)
    worst = max(abs(registers["CAL"][band][tap] - truth[band][tap]) for band in range(4) for tap in range(3))
    loop.check(worst <= tolerance, f"tap counts within {tolerance} of the plant's, worst {worst:.2f}")
    return truth


def check_choice(loop, registers, calibration_ratio, run_ratio, what):
    """Chosen band and its code against the rule, on the stored counts and on the plant's own."""
    band = registers["BAND"] & 0x3
    chosen, bands = plan(registers["CAL"], calibration_ratio, run_ratio)
    exact, exact_bands = plan(plant_counts(loop.plant, calibration_ratio), calibration_ratio, run_ratio)
    loop.check(band == chosen, f"{what}: band {band}, rule on the stored counts {chosen}")
    loop.check(band == exact, f"{what}: band {band}, rule on the plant's curves {exact}")
    if chosen is not None and band == chosen:
        code = registers[f"PUMP{band}"]
        loop.check(abs(code - bands[band]["code"]) <= 1 and abs(code - exact_bands[band]["code"]) <= 1,
                   f"{what}: code {code}, rule {bands[band]['code']} on the stored counts and "
                   f"{exact_bands[band]['code']} on the plant's (crossing {bands[band]['crossing']:+.3f} tap)")
    return exact


async def start_and_lock(loop, ratio, what):
    await loop.cold_start(ratio)
    done = await loop.run_until(lambda: loop.state == 8, COLD_START_CYCLES)
    loop.check(done, f"{what}: calibration and release within {COLD_START_CYCLES} cycles")
    locked = await wait_lock(loop)
    loop.check(locked, f"{what}: lock reported")
    return locked


@case
async def cold_start(dut):
    plant = make_plant()
    loop = await start_loop(dut, "cold_start", plant)
    await cold_start_case(loop, 31, "cold start at N 31")
    loop.finish("cold_start", await loop.registers())


async def cold_start_case(loop, ratio, what):
    locked = await start_and_lock(loop, ratio, what)
    await loop.run(2_000)
    registers = await loop.registers()
    check_calibration(loop, registers, ratio, 2)
    check_choice(loop, registers, ratio, ratio, what)
    if locked:
        settled_frequency(loop, ratio, what)
        check_lock_point(loop, what)
        loop.check(loop.locked and not loop.lock_lost, f"{what}: still locked, no loss of lock")
    return registers
