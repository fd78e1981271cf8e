import pytest

from sizing import common_mode, forecast, limits, ota, report, report_faults, report_tables, toml_files

SOUND = dict(gain_db=100.0, ugf_mhz=120.0, pm_deg=80.0, settle_ns=20.0, noise_nv=10.0, idd_ma=1.2,
             vpp_diff_v=3.0, offset_mv=0.9, fault_l5_gain_db=97.0, fault_p_settle_ns=21.0,
             fault_n_settle_ns=21.0, fault_p_position=0.8, fault_n_position=0.7, fault_p_pm_deg=80.0,
             fault_n_pm_deg=80.0)


def corners(first, second):
    return [forecast.Prediction("tt", {**SOUND, **first}), forecast.Prediction("slow_hot", {**SOUND, **second})]


def row(table, name):
    return next(line for line in table.splitlines() if line.startswith(f"| {name} "))


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_names_the_worse_corner_in_both_orders(order):
    predictions = corners({"noise_nv": 14.0}, {"noise_nv": 15.5})
    if order:
        predictions.reverse()
    line = row(report_tables.figure_table(predictions), "noise")
    assert "at slow_hot, fails" in line


def test_row_just_inside_the_limit_does_not_fail():
    line = row(report_tables.figure_table(corners({"gain_db": 85.01}, {})), "gain")
    assert "fails" not in line and "at tt" in line


def test_row_just_past_the_limit_fails():
    line = row(report_tables.figure_table(corners({}, {"ugf_mhz": 49.99})), "ugf")
    assert line.endswith("at slow_hot, fails |")


def test_missing_figure_fails():
    predictions = corners({}, {})
    del predictions[1].figures["settle_ns"]
    with pytest.raises(ota.SizingError):
        report_tables.figure_table(predictions)


def test_fault_text_names_the_corner_that_catches_it():
    lines = report_faults.faults_text(corners({}, {"fault_l5_gain_db": 84.0, "fault_p_settle_ns": 41.0,
                                            "fault_n_position": 1.2}))
    assert "fail the gain row at slow_hot" in lines[0]
    assert "settling at slow_hot" in lines[1] and "phase_margin" not in lines[1]
    assert "the window goal at slow_hot" in lines[2]


def test_fault_text_names_every_failing_row_in_both_orders():
    lines = report_faults.faults_text(corners({"fault_p_pm_deg": 59.9}, {"fault_p_position": 1.01}))
    assert "phase_margin at tt" in lines[1] and "the window goal at slow_hot" in lines[1]
    lines = report_faults.faults_text(corners({"fault_p_position": 1.01}, {"fault_p_pm_deg": 59.9}))
    assert "phase_margin at slow_hot" in lines[1] and "the window goal at tt" in lines[1]


def test_fault_text_of_a_miss():
    lines = report_faults.faults_text(corners({}, {}))
    assert "expected to be a miss" in lines[0]
    assert "no row is predicted to fail" in lines[1] and "misses" in lines[2]


def test_every_check_of_the_model_names_a_test_that_exists():
    # the table of checks in the sizing document must point at tests that are there
    import fnmatch
    import pathlib
    folder = pathlib.Path(__file__).parent
    for _, _, test, _ in report.CHECKS:
        file, _, name = test.rpartition("::")
        files = [folder / file] if file else sorted(folder.glob("test_*.py"))
        names = [line.split("(")[0][len("def "):] for path in files
                 for line in path.read_text().splitlines() if line.startswith("def test_")]
        assert fnmatch.filter(names, name), f"{test} names no test"


def test_common_mode_loop_just_past_each_target_fails():
    sound = {f"cm_{name}_{key}": value for name in common_mode.CM_LOOPS
             for key, value in (("pm_deg", common_mode.CM_MARGIN + 0.01), ("gain_db", common_mode.CM_GAIN + 0.01))}
    sound["cm_growth_per_us"] = 0.0
    assert report_tables.cm_fails(forecast.Prediction("tt", sound)) == []
    assert report_tables.cm_fails(
        forecast.Prediction("tt", {**sound, "cm_p_pm_deg": common_mode.CM_MARGIN - 0.01})) == ["p"]
    assert report_tables.cm_fails(
        forecast.Prediction("tt", {**sound, "cm_main_gain_db": common_mode.CM_GAIN - 0.01})) == ["main"]
    assert report_tables.cm_fails(
        forecast.Prediction("tt", {**sound, "cm_growth_per_us": 3.0})) == ["growing common mode"]


def test_sense_margin_just_past_the_goal_fails():
    inside = {f"sense_{name}_margin_mv": limits.SATURATION_MV + 0.01 for name in common_mode.SENSE_STAGES}
    assert report_tables.sense_fails(forecast.Prediction("tt", inside)) == []
    past = {**inside, "sense_p_margin_mv": limits.SATURATION_MV - 0.01}
    assert report_tables.sense_fails(forecast.Prediction("tt", past)) == ["aux_p"]


def test_sense_text_names_the_least_margin_in_both_orders():
    low = forecast.Prediction("sf_30v_cold", {"sense_p_margin_mv": 60.0, "sense_n_margin_mv": 700.0})
    high = forecast.Prediction("tt", {"sense_p_margin_mv": 400.0, "sense_n_margin_mv": 600.0})
    for order in ([low, high], [high, low]):
        text = report_tables.sense_text(order)
        assert "aux_p 60 mV at sf_30v_cold" in text and "aux_n 600 mV at tt" in text


def test_common_mode_table_needs_every_figure():
    with pytest.raises(KeyError):
        report_tables.cm_table([forecast.Prediction("tt", {"cm_main_pm_deg": 80.0})])


def test_predictions_read_back_with_every_number_and_no_text():
    import math
    import tomllib

    first = dict(fault_p_note="a note", fault_p_settle_ns=math.inf)
    written = tomllib.loads(toml_files.predictions_toml(corners(first, {})))
    assert set(written) == {"tt", "slow_hot"}
    assert written["tt"]["gain_db"] == SOUND["gain_db"]
    assert written["slow_hot"]["idd_ma"] == SOUND["idd_ma"]
    assert "fault_p_note" not in written["tt"]
    assert written["tt"]["fault_p_settle_ns"] == math.inf


# figures at six digits

@pytest.mark.parametrize("value, text", [(0.3334116245899482, "0.333412"), (150.0, "150.0"), (0.0, "0.0"),
                                         (-0.0, "-0.0"), (2.0049110000000002e-13, "2.00491e-13"),
                                         (1.0e20, "1e+20"), (float("inf"), "inf"), (-123456789.0, "-1.23457e+08")])
def test_figure_reads_back_as_a_float_of_six_digits(value, text):
    import tomllib

    assert toml_files.toml_float(value) == text
    read = tomllib.loads(f"x = {text}")["x"]
    assert isinstance(read, float) and read == pytest.approx(value, rel=5e-6)


def test_nan_figure_reads_back():
    import math
    import tomllib

    assert math.isnan(tomllib.loads(f"x = {toml_files.toml_float(math.nan)}")["x"])


# committed against generated

COMMITTED = '# generated by a test\n\n[tt]\ngain_db = 100.0\nzero = 0.0\nfault = inf\n\n[tt.m1]\ndevice = "Nfet5v"\nw = 5900\n'


def differences(old, new):
    return toml_files.toml_differences(COMMITTED, COMMITTED.replace(old, new))


def test_same_text_agrees():
    assert toml_files.toml_differences(COMMITTED, COMMITTED) == []


def test_float_just_inside_the_tolerance_agrees():
    assert differences("100.0", repr(100.0 * (1 + 0.99 * toml_files.RELATIVE))) == []
    assert differences("zero = 0.0", "zero = -0.0") == []


def test_float_just_past_the_tolerance_fails():
    [line] = differences("100.0", repr(100.0 * (1 + 1.01 * toml_files.RELATIVE)))
    assert line.startswith("tt.gain_db:")
    assert differences("zero = 0.0", "zero = 1e-13") and differences("inf", "-inf")


def test_missing_and_extra_keys_fail():
    assert differences("zero = 0.0\n", "") == ["tt.zero is committed but not generated"]
    assert differences("zero = 0.0\n", "zero = 0.0\nnoise = 1.0\n") == ["tt.noise is generated but not committed"]
    assert differences("[tt.m1]", "[tt.m2]") == ["tt.m1 is committed but not generated",
                                                  "tt.m2 is generated but not committed"]


def test_changed_string_integer_or_type_fails():
    assert differences('"Nfet5v"', '"Pfet5v"') == ["tt.m1.device: 'Nfet5v' committed, 'Pfet5v' generated"]
    assert differences("w = 5900", "w = 5901") and differences("w = 5900", "w = 5900.0")


def test_garbled_text_fails():
    [line] = differences("zero = 0.0", "zero = 0..0")
    assert "generated text is not TOML" in line
    [line] = toml_files.toml_differences("[tt\n", COMMITTED)
    assert "committed text is not TOML" in line


def test_changed_comment_fails():
    assert differences("by a test", "by another test")
