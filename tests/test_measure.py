import numpy
import pytest

from kazan import measure
from kazan.spice import SimulationError, read_table

REFERENCE_PERIOD = 12.5e-9


def square(times, period, delay, low=0.0, high=1.8):
    phase = numpy.mod(times - delay, period) / period
    return numpy.where(phase < 0.5, high, low)


def test_crossings_find_rising_and_falling_edges():
    time = numpy.linspace(0, 10e-9, 10001)
    wave = numpy.sin(2 * numpy.pi * 1e9 * time)
    rising = measure.crossings(time, wave, 0.0)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)


def test_phase_error_sign_follows_which_edge_leads():
    reference = numpy.arange(10) * REFERENCE_PERIOD + 1e-9
    late = measure.phase_errors(reference, reference + 30e-12)
    early = measure.phase_errors(reference, reference - 30e-12)
    assert late == pytest.approx(numpy.full(10, 30e-12))
    assert early == pytest.approx(numpy.full(10, -30e-12))


def test_swapped_reference_and_divided_edges_flip_the_sign():
    reference = numpy.arange(10) * REFERENCE_PERIOD
    divided = reference + 15e-12
    assert numpy.all(measure.phase_errors(divided, reference) < 0)
    assert numpy.all(measure.phase_errors(reference, divided) > 0)


def test_cycle_counts_catch_an_extra_cycle():
    fast = numpy.arange(0, 31 * 5 + 1) * 1.0
    slow = numpy.array([0.5, 31.5, 62.5, 93.5, 124.5])
    assert list(measure.cycle_counts(fast, slow)) == [31, 31, 31, 31]
    fast_extra = numpy.sort(numpy.append(fast, 40.25))
    assert list(measure.cycle_counts(fast_extra, slow)) == [31, 32, 31, 31]


def test_lock_of_a_clean_loop_and_of_a_slipping_one():
    vco_period = REFERENCE_PERIOD / 31
    fast = numpy.arange(0, 31 * 60) * vco_period + vco_period / 3
    reference = numpy.arange(60) * REFERENCE_PERIOD
    divided = reference + 5e-12
    held = measure.lock(reference, divided, fast, 31)
    assert held["locked"] and held["phase_error_max"] == pytest.approx(5e-12)
    drifting = reference + numpy.arange(60) * 1e-12
    slipped = measure.lock(reference, drifting, fast, 31)
    assert not slipped["locked"] and slipped["phase_error_max"] > 20e-12
    assert not measure.lock(reference, divided, fast, 30)["locked"]


def lock_of(errors, ratio=31):
    """The lock reader on edges built from a phase error a reference cycle, with ratio tank cycles in each."""
    errors = numpy.asarray(errors, float)
    reference = numpy.arange(errors.size) * REFERENCE_PERIOD + 2e-9
    divided = reference + errors
    fast = numpy.concatenate([edge + numpy.arange(ratio) * REFERENCE_PERIOD / ratio - 1e-12 for edge in divided])
    return measure.lock(reference, divided, numpy.sort(fast), 31)


def test_lock_needs_the_two_half_means_within_3_ps():
    flat = numpy.zeros(60)
    assert lock_of(flat)["locked"]
    for step in (2e-12, -2e-12):
        moved = flat.copy()
        moved[-20:] += step
        verdict = lock_of(moved)
        assert verdict["locked"] and verdict["mean_change"] == pytest.approx(step, abs=1e-15)
    for step in (4e-12, -4e-12):
        moved = flat.copy()
        moved[-20:] += step
        verdict = lock_of(moved)
        assert not verdict["locked"] and verdict["inside"] and verdict["counted"]
        assert verdict["mean_change"] == pytest.approx(step, abs=1e-15)


def test_lock_takes_later_minus_earlier_half():
    ramp = numpy.linspace(-15e-12, 15e-12, 60)
    rising, falling = lock_of(ramp), lock_of(ramp[::-1])
    assert rising["mean_change"] > 0 > falling["mean_change"]
    assert rising["mean_change"] == pytest.approx(-falling["mean_change"])
    assert rising["mean_change"] == pytest.approx(20 * 30e-12 / 59, rel=1e-6)


def test_lock_window_is_20_ps_on_either_side():
    for error in (19e-12, -19e-12):
        assert lock_of(numpy.full(60, error))["locked"]
    for error in (21e-12, -21e-12):
        verdict = lock_of(numpy.full(60, error))
        assert not verdict["locked"] and verdict["settled"] and verdict["counted"]


def test_lock_fails_on_a_wrong_count_alone():
    verdict = lock_of(numpy.zeros(60), ratio=32)
    assert not verdict["locked"] and verdict["inside"] and verdict["settled"] and not verdict["counted"]


def test_steady_needs_enough_finite_errors():
    with pytest.raises(SimulationError):
        measure.steady(numpy.zeros(39))
    garbled = numpy.zeros(40)
    garbled[7] = numpy.nan
    with pytest.raises(SimulationError):
        measure.steady(garbled)


def test_lock_needs_enough_edges():
    with pytest.raises(SimulationError):
        measure.lock(numpy.arange(10.0), numpy.arange(10.0), numpy.arange(100.0), 31)


def test_frequency_of_a_known_clock_and_half_of_it():
    time = numpy.linspace(0, 100e-9, 200001)
    edges = measure.crossings(time, square(time, 1 / 2.48e9, 0.1e-9), 0.9)
    assert measure.frequency(edges) == pytest.approx(2.48e9, rel=1e-4)
    half = measure.crossings(time, square(time, 2 / 2.48e9, 0.1e-9), 0.9)
    assert measure.frequency(half) == pytest.approx(1.24e9, rel=1e-4)


def test_waveform_that_is_not_a_number_fails():
    with pytest.raises(SimulationError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(SimulationError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1e-9 1.2\n")
    with pytest.raises(SimulationError, match="garbled"):
        read_table(garbled)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(SimulationError, match="empty"):
        read_table(empty)


def test_ragged_table_fails_even_when_the_count_divides(tmp_path):
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("0 1 2\n1 2\n2 3 4 5\n")
    with pytest.raises(SimulationError, match="line 2"):
        read_table(ragged)
    good = tmp_path / "good.dat"
    good.write_text("0 1 2\n1 2 3\n")
    assert read_table(good).shape == (2, 3)


# ss_hot parameters of the loop model, from the loop bench at ss_hot (schematic), run build/work/loop/ss_hot
SS_HOT = {"kvco": -303.28e6, "up_current": 25.90e-6, "down_current": 26.11e-6, "resistance": 16.06e3,
          "c1": 80.8e-12, "c2": 5.84e-12, "ratio": 31, "reference": 80e6, "delay": 725e-12}
# the first loop's preset lay 0.11% in frequency from the loop's own lock voltage
FIRST_PRESET_ERROR = 0.0011 * 2.48e9


def test_lock_reader_on_the_slow_ss_hot_model():
    from kazan.benches.loop import settling_cycles, slower
    from kazan.loop import Loop, Parameters

    parameters = Parameters(**SS_HOT)
    cycles = settling_cycles(parameters, 100e-12, FIRST_PRESET_ERROR)
    errors = Loop(slower(parameters)).response(100e-12, FIRST_PRESET_ERROR, cycles)
    assert not lock_of(errors[:240])["locked"]
    verdict = lock_of(errors)
    assert verdict["locked"] and cycles * 12.5e-9 > 4e-6
    # a cycle earlier every error already lies inside 20 ps, and only the drift of the two half means fails
    earlier = lock_of(errors[:-1])
    assert earlier["inside"] and earlier["counted"] and not earlier["settled"]
    assert earlier["mean_change"] == pytest.approx(3e-12, abs=0.1e-12)


def test_pulse_widths_keep_only_whole_pulses():
    from kazan.measure import pulse_widths

    time = numpy.linspace(0, 10e-9, 10001)
    # high at the start and at the end, with two whole pulses between
    signal = numpy.where((time < 1e-9) | ((time > 3e-9) & (time < 4e-9)) | ((time > 6e-9) & (time < 6.5e-9))
                         | (time > 9e-9), 1.8, 0.0)
    starts, widths = pulse_widths(time, signal, 0.9)
    assert starts == pytest.approx([3e-9, 6e-9], abs=2e-12)
    assert widths == pytest.approx([1e-9, 0.5e-9], abs=2e-12)
