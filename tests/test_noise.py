import json
import math
from pathlib import Path

import numpy
import pytest

from kazan import noise
from kazan.benches import noise as bench
from kazan.loop import Loop, Parameters
from kazan.spice import SimulationError

CASES = Path(__file__).parent / "cases"
CARRIER = 2.48e9
# ss_hot parameters of the loop model, from the loop bench at ss_hot (schematic), run build/work/loop/ss_hot
SS_HOT = {"kvco": -303.28e6, "up_current": 25.90e-6, "down_current": 26.11e-6, "resistance": 16.06e3,
          "c1": 80.8e-12, "c2": 5.84e-12, "ratio": 31, "reference": 80e6, "delay": 725e-12}


def test_jitter_of_a_flat_density():
    at = noise.offsets()
    density = numpy.full(at.shape, 1e-12)
    expected = math.sqrt(1e-12 * (noise.HIGH - noise.LOW)) / (2 * math.pi * CARRIER)
    assert noise.jitter(at, density, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_jitter_of_a_falling_density_and_a_halved_one():
    at = noise.offsets()
    density = 1e-2 / at ** 2
    expected = math.sqrt(1e-2 * (1 / noise.LOW - 1 / noise.HIGH)) / (2 * math.pi * CARRIER)
    assert noise.jitter(at, density, CARRIER) == pytest.approx(expected, rel=1e-3)
    assert noise.jitter(at, density / 2, CARRIER) == pytest.approx(expected / math.sqrt(2), rel=1e-3)


def test_jitter_counts_only_10_khz_to_40_mhz():
    at = numpy.geomspace(1e3, 1e9, 2000)
    density = numpy.where((at > 10e3) & (at < 40e6), 1e-12, 1e-6)
    expected = math.sqrt(1e-12 * (noise.HIGH - noise.LOW)) / (2 * math.pi * CARRIER)
    assert noise.jitter(at, density, CARRIER) == pytest.approx(expected, rel=0.02)


def test_jitter_of_a_garbled_or_short_density_fails():
    at = noise.offsets()
    density = numpy.full(at.shape, 1e-12)
    broken = density.copy()
    broken[5] = numpy.nan
    with pytest.raises(SimulationError):
        noise.jitter(at, broken, CARRIER)
    with pytest.raises(SimulationError):
        noise.jitter(at, -density, CARRIER)
    with pytest.raises(SimulationError):
        noise.jitter(at[:-10], density[:-10], CARRIER)
    with pytest.raises(SimulationError):
        noise.jitter(at[::-1], density, CARRIER)
    with pytest.raises(SimulationError):
        noise.jitter(at, density[:-1], CARRIER)


def test_raw_reader_and_device_parts():
    raw = noise.read_raw(CASES / "noise_devices.raw")
    assert raw["frequency"] == pytest.approx([1e4, 1e6, 1e8])
    devices = noise.device_spectra(raw)
    core = devices["m.xvco.xcross_p.msky130_fd_pr__nfet_01v8_lvt"]
    assert core["flicker"] == pytest.approx([2.25e-24, 0.04e-24, 0.0])
    assert core["thermal"] == pytest.approx([4e-24 - 2.25e-24, 1.44e-24 - 0.04e-24, 1e-24])
    coil = devices["r.xcoil.rp"]
    assert coil["thermal"] == pytest.approx([1e-24] * 3)
    assert noise.source_of("m.xvco.xcross_p.msky130_fd_pr__nfet_01v8_lvt") == "core"
    assert noise.source_of("r.xcoil.rp") == "tank"
    with pytest.raises(SimulationError):
        noise.source_of("m.xstranger.msky130_fd_pr__nfet_01v8")


def test_garbled_and_missing_raw_files_fail(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_raw(CASES / "noise_devices_garbled.raw")
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_devices.raw").read_text()
    broken = tmp_path / "nan.raw"
    broken.write_text(text.replace("1.200000000000000e-12", "nan"))
    with pytest.raises(SimulationError):
        noise.read_raw(broken)


def kicked_pair(kicks, shifts, frequency=2.48e9, cycles=80, points=200):
    time = numpy.arange(cycles * points) / (points * frequency)
    phase = numpy.zeros_like(time)
    for moment, shift in zip(kicks, shifts):
        phase += numpy.where(time >= moment, shift, 0.0)
    return time, numpy.sin(2 * math.pi * frequency * time + phase), numpy.sin(2 * math.pi * frequency * time)


def test_kick_shifts_recover_known_steps_and_their_sign():
    period = 1 / 2.48e9
    kicks = (5.25 + 8 * numpy.arange(8)) * period
    shifts = 1e-3 * numpy.array([1.0, -2.0, 0.5, 3.0, -1.0, 0.0, 2.5, -0.5])
    time, kicked, reference = kicked_pair(kicks, shifts)
    angles, found = noise.kick_shifts(time, kicked, reference, kicks)
    assert found == pytest.approx(shifts, abs=2e-5)
    assert angles == pytest.approx(numpy.full(8, 0.25 * 2 * math.pi), abs=1e-3)
    # the two runs swapped read the opposite sign
    _, swapped = noise.kick_shifts(time, reference, kicked, kicks)
    assert swapped == pytest.approx(-shifts, abs=2e-5)


def test_kicks_too_close_or_outside_the_run_fail():
    period = 1 / 2.48e9
    time, kicked, reference = kicked_pair([10 * period], [1e-3])
    with pytest.raises(SimulationError):
        noise.kick_shifts(time, kicked, reference, [10 * period, 11.5 * period])
    with pytest.raises(SimulationError):
        noise.kick_shifts(time, kicked, reference, [500 * period])


def test_isf_fit_recovers_a_known_series_and_its_rms():
    angles = 2 * math.pi * (numpy.arange(24) + 0.3) / 24
    truth = 1e11 + 4e11 * numpy.cos(angles - 1.0) + 0.5e11 * numpy.sin(2 * angles)
    isf = noise.Isf(angles, truth)
    assert isf(numpy.array([0.0, 1.0])) == pytest.approx([1e11 + 4e11 * math.cos(-1.0), 1e11 + 4e11 + 0.5e11 * math.sin(2)])
    assert isf.opposite(numpy.array([1.0])) == pytest.approx([1e11 - 4e11 + 0.5e11 * math.sin(2)])
    assert isf.rms == pytest.approx(math.sqrt(1e22 + 0.5 * (16e22 + 0.25e22)))
    with pytest.raises(SimulationError):
        noise.Isf(angles[:8], truth[:8])


def test_switched_white_noise_scales_with_the_duty():
    grid = numpy.geomspace(1e3, 1e11, 200)
    spectrum = {"frequency": grid, "flicker": numpy.zeros_like(grid), "thermal": numpy.full(grid.shape, 1e-22)}
    at = noise.offsets()
    for duty in (0.04, 0.08):
        found = noise.switched(spectrum, duty, 80e6, at)
        assert found == pytest.approx(numpy.full(at.shape, duty * 1e-22), rel=0.05)


def test_switched_slow_noise_scales_with_the_square_of_the_duty():
    grid = numpy.geomspace(1e3, 1e11, 400)
    flicker = numpy.where(grid < 1e8, 1e-20 * 1e4 / grid, 0.0)
    spectrum = {"frequency": grid, "flicker": flicker, "thermal": numpy.zeros_like(grid)}
    found = noise.switched(spectrum, 0.04, 80e6, numpy.array([1e4, 1e5]))
    assert found == pytest.approx(0.04 ** 2 * numpy.array([1e-20, 1e-21]), rel=0.02)
    with pytest.raises(SimulationError):
        noise.switched(spectrum, 1.5, 80e6, numpy.array([1e4]))


def test_switched_noise_above_the_spectrum_takes_its_last_density():
    grid = numpy.geomspace(1e3, 2e9, 200)
    spectrum = {"frequency": grid, "flicker": numpy.zeros_like(grid), "thermal": numpy.full(grid.shape, 1e-22)}
    found = noise.switched(spectrum, 0.01, 80e6, noise.offsets())
    assert found == pytest.approx(numpy.full(found.shape, 0.01 * 1e-22), rel=0.01)
    with pytest.raises(SimulationError):
        noise.switched({"frequency": grid[:100], "flicker": grid[:100] * 0, "thermal": grid[:100] * 0 + 1e-22},
                       0.01, 80e6, noise.offsets())


def test_loop_shapes_vco_noise_high_pass_and_resistor_noise_band_pass():
    parameters = Parameters(**SS_HOT)
    at = numpy.array([1e4, 3e5, 40e6])
    found = noise.shaped(parameters, at, {"vco": numpy.ones(3), "resistor": numpy.ones(3)})
    assert found["vco"][0] < 1e-3 and found["vco"][2] == pytest.approx(1.0, rel=0.2)
    # in band the pump corrects tune, far out c2 shunts the resistor
    assert found["resistor"][1] > 30 * max(found["resistor"][0], found["resistor"][2])
    with pytest.raises(SimulationError):
        noise.shaped(parameters, at, {"reference_source": numpy.ones(2)})
    with pytest.raises(SimulationError):
        noise.shaped(parameters, at, {"vco": numpy.array([1.0, numpy.nan])})


def test_estimate_carries_the_resistor_at_4ktr_and_a_halved_gain_is_seen():
    parameters = Parameters(**SS_HOT)
    grid = numpy.geomspace(1e3, 1e11, 200)
    pump = {"frequency": grid, "flicker": numpy.zeros_like(grid), "thermal": numpy.full(grid.shape, 1e-22)}
    rates = {"core": numpy.full(noise.offsets().shape, 1e5)}
    at, output, _ = noise.estimate(parameters, rates, pump, 0.04, 125.0, 300e-15, CARRIER)
    transfer = Loop(parameters).transfers(at)["resistor"]
    expected = numpy.abs(transfer) ** 2 * 4 * noise.BOLTZMANN * 398.15 * parameters.resistance
    assert output["resistor"] == pytest.approx(expected)
    halved = Parameters(**(SS_HOT | {"kvco": SS_HOT["kvco"] / 2}))
    _, slower, _ = noise.estimate(halved, rates, pump, 0.04, 125.0, 300e-15, CARRIER)
    # in band the resistor's phase follows the gain, so half the gain shows
    assert slower["resistor"][0] == pytest.approx(output["resistor"][0] / 4, rel=0.05)


def test_pulses_and_slopes_of_a_known_clock():
    time = numpy.linspace(0, 100e-9, 100001)
    phase = numpy.mod(time, 12.5e-9)
    signal = numpy.clip((phase - 1e-9) / 50e-12, 0, 1) * numpy.clip((1.45e-9 - phase) / 50e-12 + 1, 0, 1) * 1.8
    widths = noise.pulses(time, signal, 0.9)
    assert widths.size == 8 and widths == pytest.approx(numpy.full(8, 0.45e-9), abs=2e-12)
    assert numpy.median(noise.edge_slopes(time, signal, 0.9)) == pytest.approx(1.8 / 50e-12, rel=0.05)
    with pytest.raises(SimulationError):
        noise.pulses(time, numpy.zeros_like(time), 0.9)


def test_the_part_needs_the_model_parameters():
    with pytest.raises(SimulationError):
        bench.inputs({})
    with pytest.raises(SimulationError):
        bench.inputs({"model": {"_parameters": {"2g48": dict(SS_HOT)}, "_chosen": {"2g48": {"band": 0, "code": 37, "tune": 1.0}}}})
    with pytest.raises(SimulationError):
        bench.inputs({"model": {"_parameters": {"2g48": Parameters(**SS_HOT)}, "_chosen": {"2g48": {"band": 0}}}})
    parameters, band, code, tune = bench.inputs(
        {"model": {"_parameters": {"2g48": Parameters(**SS_HOT)}, "_chosen": {"2g48": {"band": 0, "code": 37, "tune": 1.0}}}})
    assert (band, code, tune) == (0, 37, 1.0)


STEP = 20e-6


def stepped_wave(shift, start=60e-9, settling=1e-9, stop=80e-9, frequency=CARRIER, drift=0.0, points=201.3):
    """Tank difference whose frequency moves by shift at start, settling with the given time constant,
    on a time grid that does not divide the period."""
    time = numpy.arange(int(stop * frequency * points) + 1) / (points * frequency)
    after = numpy.maximum(time - start, 0.0)
    excess = shift * (after - settling * (1 - numpy.exp(-after / settling))) + 0.5 * drift * time ** 2
    return time, numpy.sin(2 * math.pi * (frequency * time + excess))


def pushing_of(time, wave, before=24e-9, after=8e-9):
    return noise.feed_pushing(time, wave, 60e-9, before, 10e-9, after, STEP)


def test_feed_pushing_recovers_a_known_step_with_its_sign():
    found = pushing_of(*stepped_wave(100e3))
    assert found["pushing"] == pytest.approx(100e3 / STEP, rel=2e-3)
    assert found["before"] == pytest.approx(CARRIER, rel=1e-7)
    assert found["after"] - found["before"] == pytest.approx(100e3, rel=2e-3)
    # the opposite step reads the opposite sign, and half the step half the pushing
    assert pushing_of(*stepped_wave(-100e3))["pushing"] == pytest.approx(-100e3 / STEP, rel=2e-3)
    assert pushing_of(*stepped_wave(50e3))["pushing"] == pytest.approx(50e3 / STEP, rel=4e-3)


def test_feed_pushing_of_a_run_that_has_not_settled_fails():
    with pytest.raises(SimulationError, match="has not settled"):
        pushing_of(*stepped_wave(100e3, settling=10e-9))
    # 0.5 MHz/us of drift moves the frequency 13 kHz from one window to the other
    with pytest.raises(SimulationError, match="still drifts"):
        pushing_of(*stepped_wave(100e3, drift=0.5e12))


def test_feed_pushing_of_a_short_window_or_a_short_garbled_run_fails():
    time, wave = stepped_wave(100e3)
    with pytest.raises(SimulationError, match="fewer than"):
        pushing_of(time, wave, after=4e-9)
    with pytest.raises(SimulationError, match="fewer than"):
        pushing_of(time, wave, before=4e-9)
    with pytest.raises(SimulationError, match="outside the run"):
        pushing_of(*stepped_wave(100e3, stop=75e-9))
    broken = wave.copy()
    broken[30000] = numpy.nan
    with pytest.raises(SimulationError):
        pushing_of(time, broken)
    with pytest.raises(SimulationError):
        pushing_of(time[:-1], wave)
    with pytest.raises(SimulationError):
        noise.feed_pushing(time, wave, 60e-9, 24e-9, 10e-9, 8e-9, 0.0)


def test_kick_readings_end_before_the_run_own_stimulus():
    period = 1 / 2.48e9
    kicks = (5.25 + 8 * numpy.arange(4)) * period
    shifts = 1e-3 * numpy.array([1.0, -2.0, 0.5, 3.0])
    time, kicked, reference = kicked_pair(kicks, shifts)
    # the kicked run alone runs 1% fast from cycle 40 on
    late = time >= 40 * period
    kicked = numpy.where(late, numpy.sin(2 * math.pi * 2.48e9 * (time + 0.01 * (time - 40 * period)) + shifts.sum()), kicked)
    _, found = noise.kick_shifts(time, kicked, reference, kicks, end=40 * period)
    assert found == pytest.approx(shifts, abs=2e-5)
    _, spoilt = noise.kick_shifts(time, kicked, reference, kicks)
    assert abs(spoilt[-1] - shifts[-1]) > 0.1
    with pytest.raises(SimulationError):
        noise.kick_shifts(time, kicked, reference, kicks, end=20 * period)


class Printed(dict):
    log = Path("vco_isf.log")


def isf_runs(shift, truth, frequency=CARRIER, points=200, kicked_stop=None):
    """Kicked and unkicked runs on the deck's timing, both with the feed step, and the kick's phases from truth.

    The kicked run ends at kicked_stop after the feed step, where given, with its last step bent to that end."""
    period = 1 / frequency
    timing = {"period": period, "settle": 12e-9, "kick_spacing": 8 * period + period / 24, "double_spacing": 8 * period + 3 * period / 24,
              "kick_rise": 4e-12, "step_before": 24e-9, "step_settle": 20e-9, "step_after": 8e-9, "feed_step": STEP}
    timing["double_start"] = timing["settle"] + 24 * timing["kick_spacing"]
    timing["step_start"] = timing["double_start"] + 8 * timing["double_spacing"]
    timing["stop"] = timing["step_start"] + timing["step_settle"] + timing["step_after"] + period
    time = numpy.arange(int(timing["stop"] / period * points) + 1) * period / points
    after = numpy.maximum(time - timing["step_start"], 0.0)
    held = 2 * math.pi * (frequency * time + shift * (after - 1e-9 * (1 - numpy.exp(-after / 1e-9))))
    kicks = numpy.concatenate([timing["settle"] + timing["kick_rise"] + numpy.arange(24) * timing["kick_spacing"],
                               timing["double_start"] + timing["kick_rise"] + numpy.arange(8) * timing["double_spacing"]])
    charges = numpy.concatenate([numpy.full(24, noise.KICK), numpy.full(8, 2 * noise.KICK)])
    moved = held.copy()
    for moment, charge in zip(kicks, charges):
        moved += numpy.where(time >= moment, charge * truth(2 * math.pi * (frequency * moment % 1.0)), 0.0)
    tables = [numpy.stack([time, 0.8 * numpy.sin(phase), 0.6 + 0.4 * numpy.sin(phase)], axis=1) for phase in (moved, held)]
    if kicked_stop is not None:
        tables[0] = tables[0][time <= timing["step_start"] + kicked_stop].copy()
        tables[0][-1, 0] -= 0.3 * period / points
    return {"kicked": (Printed(timing), tables[0]), "unkicked": (Printed(timing), tables[1])}


def test_isf_of_reads_the_pushing_across_the_step_within_the_unkicked_run():
    def truth(angle):
        return 1e11 + 4e11 * numpy.cos(angle - 1.0)

    found = noise.isf_of(isf_runs(100e3, truth), STEP)
    # both runs carry the step, so their difference after it would read no pushing
    assert found["pushing"] == pytest.approx(100e3 / STEP, rel=5e-3)
    assert noise.isf_of(isf_runs(-50e3, truth), STEP)["pushing"] == pytest.approx(-50e3 / STEP, rel=1e-2)
    assert found["isf"].rms == pytest.approx(math.sqrt(1e22 + 0.5 * 16e22), rel=0.02)
    assert found["linearity"] < 0.02
    assert found["frequency"] == pytest.approx(CARRIER, rel=1e-6)
    with pytest.raises(SimulationError, match="feed step"):
        noise.isf_of(isf_runs(100e3, truth), 2 * STEP)


def test_isf_of_reads_a_kicked_run_that_ends_after_the_feed_step_as_one_that_runs_on():
    def truth(angle):
        return 1e11 + 4e11 * numpy.cos(angle - 1.0)

    period = 1 / CARRIER
    whole = noise.isf_of(isf_runs(100e3, truth), STEP)
    short = noise.isf_of(isf_runs(100e3, truth, kicked_stop=2 * period), STEP)
    assert numpy.array_equal(short["shifts"], whole["shifts"])
    assert short["pushing"] == whole["pushing"]
    # the readings need the shared steps a period past the feed step
    with pytest.raises(SimulationError, match="different time steps"):
        noise.isf_of(isf_runs(100e3, truth, kicked_stop=0.5 * period), STEP)


def test_isf_of_refuses_kicked_and_unkicked_runs_whose_steps_part_before_the_feed_step():
    def truth(angle):
        return 1e11 + 4e11 * numpy.cos(angle - 1.0)

    runs = isf_runs(100e3, truth)
    runs["kicked"][1][1000, 0] += 1e-15
    with pytest.raises(SimulationError, match="different time steps"):
        noise.isf_of(runs, STEP)


def feed_spectra(flicker, thermal, grid):
    """The feed's current split evenly between the tank nodes, so each node sees a quarter of its density."""
    device = "onoise_m.xvco.xfeed.msky130_fd_pr__pfet_01v8"
    spectra = {}
    for side in noise.SIDES:
        share = 1.0 if side == "sum" else 0.25
        raw = {"frequency": grid, device: numpy.sqrt(share * (flicker + thermal)), f"{device}_1overf": numpy.sqrt(share * flicker)}
        spectra |= {(side, step): raw for step in range(noise.ANGLES)}
    return spectra


def test_feed_noise_at_the_offsets_reaches_the_rate_through_the_square_of_the_pushing():
    grid = numpy.geomspace(1e3, 1e10, 300)
    flicker, thermal = 1e-20 * 1e4 / grid, numpy.full(grid.shape, 1e-24)
    isf = noise.Isf(2 * math.pi * numpy.arange(24) / 24, numpy.full(24, 1e11))
    at = numpy.array([1e4, 1e5, 1e6])
    rates = noise.vco_rates(feed_spectra(flicker, thermal, grid), isf, CARRIER, at, 5e9)
    assert rates["pushing"] == pytest.approx((2 * math.pi * 5e9) ** 2 * (1e-20 * 1e4 / at + 1e-24), rel=1e-3)
    # the feed keeps its white part through the sensitivity, which the pushing does not touch
    assert rates["feed"] == pytest.approx(1e22 * 1e-24, rel=1e-3)
    doubled = noise.vco_rates(feed_spectra(flicker, thermal, grid), isf, CARRIER, at, -10e9)
    assert doubled["pushing"] == pytest.approx(4 * rates["pushing"], rel=1e-6)


def test_plot_draws_the_saved_channel_and_fails_without_a_run(tmp_path):
    at = noise.offsets()
    flat = numpy.full(at.shape, 1e-12).tolist()
    saved = {"corner": "tt", "carrier": 2.40e9, "offsets": at.tolist(), "output": {"vco": flat, "pump": flat},
             "parts": {"vco_pushing": (numpy.full(at.shape, 0.5e-12)).tolist()}}
    (tmp_path / "phase_noise.json").write_text(json.dumps(saved))
    bench.plot(tmp_path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 0
    with pytest.raises(SimulationError):
        bench.plot(tmp_path / "absent", tmp_path / "absent.png")
