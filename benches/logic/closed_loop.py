import json
import random
from pathlib import Path

import numpy
from cocotb.handle import Immediate
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from kazan.plant import Curve

PERIOD_FS = 12_500_000
REFERENCE = 80e6

CTRL, BAND, STATUS, COUNT, PUMP0, CAL_SELECT, CAL = 0x0, 0x1, 0x2, 0x3, 0x4, 0x8, 0x9
ENABLE, START, RELOCK = 0x1, 0x2, 0x4
OVERRIDE = 0x10
LOCK_LOST, ERROR = 0x2, 0x8

STATES = {0: "idle", 1: "bias", 2: "cal_settle", 3: "cal_count", 4: "plan", 5: "hold_settle",
          6: "confirm", 7: "release", 8: "track", 9: "failed", 10: "confirm_plan"}
ADDRESSES = {CTRL: "CTRL", BAND: "BAND", STATUS: "STATUS", COUNT: "COUNT", PUMP0: "PUMP0", PUMP0 + 1: "PUMP1",
             PUMP0 + 2: "PUMP2", PUMP0 + 3: "PUMP3", CAL_SELECT: "CAL_SELECT", CAL: "CAL"}


class CaseFailure(Exception):
    pass


class ClosedLoop:
    """pll_ctrl in the harness around the plant, one Python call a reference cycle."""

    def __init__(self, dut, plant, folder, seed=1):
        self.dut = dut
        self.plant = plant
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.edge = RisingEdge(dut.ref_clk)
        # cocotb's LogicArray costs more than the rest of a cycle, and the raw bits give the same integer
        # and fail on x or z alike
        self.monitor_bits = dut.monitor._handle.get_signal_val_binstr
        self.edges = dut.edges
        self.random = random.Random(seed)
        self.skew = 0.0
        self.jitter = 0.0
        self.steps = None
        self.cycles = 0
        self.start_fs = 0
        self.pending = []
        self.toggle = 0
        self.controls = None
        self.monitor = 0
        self.state = 0
        self.locked = False
        self.lock_lost = False
        self.events = []
        self.accesses = []
        self.checks = []
        self.failed = []
        self.lock_seen = False
        self.delivered = None
        self.window_cycles = []
        self.tap_changes = []

    # time and reset
    @property
    def time(self):
        return self.cycles * PERIOD_FS * 1e-15

    async def reset(self):
        dut = self.dut
        # an asynchronous reset acts on its edge in simulation, so it falls after time zero
        await self.edge
        dut.reset_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.edges.value = 0
        for _ in range(4):
            await self.edge
        dut.reset_n.value = 1
        self.start_fs = int(get_sim_time("fs"))
        self.cycles = 0
        await self.cycle()

    # one reference cycle
    async def cycle(self):
        await self.edge
        self.cycles += 1
        word = int(self.monitor_bits(), 2)
        if word != self.monitor:
            self._observe(word)
        plant = self.plant
        now = self.cycles * PERIOD_FS
        for edge in plant.advance():
            delay = PERIOD_FS + self.skew + self.random.uniform(-self.jitter, self.jitter)
            if self.steps is not None:
                delay += self.steps[self.cycles % len(self.steps)]
            self.pending.append(now + int(round(edge * 1e15 + delay)))
        if self.pending:
            due = [time for time in self.pending if time < now + PERIOD_FS]
            if due:
                self.pending = [time for time in self.pending if time >= now + PERIOD_FS]
                due.sort()
                if len(due) > 3:
                    raise RuntimeError(f"{len(due)} div_clk edges in one reference cycle")
                if self.delivered is not None:
                    self.delivered.extend(due)
                self.toggle ^= 1
                value = (self.toggle << 94) | (len(due) << 92)
                for index, time in enumerate(due):
                    value |= max(time - now, 0) << (30 * index)
                # The word only schedules div_clk edges ahead of now, which fall at the same times whether it
                # is written now or in this step's ReadWrite phase, and written now it saves cocotb a second
                # callback each cycle. An edge due at this very step keeps the scheduled write.
                if due[0] > now:
                    self.edges.value = Immediate(value)
                else:
                    self.edges.value = value

    def _observe(self, word):
        self.monitor = word
        controls = word & 0xFFF
        if controls != self.controls:
            self.controls = controls
            tap = (word >> 10) & 0x3
            if not self.tap_changes or self.tap_changes[-1][1] != tap:
                self.tap_changes.append((self.cycles, tap))
            self.plant.set_controls(enabled=bool(word & 1), band=(word >> 1) & 0x3, pump_code=(word >> 3) & 0x3F,
                                    hold=bool(word >> 9 & 1), tap=1 if tap == 3 else tap,
                                    ratio=30 + ((word >> 12) & 1))
        locked = bool(word >> 13 & 1)
        lock_lost = bool(word >> 14 & 1)
        state = (word >> 15) & 0xF
        if state != self.state:
            self.dut._log.debug("state %s", STATES.get(state, state))
            if state == 3:
                self.window_cycles.append(self.cycles)
            if self.state == 1 and state != 1:
                self.event("bias settled")
            if self.state == 3 and state == 4:
                self.event("calibration done")
            elif state == 4 or (state == 5 and self.state in (7, 8, 9)):
                self.event("relock start")
            elif state == 8:
                self.event("release")
            elif state == 9:
                self.event("calibration failed")
            elif state == 0:
                self.event("idle")
            self.state = state
        if locked and not self.locked:
            self.event("lock")
            self.lock_seen = True
        if lock_lost and not self.lock_lost:
            self.event("loss of lock")
        self.locked, self.lock_lost = locked, lock_lost

    def event(self, what):
        self.events.append((self.time, what))
        self.dut._log.info("%.3f us: %s", self.time * 1e6, what)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        for _ in range(limit):
            if condition():
                return True
            await self.cycle()
        return condition()

    # register port
    async def write(self, address, value):
        dut = self.dut
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        self.accesses.append((self.time, "write", address, value))
        await self.cycle()
        dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_address.value = address
        await self.cycle()
        value = self.dut.reg_read_data.value.to_unsigned()
        self.accesses.append((self.time, "read", address, value))
        return value

    async def registers(self):
        values = {}
        for name, address in (("CTRL", CTRL), ("BAND", BAND), ("STATUS", STATUS), ("COUNT", COUNT)):
            values[name] = await self.read(address)
        for band in range(4):
            values[f"PUMP{band}"] = await self.read(PUMP0 + band)
        counts = []
        for band in range(4):
            row = []
            for tap in range(3):
                await self.write(CAL_SELECT, band << 4 | tap)
                row.append(await self.read(CAL))
            counts.append(row)
        values["CAL"] = counts
        return values

    # sequences
    async def cold_start(self, ratio):
        await self.write(CTRL, ratio << 8 | ENABLE)
        self.event("start")
        await self.write(CTRL, ratio << 8 | ENABLE | START)

    async def change_channel(self, ratio):
        await self.write(CTRL, ratio << 8 | ENABLE)
        await self.run_until(lambda: self.state not in (8, 9), 4)

    async def relock(self, ratio):
        await self.write(CTRL, ratio << 8 | ENABLE | RELOCK)
        await self.run_until(lambda: self.state not in (8, 9), 4)

    async def preset_start(self, ratio, band, code):
        await self.write(PUMP0 + band, code)
        await self.write(BAND, OVERRIDE | band)
        await self.write(CTRL, ratio << 8 | ENABLE)
        self.event("start")
        await self.write(CTRL, ratio << 8 | ENABLE | START)

    # checks
    def check(self, passed, what):
        self.checks.append((bool(passed), what))
        if not passed:
            self.failed.append(what)
        self.dut._log.info("%s: %s", "pass" if passed else "FAIL", what)
        return passed

    def finish(self, name, registers):
        plant = self.plant
        low, high = plant.compliance
        at = "" if plant.railed_at is None else f", first at {plant.railed_at * 1e6:.2f} us"
        self.check(plant.railed == 0, f"tune inside the pump's compliance {low:.3f} to {high:.3f} V while the loop "
                                      f"was closed ({plant.railed} periods at it{at})")
        trace = self.folder / "trace.npy"
        numpy.save(trace, numpy.asarray(self.plant.trace, dtype=float).reshape(-1, 4))
        outcome = {"name": name, "passed": not self.failed, "registers": registers, "events": self.events,
                   "trace": str(trace), "checks": self.checks, "cycles": self.cycles}
        (self.folder / "outcome.json").write_text(json.dumps(outcome, indent=1) + "\n")
        if self.failed:
            raise CaseFailure("; ".join(self.failed))


def drift(plant, factor):
    """Scale every band's frequency by factor on top of the plant's own shift, keeping its state."""
    plant.curves = [Curve(curve["tune"], numpy.asarray(curve["frequency"]) * (1 + plant.shift) * factor)
                    for curve in plant.curves_given]
