from kazan.benches.loop import pump_code, settings


def test_pump_code_keeps_the_loop_gain_of_the_design():
    assert pump_code(-200e6) == 40
    assert pump_code(-274.78e6) == 29
    assert pump_code(200e6) == pump_code(-200e6)
    assert pump_code(-1e6) == 63
    assert pump_code(-1e12) == 1


def test_settings_spell_band_and_code_in_bits():
    params, code = settings({"band": 1, "tune": 1.1861, "kvco": -274.78e6})
    assert code == 29
    assert (params["band1"], params["band0"]) == (0, 1)
    assert [params[f"code{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 0]
    assert params["swallow"] == 1
    assert params["tune_start"] == "1.186100"
    params, _ = settings({"band": 2, "tune": 1.0, "kvco": -200e6})
    assert (params["band1"], params["band0"]) == (1, 0)
    assert [params[f"code{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 1]
