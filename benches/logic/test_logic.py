import math
import os
from pathlib import Path

import cocotb

from closed_loop import (BAND, CAL, CAL_SELECT, COUNT, CTRL, ENABLE, ERROR, LOCK_LOST, OVERRIDE, PUMP0, RELOCK,
                         START, STATUS, STATES, ADDRESSES, ClosedLoop, drift)
from kazan.logic import BAND_STEPS, BIAS_WAIT, GAIN, REFERENCE, WINDOW, confirm, plan, plant_counts
from kazan.plant import Plant

FOLDER = Path(os.environ.get("LOGIC_FOLDER", "."))
TIMEOUT = int(os.environ.get("LOGIC_CASE_CYCLES", "2000000")) * 12.5

BIAS_CYCLES = BIAS_WAIT
COLD_START_CYCLES = 116_000
RELOCK_CYCLES = 4_000
LOCK_CYCLES = 6_000
PERIOD = 12_500_000
# a PUMP code that no plan writes at the nominal plant, set before a start so that a refused band shows
SENTINEL = 50
# one count of the confirm window in counts of a calibration window at the same N
CONFIRM_COUNT = 32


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
    low, _, high = plant.levels()
    loop.check(low <= plant.tune <= high,
               f"{what}: lock point {plant.tune:.4f} V between band {plant.band}'s outer taps "
               f"{low:.4f} and {high:.4f} V")


def check_calibration(loop, registers, ratio, tolerance):
    truth = plant_counts(loop.plant, ratio)
    worst = max(abs(registers["CAL"][band][tap] - truth[band][tap]) for band in range(4) for tap in range(3))
    loop.check(worst <= tolerance, f"tap counts within {tolerance} of the plant's, worst {worst:.2f}")
    return truth


def check_code_slope(loop, registers, calibration_ratio, run_ratio, what, tolerance=0.11):
    """Written code against the code rule on the plant's own slope at the lock point.

    The tolerance is the product of the architecture's calibration terms: the parabola's slope error
    (5%), the count error at 0.85 of a tap step (3.5%) and the code's rounding (2%)."""
    plant = loop.plant
    band = registers["BAND"] & 0x3
    code = registers[f"PUMP{band}"]
    spacing = (plant.levels(band)[2] - plant.levels(band)[0]) / 2
    slope = -plant.curves[band](plant.tune)[1] * spacing * WINDOW / (calibration_ratio * plant.reference)
    if not loop.check(slope > 0, f"{what}: band {band} falls at the lock point, {slope:.1f} counts a tap step"):
        return
    ideal = GAIN * run_ratio / (calibration_ratio * slope)
    loop.check(abs(code / ideal - 1) <= tolerance,
               f"{what}: code {code} against {ideal:.1f} from the plant's slope at {plant.tune:.4f} V "
               f"({(code / ideal - 1) * 100:+.1f}%, within {tolerance * 100:.0f}%)")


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


async def preset_codes(loop, value=SENTINEL):
    # the register port takes writes two cycles after reset, once its synchroniser has released
    await loop.run(4)
    for band in range(4):
        await loop.write(PUMP0 + band, value)
    codes = [await loop.read(PUMP0 + band) for band in range(4)]
    loop.check(codes == [value] * 4, f"PUMP codes set to {value} before the start, read {codes}")
    return [value] * 4


def check_refused_codes(loop, registers, before, calibration_ratio, run_ratio, what):
    """Every band that the rule refuses on the stored counts keeps the PUMP code it had before the plan."""
    _, bands = plan(registers["CAL"], calibration_ratio, run_ratio)
    final = registers["BAND"] & 0x3
    refused = [band for band in range(4) if not bands[band]["eligible"] and band != final]
    codes = [registers[f"PUMP{band}"] for band in refused]
    loop.check(codes == [before[band] for band in refused],
               f"{what}: refused bands {refused} keep PUMP codes {[before[band] for band in refused]}, read {codes}")


def pump_codes(registers):
    return [registers[f"PUMP{band}"] for band in range(4)]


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
    registers = await cold_start_case(loop, 31, "cold start at N 31")
    check_code_slope(loop, registers, 31, 31, "cold start at N 31")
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


def tune_for(plant, band, frequency):
    """Tune at which the band's curve reaches frequency, by bisection on the falling curve."""
    low, high = 0.0, plant.vdd
    for _ in range(60):
        middle = (low + high) / 2
        if plant.curves[band](middle)[0] > frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bands_crossing(plant, frequency):
    """Bands whose curve passes frequency between its outer taps, on the plant's own curves."""
    crossing = []
    for band in range(4):
        low, _, high = plant.levels(band)
        if plant.curves[band](low)[0] >= frequency >= plant.curves[band](high)[0]:
            crossing.append(band)
    return crossing


def expected_choice(plant, ratio):
    chosen, bands = plan(plant_counts(plant, ratio), ratio, ratio)
    return chosen, bands


async def relock_case(loop, ratio, what, calibration_ratio):
    await loop.change_channel(ratio)
    released = await loop.run_until(lambda: loop.state == 8, RELOCK_CYCLES)
    loop.check(released, f"{what}: relock released within {RELOCK_CYCLES} cycles")
    locked = await wait_lock(loop)
    loop.check(locked, f"{what}: lock reported")
    await loop.run(2_000)
    registers = await loop.registers()
    check_choice(loop, registers, calibration_ratio, ratio, what)
    if locked:
        settled_frequency(loop, ratio, what)
        check_lock_point(loop, what)
    return registers


async def shifted_case(dut, name, shift):
    plant = make_plant(shift)
    loop = await start_loop(dut, name, plant)
    before = await preset_codes(loop)
    for ratio in (30, 31):
        what = f"bands shifted {shift * 100:+.1f}% at N {ratio}"
        chosen, _ = expected_choice(plant, ratio)
        if chosen is None:
            crossing = bands_crossing(plant, ratio * plant.reference)
            loop.check(not crossing, f"{what}: the plant has no band that crosses the target between the outer taps, "
                                     f"bands crossing {crossing}")
        if ratio == 30:
            await loop.cold_start(ratio)
            await loop.run_until(lambda: loop.state in (8, 9), COLD_START_CYCLES)
        else:
            await loop.change_channel(ratio)
            await loop.run_until(lambda: loop.state in (8, 9), RELOCK_CYCLES)
        if chosen is None:
            await loop.run(LOCK_CYCLES)
            status = await loop.read(STATUS)
            loop.check(status & 0x4 and not loop.locked, f"{what}: calibration failed reported, no lock")
            registers = await loop.registers()
            loop.check(pump_codes(registers) == before, f"{what}: every PUMP code kept, {pump_codes(registers)}")
            continue
        locked = await wait_lock(loop)
        loop.check(locked, f"{what}: lock reported")
        await loop.run(2_000)
        registers = await loop.registers()
        check_choice(loop, registers, 30, ratio, what)
        check_refused_codes(loop, registers, before, 30, ratio, what)
        before = pump_codes(registers)
        if locked:
            settled_frequency(loop, ratio, what)
            check_lock_point(loop, what)
            check_code_slope(loop, registers, 30, ratio, what)
    loop.finish(name, await loop.registers())


@case
async def shift_plus_2p5(dut):
    await shifted_case(dut, "shift_plus_2p5", 0.025)


@case
async def shift_minus_2p5(dut):
    await shifted_case(dut, "shift_minus_2p5", -0.025)


@case
async def shift_plus_4p5(dut):
    await shifted_case(dut, "shift_plus_4p5", 0.045)


@case
async def shift_minus_4p5(dut):
    await shifted_case(dut, "shift_minus_4p5", -0.045)


@case
async def tap_settling(dut):
    # the preset buffer's worst settling at ss_hot, 1 us to within a few mV, as a single time constant
    plant = make_plant()
    plant.settling = 0.2e-6
    loop = await start_loop(dut, "tap_settling", plant)
    await cold_start_case(loop, 31, "tap settling 0.2 us")
    waits, errors = [], []
    for index, cycle in enumerate(loop.window_cycles[:12]):
        changed = max(change for change, tap in loop.tap_changes if change <= cycle)
        # the window's first sample comes 2.5 cycles before the cycle that shows the counting state
        waits.append(cycle - 2.5 - changed)
        errors.append(abs(plant.trace[cycle - 3][3] - plant.taps[index // 3][index % 3]))
    loop.check(len(waits) == 12 and min(waits) >= 160,
               f"each of {len(waits)} windows starts 2 us or more after its tap, shortest {min(waits, default=0)} cycles")
    loop.check(len(errors) == 12 and max(errors) < 1e-3,
               f"tune within 1 mV of its tap at each window's start, worst {max(errors, default=1) * 1e3:.3f} mV")
    loop.finish("tap_settling", await loop.registers())


@case
async def railed_and_slip(dut):
    plant = make_plant()
    loop = await start_loop(dut, "railed_and_slip", plant)
    ratio = 31
    band, bands = expected_choice(plant, ratio)
    await loop.preset_start(ratio, band, bands[band]["code"])
    locked = await loop.run_until(lambda: loop.locked, BIAS_CYCLES + RELOCK_CYCLES + LOCK_CYCLES)
    loop.check(locked, "preset start: lock reported")

    # locked, then tune clamped 0.3% above the target
    await loop.write(STATUS, LOCK_LOST)
    plant.clamp(tune_for(plant, band, ratio * REFERENCE * 1.003))
    lost_at, relocked = None, False
    for cycle in range(100 * 64):
        await loop.cycle()
        if lost_at is None and loop.lock_lost:
            lost_at = cycle
        relocked |= lost_at is not None and loop.locked
    loop.check(lost_at is not None, f"clamped 0.3% off while locked: loss of lock reported after {lost_at} cycles")
    loop.check(lost_at is not None and not relocked, "clamped 0.3% off: no lock reported after the loss in 100 windows")

    # relocked while railed 0.3% above the target
    plant.clamp(None)
    locked = await wait_lock(loop, 2 * LOCK_CYCLES)
    loop.check(locked, "clamp released: lock reported again")
    plant.clamp(tune_for(plant, band, ratio * REFERENCE * 1.003))
    await loop.relock(ratio)
    await loop.run_until(lambda: loop.state == 8, RELOCK_CYCLES)
    lock_seen = False
    for _ in range(100 * 64):
        await loop.cycle()
        lock_seen |= loop.locked
    loop.check(not lock_seen, "tune railed 0.3% off: no lock in 100 windows")

    # released, then one divider cycle slipped
    plant.clamp(None)
    locked = await wait_lock(loop, 2 * LOCK_CYCLES)
    loop.check(locked, "clamp released: lock reported")
    await loop.write(STATUS, LOCK_LOST)
    await loop.run(640)
    loop.check(not loop.lock_lost, "locked: no loss of lock before the slip")
    plant.slip(ratio)
    await loop.run(3 * 64)
    loop.check(loop.lock_lost, "one divider cycle slipped: loss of lock reported")
    status = await loop.read(STATUS)
    loop.check(status & LOCK_LOST, f"STATUS holds the loss of lock ({status:#06x})")
    loop.finish("railed_and_slip", await loop.registers())


@case
async def sampling_edge_steps(dut):
    plant = make_plant()
    loop = await start_loop(dut, "sampling_edge_steps", plant)
    ratio = 31
    # div_clk's delay steps by up to 0.3 ns each cycle, so edges near a sampling edge cross it back and forth
    loop.steps = [0, 300_000, -300_000, 120_000, -120_000, 10_000, -10_000]
    loop.delivered = []
    await loop.cold_start(ratio)
    done = await loop.run_until(lambda: loop.state in (8, 9), COLD_START_CYCLES)
    loop.check(done, "calibration finished")
    registers = await loop.registers()
    truth = plant_counts(plant, ratio)
    delivered = sorted(loop.delivered)
    worst_plant = worst_edges = 0.0
    for index, cycle in enumerate(loop.window_cycles[:12]):
        # the window's first sample is taken on the falling edge 1.5 cycles before the sequencer stores it,
        # one cycle before the cycle that shows the counting state
        start = int((cycle - 2.5) * 12_500_000)
        end = start + WINDOW * 12_500_000
        edges = sum(1 for time in delivered if start < time <= end)
        measured = registers["CAL"][index // 3][index % 3]
        worst_edges = max(worst_edges, abs(measured - edges))
        worst_plant = max(worst_plant, abs(measured - truth[index // 3][index % 3]))
    loop.check(len(loop.window_cycles) >= 12, f"{len(loop.window_cycles)} calibration windows seen")
    loop.check(worst_edges <= 1, f"counts within 1 of the edges delivered in each window, worst {worst_edges}")
    loop.check(worst_plant <= 1, f"counts within 1 of the plant's frequency at the taps, worst {worst_plant:.2f}")
    loop.finish("sampling_edge_steps", registers)


@case
async def jitter_skew_sweep(dut):
    plant = make_plant()
    loop = await start_loop(dut, "jitter_skew_sweep", plant, seed=12)
    ratio = 31
    band, bands = expected_choice(plant, ratio)
    await loop.preset_start(ratio, band, bands[band]["code"])
    await loop.run_until(lambda: loop.locked, BIAS_CYCLES + RELOCK_CYCLES + LOCK_CYCLES)
    loop.jitter = 30_000
    period = 12_500_000
    skews = sorted(set([step * period // 32 for step in range(32)]
                       + [period // 2 + offset for offset in (-40_000, -15_000, 15_000, 40_000)]
                       + [15_000, 40_000, period - 40_000, period - 15_000]))
    false_losses, unlocked = [], []
    for skew in skews:
        await loop.relock(ratio)
        loop.skew = skew
        await loop.write(STATUS, LOCK_LOST)
        if not await loop.run_until(lambda: loop.locked, RELOCK_CYCLES + LOCK_CYCLES):
            unlocked.append(skew)
            continue
        lost = False
        for _ in range(32 * 64):
            await loop.cycle()
            lost |= loop.lock_lost or not loop.locked
        if lost:
            false_losses.append(skew)
    loop.check(not unlocked, f"lock at each of {len(skews)} skews with 30 ps of jitter, unlocked at {unlocked} fs")
    loop.check(not false_losses, f"no loss of lock over 32 windows at any skew, lost at {false_losses} fs")
    loop.finish("jitter_skew_sweep", await loop.registers())


async def failing_shift_case(dut, name, shift):
    plant = make_plant(shift)
    loop = await start_loop(dut, name, plant)
    what = f"bands {abs(shift) * 100:.0f}% {'high' if shift > 0 else 'low'}"
    crossing = {ratio: bands_crossing(plant, ratio * plant.reference) for ratio in (30, 31)}
    loop.check(not crossing[30] and not crossing[31], f"{what}: no band crosses either channel between its outer "
                                                      f"taps on the plant's curves, bands crossing {crossing}")
    before = await preset_codes(loop)
    await loop.cold_start(31)
    await loop.run_until(lambda: loop.state in (8, 9), COLD_START_CYCLES)
    status = await loop.read(STATUS)
    loop.check(status & 0x4, f"{what}: STATUS reports calibration failed ({status:#06x})")
    registers = await loop.registers()
    loop.check(pump_codes(registers) == before, f"{what}: every PUMP code kept, {pump_codes(registers)}")
    await loop.change_channel(30)
    await loop.run(LOCK_CYCLES)
    status = await loop.read(STATUS)
    loop.check(status & 0x4, f"at N 30 too: calibration failed ({status:#06x})")
    loop.check(not loop.lock_seen, "lock never reported")
    registers = await loop.registers()
    loop.check(pump_codes(registers) == before, f"at N 30: every PUMP code kept, {pump_codes(registers)}")
    loop.finish(name, registers)


@case
async def calibration_fails(dut):
    await failing_shift_case(dut, "calibration_fails", 0.15)


@case
async def shift_minus_15(dut):
    await failing_shift_case(dut, "shift_minus_15", -0.15)


def crossing_outside(counts, band, target):
    """Crossing of the band's parabola with the target, where it lies beyond the outer taps."""
    low, middle, high = counts[band]
    linear, square = (high - low) / 2, (high + low) / 2 - middle
    roots = [root.real for root in __import__("numpy").roots([square, linear, middle - target])
             if abs(root.imag) < 1e-12]
    roots = [root for root in roots if 1.0 < root < 1.5]
    return roots[0] if roots else None


@case
async def crossing_above_top_tap(dut):
    ratio = 31
    found = None
    for step in range(1, 100):
        shift = step * 0.0005
        plant = make_plant(shift)
        counts = plant_counts(plant, ratio)
        for band in range(4):
            crossing = crossing_outside(counts, band, WINDOW)
            if crossing is not None and 1.02 < crossing < 1.3:
                found = (shift, band, crossing)
                break
        if found:
            break
    loop = await start_loop(dut, "crossing_above_top_tap", make_plant(found[0] if found else 0.0))
    if not loop.check(found is not None, "a shift that puts a crossing just above the top tap"):
        loop.finish("crossing_above_top_tap", {})
    shift, above, crossing = found
    # the plant's own crossing in tap steps, continuing the spacing of the upper half beyond the top tap
    _, middle, high = loop.plant.levels(above)
    position = 1 + (tune_for(loop.plant, above, ratio * loop.plant.reference) - high) / (high - middle)
    loop.check(abs(position - crossing) <= 0.25 * (crossing - 1),
               f"bands shifted {shift * 100:+.2f}%: band {above} crosses at {crossing:+.3f} tap, "
               f"the plant's curve at {position:+.3f} tap")
    chosen, _ = expected_choice(loop.plant, ratio)
    before = await preset_codes(loop)
    await loop.cold_start(ratio)
    await loop.run_until(lambda: loop.state in (8, 9), COLD_START_CYCLES)
    await loop.run(LOCK_CYCLES)
    registers = await loop.registers()
    band = registers["BAND"] & 0x3
    loop.check(registers[f"PUMP{above}"] == before[above],
               f"band {above} refused: its PUMP code stays {before[above]}, reads {registers[f'PUMP{above}']}")
    if chosen is None:
        loop.check(registers["STATUS"] & 0x4 and not loop.lock_seen,
                   "no other band crosses between the taps: calibration failed, no lock")
    else:
        loop.check(band == chosen and band != above, f"band {band} chosen, rule {chosen}, not band {above}")
        check_lock_point(loop, "crossing above the top tap refused")
    loop.finish("crossing_above_top_tap", registers)


@case
async def illegal_ratio(dut):
    loop = await start_loop(dut, "illegal_ratio", make_plant())
    await loop.write(CTRL, 31 << 8 | ENABLE)
    for ratio in (29, 32):
        await loop.write(STATUS, ERROR)
        await loop.write(CTRL, ratio << 8 | ENABLE)
        ctrl = await loop.read(CTRL)
        status = await loop.read(STATUS)
        loop.check(ctrl >> 8 == 31, f"N {ratio} refused, N reads {ctrl >> 8}")
        loop.check(status & ERROR, f"N {ratio}: ERR set ({status:#06x})")
        loop.check(dut.swallow.value == 1, f"N {ratio}: swallow stays 1")
    await loop.write(STATUS, ERROR)
    await loop.write(CTRL, 30 << 8 | ENABLE)
    ctrl = await loop.read(CTRL)
    status = await loop.read(STATUS)
    loop.check(ctrl >> 8 == 30 and not status & ERROR, f"N 30 taken, ERR clear ({ctrl:#06x}, {status:#06x})")
    await loop.run(4)
    loop.check(dut.swallow.value == 0, "N 30: swallow 0")

    # a start with an illegal N is refused whole
    await loop.write(CTRL, 32 << 8 | ENABLE | START)
    await loop.run(4)
    status = await loop.read(STATUS)
    loop.check(status >> 8 & 0xF == 0 and status & ERROR, f"start at N 32 refused, sequencer idle ({status:#06x})")

    # a write with enable low turns the loop off whatever its N
    await loop.write(STATUS, ERROR)
    await loop.write(CTRL, 0)
    ctrl = await loop.read(CTRL)
    status = await loop.read(STATUS)
    loop.check(dut.pll_en.value == 0 and ctrl >> 8 == 30 and status & ERROR,
               f"CTRL written 0: pll_en low, N stays 30, ERR set ({ctrl:#06x}, {status:#06x})")
    loop.finish("illegal_ratio", await loop.registers())


async def channel_change_case(dut, name):
    loop = await start_loop(dut, name, make_plant())
    locked = await start_and_lock(loop, 30, "cold start at N 30")
    loop.check(locked, "locked at 2.40 GHz before the change")
    await relock_case(loop, 31, "channel change to N 31", 30)
    loop.finish(name, await loop.registers())


@case
async def channel_change(dut):
    await channel_change_case(dut, "channel_change")


def drift_towards_neighbour(plant, band, steps):
    """Drift every band by steps of the band step towards the lower-frequency neighbour (the higher one for
    band 3); returns the neighbour and the factor."""
    middles = [plant.curves[index](plant.taps[index][1])[0] for index in range(4)]
    neighbour = band + 1 if band < 3 else band - 1
    factor = 1 + steps * (middles[band] / middles[neighbour] - 1)
    drift(plant, factor)
    return neighbour, factor


@case
async def enable_dropped(dut):
    plant = make_plant()
    loop = await start_loop(dut, "enable_dropped", plant)
    ratio = 31
    await start_and_lock(loop, ratio, "cold start at N 31")
    status = await loop.read(STATUS)
    loop.check(status & 0x10, f"calibrated set after the cold start ({status:#06x})")

    # bands drifted so far that neither the band nor its neighbour clears its taps, so the relock calibrates
    # two band steps leave the neighbour a whole step off, since the taps span less than two steps of any band
    band = await loop.read(BAND) & 0x3
    drift_towards_neighbour(plant, band, 2.0)
    windows = len(loop.window_cycles)
    await loop.relock(ratio)
    again = await loop.run_until(lambda: len(loop.window_cycles) >= windows + 5, RELOCK_CYCLES + 50_000)
    await loop.run(3_000)
    status = await loop.read(STATUS)
    loop.check(again and status >> 8 & 0xF in (2, 3) and status & 0x10,
               f"drift of two band steps: the relock calibrates again, in its fifth window with calibrated still "
               f"set ({status:#06x})")
    await loop.write(CTRL, ratio << 8)
    await loop.run(2)
    status = await loop.read(STATUS)
    loop.check(status >> 8 & 0xF == 0, f"enable dropped in calibration: sequencer idle ({status:#06x})")
    loop.check(not status & 0x10, f"calibration marked void, calibrated cleared ({status:#06x})")
    loop.check(dut.pll_en.value == 0 and dut.tune_hold.value == 1 and dut.tune_sel.value == 1,
               "pll_en low, tune held at the middle tap")
    await loop.run(2_000)
    loop.check(loop.state == 0, "stays idle")

    # with the counts void an enable alone has nothing to plan from
    locks = sum(1 for _, what in loop.events if what == "lock")
    await loop.write(CTRL, ratio << 8 | ENABLE)
    await loop.run(BIAS_CYCLES + 200)
    loop.check(loop.state == 0 and sum(1 for _, what in loop.events if what == "lock") == locks,
               f"enable without start on void counts: stays idle, no lock (state {loop.state})")
    await loop.write(CTRL, ratio << 8)
    await loop.cold_start(ratio)
    await loop.run(BIAS_CYCLES + 200)
    loop.check(loop.state == 3 and dut.band.value == 0 and dut.tune_sel.value == 0,
               "a new start calibrates again from band 0 at the low tap")
    loop.finish("enable_dropped", await loop.registers())


@case
async def enable_without_start(dut):
    plant = make_plant()
    loop = await start_loop(dut, "enable_without_start", plant)
    ratio = 31
    await start_and_lock(loop, ratio, "cold start at N 31")
    windows = len(loop.window_cycles)
    await loop.write(CTRL, ratio << 8)
    await loop.run(2_000)
    loop.check(loop.state == 0 and dut.pll_en.value == 0, f"disabled: idle with pll_en low (state {loop.state})")
    written = loop.cycles
    await loop.write(CTRL, ratio << 8 | ENABLE)
    await loop.run(4)
    loop.check(loop.state == 1 and dut.pll_en.value == 1, f"enable without start: BIAS with pll_en high "
                                                           f"(state {loop.state})")
    planned = await loop.run_until(lambda: loop.state == 4, BIAS_CYCLES + 100)
    waited = loop.cycles - written
    loop.check(planned and waited >= BIAS_CYCLES, f"PLAN after {waited} cycles of bias wait, {BIAS_CYCLES} or more")
    locked = await wait_lock(loop, RELOCK_CYCLES + LOCK_CYCLES)
    loop.check(locked, "lock reported")
    loop.check(len(loop.window_cycles) == windows, "no calibration window, the stored counts serve")
    await loop.run(2_000)
    registers = await loop.registers()
    check_choice(loop, registers, ratio, ratio, "enable without start")
    if locked:
        settled_frequency(loop, ratio, "enable without start")
        check_lock_point(loop, "enable without start")
    loop.finish("enable_without_start", registers)


# edges this far after each sampling edge, in ps
SLIP_EDGES = [2, 20, 40, 60]
# windows within which a slip that the falling copy cannot see must reach the account
SLIP_WINDOWS = 40


async def slip_case(dut, name, account):
    plant = make_plant()
    loop = await start_loop(dut, name, plant)
    ratio = 31
    band, bands = expected_choice(plant, ratio)
    await loop.preset_start(ratio, band, bands[band]["code"])
    await loop.run_until(lambda: loop.locked, BIAS_CYCLES + RELOCK_CYCLES + LOCK_CYCLES)
    detector = dut.dut.detector
    unlocked, unset, missed, false_losses = [], [], [], []
    latencies = {"rising": [], "falling": []}
    for base, sample in ((0, "rising"), (PERIOD // 2, "falling")):
        for after in SLIP_EDGES:
            # An extra cycle would put two edges inside one reference period, closer than the harness's 4 ns
            # pulses, which merge, so the cases take lost cycles.
            for cycles, kind in ((-ratio, "lost"),):
                where = f"{kind} cycle {after} ps after the {sample} sample"
                loop.skew = base + after * 1000
                await loop.relock(ratio)
                # locked falls a cycle after the sequencer leaves TRACK
                await loop.run_until(lambda: not loop.locked, 8)
                if not await loop.run_until(lambda: loop.locked, RELOCK_CYCLES + LOCK_CYCLES):
                    unlocked.append(where)
                    continue
                # a loss of lock before the slip is false, and the slip waits for lock again
                await loop.write(STATUS, LOCK_LOST)
                await loop.run(20 * 64)
                if loop.lock_lost or not loop.locked:
                    false_losses.append(where)
                    await loop.write(STATUS, LOCK_LOST)
                    if not await loop.run_until(lambda: loop.locked, LOCK_CYCLES):
                        unlocked.append(where)
                        continue
                    await loop.run(20 * 64)
                await loop.write(STATUS, LOCK_LOST)
                # the account is set just after a window's judgment and holds until the next one
                await loop.run_until(lambda: detector.judge.value == 1, 2 * 64)
                await loop.cycle()
                detector.account.value = account & 0x3
                detector.seen_low.value = int(account == -1)
                detector.seen_high.value = int(account == 1)
                await loop.cycle()
                if detector.account.value.to_signed() != account or not loop.locked or loop.lock_lost:
                    unset.append(f"{where} (account {detector.account.value.to_signed():+d}, "
                                 f"{'locked' if loop.locked else 'not locked'}, "
                                 f"{'lost' if loop.lock_lost else 'no loss'})")
                    continue
                plant.slip(cycles)
                flagged = None
                for cycle in range(SLIP_WINDOWS * 64):
                    await loop.cycle()
                    if loop.lock_lost:
                        flagged = cycle + 1
                        break
                if flagged is None:
                    missed.append(where)
                else:
                    latencies[sample].append(flagged)
    total = 2 * len(SLIP_EDGES)
    loop.check(not unlocked, f"lock before each of {total} slips, unlocked for {unlocked}")
    loop.check(not false_losses, f"no loss of lock over the 20 windows after the lock report, lost before the "
                                 f"{', '.join(false_losses) or 'slips'}")
    loop.check(not unset, f"account {account:+d} set in the detector while locked, not set for {unset}")
    loop.check(not missed and sum(map(len, latencies.values())) == total,
               f"from an account of {account:+d} every slip flagged within {SLIP_WINDOWS} windows, missed {missed}")
    rising, falling = latencies["rising"], latencies["falling"]
    loop.check(len(rising) == len(SLIP_EDGES) and max(rising) <= 12,
               f"edges after the rising sample: flagged at once by the falling copy, {min(rising, default=0)} to "
               f"{max(rising, default=0)} cycles after the slip")
    loop.check(len(falling) == len(SLIP_EDGES),
               f"edges after the falling sample: flagged by the account {min(falling, default=0)} to "
               f"{max(falling, default=0)} cycles after the slip")
    loop.finish(name, await loop.registers())


@case
async def slip_account_minus_1(dut):
    await slip_case(dut, "slip_account_minus_1", -1)


@case
async def slip_account_0(dut):
    await slip_case(dut, "slip_account_0", 0)


@case
async def slip_account_plus_1(dut):
    await slip_case(dut, "slip_account_plus_1", 1)


@case
async def bring_up(dut):
    loop = await start_loop(dut, "bring_up", make_plant())

    waits = []

    async def wait(cycles):
        waits.append((len(loop.accesses), loop.time, cycles))
        await loop.run(cycles)

    async def poll(mask, limit):
        for _ in range(limit // 4096 + 1):
            status = await loop.read(STATUS)
            if status & mask:
                return status
            await wait(4096)
        return status

    await loop.read(STATUS)
    await loop.write(CTRL, 31 << 8 | ENABLE)
    await loop.write(CTRL, 31 << 8 | ENABLE | START)
    status = await poll(0x1, COLD_START_CYCLES + LOCK_CYCLES)
    loop.check(status & 0x1, f"locked at N 31 ({status:#06x})")
    band = await loop.read(BAND) & 0x3
    await loop.read(PUMP0 + band)
    await loop.read(COUNT)
    for tap in range(3):
        await loop.write(CAL_SELECT, band << 4 | tap)
        await loop.read(CAL)
    await loop.write(CTRL, 30 << 8 | ENABLE)
    await wait(2_000)
    status = await poll(0x1, RELOCK_CYCLES + LOCK_CYCLES)
    loop.check(status & 0x1, f"locked at N 30 ({status:#06x})")
    band = await loop.read(BAND) & 0x3
    await loop.read(PUMP0 + band)
    lines = [f"{'time_us':>10}  {'access':6}  {'register':10}  {'address':7}  value"]
    steps = [(time, access, ADDRESSES[address], f"{address:#07x}", f"{value:#06x}")
             for time, access, address, value in loop.accesses]
    for index, time, cycles in reversed(waits):
        steps.insert(index, (time, "wait", "-", "-", f"{cycles} cycles"))
    for time, access, register, address, value in steps:
        lines.append(f"{time * 1e6:10.3f}  {access:6}  {register:10}  {address:7}  {value}")
    (loop.folder / "bring_up.txt").write_text("\n".join(lines) + "\n")
    loop.finish("bring_up", await loop.registers())


@case
async def cold_start_2g48(dut):
    loop = await start_loop(dut, "cold_start_2g48", make_plant())
    await cold_start_case(loop, 31, "cold start at 2.48 GHz")
    loop.finish("cold_start_2g48", await loop.registers())


@case
async def cold_start_2g40(dut):
    loop = await start_loop(dut, "cold_start_2g40", make_plant())
    await cold_start_case(loop, 30, "cold start at 2.40 GHz")
    loop.finish("cold_start_2g40", await loop.registers())


@case
async def relock_2g40_to_2g48(dut):
    await channel_change_case(dut, "relock_2g40_to_2g48")


def nearest_tap(entry):
    return 0 if entry["crossing"] < -0.5 else 2 if entry["crossing"] > 0.5 else 1


async def confirm_relock(loop, ratio, what):
    """Relock after a drift, then check the confirm step against the rule on the stored counts and the
    window's count, the lock point and the code at the final band."""
    windows = len(loop.window_cycles)
    await loop.relock(ratio)
    released = await loop.run_until(lambda: loop.state == 8, RELOCK_CYCLES + 120_000)
    loop.check(released, f"{what}: relock released")
    locked = await wait_lock(loop)
    loop.check(locked, f"{what}: lock reported")
    await loop.run(2_000)
    registers = await loop.registers()
    if len(loop.window_cycles) > windows:
        # a relock that calibrated again confirms on fresh counts, which the rule's first plan gives
        check_choice(loop, registers, ratio, ratio, f"{what}, calibrated again")
        decision = {"action": "recalibrate"}
    else:
        chosen, bands = plan(registers["CAL"], ratio, ratio)
        decision = confirm(registers["CAL"], ratio, ratio, chosen, nearest_tap(bands[chosen]), registers["COUNT"])
        band = registers["BAND"] & 0x3
        code = registers[f"PUMP{band}"]
        loop.check(decision["action"] != "recalibrate" and band == decision["band"],
                   f"{what}: {decision['action']} band {decision['band']} by the rule at a drift of "
                   f"{decision['drift']:+.1f} counts from band {chosen}, band {band} in use")
        if decision["code"] is not None and band == decision["band"]:
            loop.check(abs(code - decision["code"]) <= 1, f"{what}: code {code}, rule {decision['code']}")
        loop.check(bool(registers["STATUS"] & 0x20) == (decision["action"] == "step"),
                   f"{what}: STATUS stepped bit {registers['STATUS'] >> 5 & 1}")
    if locked:
        settled_frequency(loop, ratio, what)
        check_lock_point(loop, what)
        check_code_slope(loop, registers, ratio, ratio, what)
    return registers, decision


async def band_step_case(dut, name, ratio, steps):
    plant = make_plant()
    loop = await start_loop(dut, name, plant)
    await start_and_lock(loop, ratio, f"cold start at N {ratio}")
    registers = await loop.registers()
    band = registers["BAND"] & 0x3
    middles = [plant.curves[index](plant.taps[index][1])[0] for index in range(4)]
    # the bands drift by a share of a band step after calibration, towards the neighbour
    _, factor = drift_towards_neighbour(plant, band, steps)
    drifted = [plant.curves[index](plant.taps[index][1])[0] / middles[index] for index in range(4)]
    worst = max(abs(scale - factor) for scale in drifted)
    loop.check(registers["STATUS"] & 0x10 and worst < 1e-9,
               f"bands drifted {(factor - 1) * 100:+.2f}% ({steps:.2f} of a band step) after calibration on band "
               f"{band}, {(min(drifted) - 1) * 100:+.2f} to {(max(drifted) - 1) * 100:+.2f}% at the middle taps, "
               f"STATUS {registers['STATUS']:#06x}")
    registers, _ = await confirm_relock(loop, ratio, f"drift of {steps:.2f} band step at N {ratio}")
    loop.finish(name, registers)


def band_step(name, ratio, steps):
    async def run(dut):
        await band_step_case(dut, name, ratio, steps)
    run.__name__ = run.__qualname__ = name
    return case(run)


for label, steps in BAND_STEPS.items():
    for channel, ratio in (("", 31), ("_2g40", 30)):
        name = f"relock_band_step{channel}{'' if label == '0p75' else '_' + label}"
        globals()[name] = band_step(name, ratio, steps)


@case
async def confirm_near_tap(dut):
    plant = make_plant()
    loop = await start_loop(dut, "confirm_near_tap", plant)
    ratio = 31
    await start_and_lock(loop, ratio, "cold start at N 31")
    registers = await loop.registers()
    band = registers["BAND"] & 0x3
    high = plant_counts(plant, ratio)[band][2]
    # the crossing half a confirm count beyond the high tap, then half a count inside it
    for counts, where in ((CONFIRM_COUNT / 2, "beyond"), (-CONFIRM_COUNT / 2, "inside")):
        drift(plant, (WINDOW + counts) / high)
        what = f"band {band}'s crossing half a confirm count {where} its high tap"
        _, decision = await confirm_relock(loop, ratio, what)
        if where == "beyond":
            loop.check(decision["action"] == "step", f"{what}: the band is not kept")
    loop.finish("confirm_near_tap", await loop.registers())
