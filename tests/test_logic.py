import shutil
import subprocess
from pathlib import Path

import pytest

from kazan import logic
from kazan.spice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
# counts a 0.2 V tap step at the tt lock point of the 400 um varactor, 430 MHz/V
SLOPE = 430e6 * 0.2 * logic.WINDOW / (31 * logic.REFERENCE)


def straight(centre, slope, offset=0.0):
    """Counts of a straight curve through centre at offset tap steps, falling by slope a tap step."""
    return [centre + slope * (1 + offset), centre + slope * offset, centre - slope * (1 - offset)]


def outside(centre=9000):
    return [centre + 100, centre, centre - 100]


def test_design_point_gives_code_29():
    chosen, bands = logic.plan([outside(), straight(8192, SLOPE), outside(7000), outside(6000)], 31, 31)
    assert chosen == 1
    assert bands[1]["crossing"] == pytest.approx(0.0, abs=1e-9)
    assert bands[1]["slope"] == pytest.approx(SLOPE)
    assert bands[1]["code"] == round(logic.GAIN / SLOPE) == 24


def test_slope_of_a_code_above_the_range_is_refused_for_its_code():
    above = logic.CODE_RANGE[1] + 1
    chosen, bands = logic.plan([outside(), straight(8192, logic.GAIN / above), outside(7000), outside(6000)], 31, 31)
    assert bands[1]["code"] == above
    assert chosen is None


def test_slope_is_taken_at_the_crossing_not_over_the_taps():
    counts = [8392 - 60 + 80, 8192 + 80, 7992 - 60 + 80]
    chosen, bands = logic.plan([counts, outside(7000), outside(6000), outside(5000)], 31, 31)
    crossing = bands[0]["crossing"]
    assert 80 - 200 * crossing - 60 * crossing ** 2 == pytest.approx(0.0, abs=1e-6)
    assert bands[0]["slope"] == pytest.approx(200 + 120 * crossing)
    assert bands[0]["code"] == round(logic.GAIN / (200 + 120 * crossing))


def test_rising_curve_is_refused():
    rising = list(reversed(straight(8192, SLOPE)))
    chosen, _ = logic.plan([outside(), rising, outside(7000), outside(6000)], 31, 31)
    assert chosen is None


def test_crossing_beyond_the_top_tap_is_refused():
    chosen, bands = logic.plan([outside(), straight(8192, SLOPE, offset=-1.1), outside(7000), outside(6000)], 31, 31)
    assert bands[1]["crossing"] is None
    assert chosen is None


def test_band_nearest_the_middle_tap_wins_in_either_order():
    near, far = straight(8192, SLOPE, offset=0.2), straight(8192, SLOPE, offset=-0.6)
    chosen, bands = logic.plan([far, near, outside(7000), outside(6000)], 31, 31)
    assert chosen == 1
    chosen, bands = logic.plan([near, far, outside(7000), outside(6000)], 31, 31)
    assert chosen == 0
    assert bands[1]["crossing"] == pytest.approx(-0.6)


def test_counts_are_scaled_to_the_new_ratio():
    counts = [outside(), straight(8192 * 30 / 31, SLOPE), outside(7000), outside(6000)]
    chosen, bands = logic.plan(counts, 31, 30)
    assert chosen == 1
    assert bands[1]["crossing"] == pytest.approx(0.0, abs=1e-9)
    assert bands[1]["code"] == round(logic.GAIN * 30 / (31 * SLOPE))


def test_garbled_counts_fail():
    with pytest.raises(SimulationError):
        logic.plan([straight(8192, SLOPE)] * 3, 31, 31)


def test_results_give_pass_and_failure():
    results = logic.read_results(CASES / "logic_results.xml", ["cold_start", "illegal_ratio"])
    assert results["cold_start"] == (True, "")
    assert results["illegal_ratio"][0] is False
    assert "N 29" in results["illegal_ratio"][1]


def test_skipped_case_is_a_failure():
    results = logic.read_results(CASES / "logic_results_skipped.xml", ["cold_start", "bring_up", "illegal_ratio"])
    assert results["cold_start"] == (True, "")
    assert results["bring_up"] == (False, "skipped: no plant for this case")
    assert results["illegal_ratio"] == (False, "skipped")


def test_missing_case_hung_case_and_garbled_results_fail():
    with pytest.raises(SimulationError):
        logic.read_results(CASES / "logic_results.xml", ["cold_start", "bring_up"])
    with pytest.raises(SimulationError):
        logic.read_results(CASES / "logic_results_hung.xml", ["cold_start"])
    with pytest.raises(SimulationError):
        logic.read_results(CASES / "logic_results_garbled.xml", ["cold_start"])
    with pytest.raises(SimulationError):
        logic.read_results(CASES / "logic_results_absent.xml", ["cold_start"])


def test_reset_count_is_read_and_a_missing_one_fails():
    assert logic.read_reset("VCD info\nunknown_outputs = 2\n") == 2
    with pytest.raises(SimulationError):
        logic.read_reset("reset_check.sv:70: $finish called\n")
    with pytest.raises(SimulationError):
        logic.read_reset("unknown_outputs = x\n")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(SimulationError):
        logic.reset_check(tmp_path)
    with pytest.raises(SimulationError):
        logic.run_cases(["illegal_ratio"], tmp_path)


def test_reset_check_reads_zero_and_catches_an_output_left_unreset(tmp_path):
    assert logic.reset_check(tmp_path / "clean") == 0
    copy = tmp_path / "copy"
    for path in logic.SOURCES + [logic.RESET_BENCH]:
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    source = copy / "rtl/pll_ctrl.sv"
    text = source.read_text()
    assert "            tune_sel  <= 2'b01;\n" in text
    source.write_text(text.replace("            tune_sel  <= 2'b01;\n", "", 1))
    assert logic.reset_check(tmp_path / "patched", root=copy) == 1


def test_unknown_case_fails(tmp_path):
    with pytest.raises(SimulationError):
        logic.run_case("cold_start_2g44", tmp_path / "plant.json", tmp_path)


def drifted(counts, drift):
    return [[count + drift for count in row] for row in counts]


# bands a tap window and a half apart, so that neighbouring windows overlap
STORED = [straight(8192 + 1.5 * SLOPE, SLOPE), straight(8192, SLOPE), straight(8192 - 1.5 * SLOPE, SLOPE),
          straight(8192 - 3 * SLOPE, SLOPE)]


def test_confirm_keeps_a_band_that_clears_its_taps_after_the_drift():
    window = round(8192 / 32)
    decision = logic.confirm(STORED, 31, 31, 1, 1, window)
    assert decision["action"] == "keep" and decision["band"] == 1 and decision["code"] is None
    # a drift beyond one confirm count codes the kept band at its moved crossing
    window = round((8192 + 0.5 * SLOPE) / 32)
    decision = logic.confirm(STORED, 31, 31, 1, 1, window)
    _, bands = logic.plan(STORED, 31, 31, decision["drift"], 1.0)
    assert decision["action"] == "keep" and decision["code"] == bands[1]["code"]


def test_confirm_steps_when_the_crossing_is_within_one_count_of_the_high_tap():
    # the window reads the band's high tap half a confirm count above the target
    window = (8192 + SLOPE + 16) / 32
    decision = logic.confirm(STORED, 31, 31, 1, 1, window)
    assert decision["action"] == "step" and decision["band"] == 2
    _, bands = logic.plan(STORED, 31, 31)
    assert bands[1]["eligible"] and not logic.plan(drifted(STORED, decision["drift"]), 31, 31, 0.0, 1.0)[1][1]["eligible"]


def test_confirm_steps_up_on_a_downward_drift():
    decision = logic.confirm(STORED, 31, 31, 1, 1, (8192 - 1.5 * SLOPE) / 32)
    assert decision["action"] == "step" and decision["band"] == 0


def test_confirm_calibrates_again_when_neither_neighbour_clears_its_taps():
    far = [straight(8192 + 6 * SLOPE, SLOPE), straight(8192, SLOPE), straight(8192 - 6 * SLOPE, SLOPE),
           straight(8192 - 12 * SLOPE, SLOPE)]
    decision = logic.confirm(far, 31, 31, 1, 1, (8192 + 3 * SLOPE) / 32)
    assert decision["action"] == "recalibrate" and decision["band"] is None
