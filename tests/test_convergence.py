import pytest

from bench import convergence
from bench.convergence import Case, cases, point_condition, table, with_setting, worst_error

DECK = """* deck
.param a=1
.control
echo one
.endc
.control
echo two
.endc
.end
"""


def test_setting_goes_ahead_of_the_first_control_section():
    text = with_setting(DECK, ".options reltol=1e-5")
    assert text.index(".options reltol=1e-5") < text.index(".control")
    assert text.count(".options reltol=1e-5") == 1
    assert text.replace(".options reltol=1e-5\n", "") == DECK


def test_bench_setting_leaves_the_deck_alone():
    assert with_setting(DECK, "") == DECK


def test_deck_without_control_fails():
    with pytest.raises(ValueError):
        with_setting("* deck\n.end\n", ".options reltol=1e-5")


def test_a_control_word_inside_a_line_is_not_a_section():
    with pytest.raises(ValueError):
        with_setting("* see the .control section\n.end\n", ".options reltol=1e-5")


@pytest.mark.parametrize("stem, expected", [("offset_85c_1v89", (85, 1.89)), ("offset_0c_1v71", (0, 1.71)),
                                            ("offset_27c_1v8", (27, 1.8))])
def test_point_condition(stem, expected):
    assert point_condition(stem) == expected


@pytest.mark.parametrize("stem", ["offset_85c", "dac", "offset_85c_189"])
def test_point_condition_garbled(stem):
    with pytest.raises(ValueError):
        point_condition(stem)


def fake_sim(root):
    (root / "spice").mkdir(parents=True)
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (root / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
    (root / "spec" / "offset" / "tt_sample_1" / "run.sp").write_text(DECK)
    (root / "spec" / "trim_dac" / "ss_cold_temp_27").mkdir(parents=True)
    (root / "spec" / "trim_dac" / "ss_cold_temp_27" / "start.sp").write_text(DECK)
    trim = root / "spec" / "trim" / "tt_sample_2"
    trim.mkdir(parents=True)
    for name in ("dac", "offset_27c_1v8", "offset_85c_1v89"):
        (trim / f"{name}.sp").write_text(DECK)
    return root


def test_cases_finds_every_loop_filter_deck(tmp_path):
    found = {case.name: case for case in cases(fake_sim(tmp_path))}
    assert set(found) == {"offset/tt_sample_1", "trim_dac/ss_cold_temp_27", "trim/tt_sample_2/dac",
                          "trim/tt_sample_2/offset_27c_1v8", "trim/tt_sample_2/offset_85c_1v89"}
    assert found["trim/tt_sample_2/offset_85c_1v89"].kind == "point"
    assert (found["trim/tt_sample_2/offset_85c_1v89"].temp, found["trim/tt_sample_2/offset_85c_1v89"].vdd) == (85, 1.89)
    assert found["trim/tt_sample_2/dac"].kind == "dac"
    assert found["trim_dac/ss_cold_temp_27"].kind == "trim_dac_runs"


def test_cases_without_start_up_file_fails(tmp_path):
    fake_sim(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(FileNotFoundError):
        cases(tmp_path)


def test_cases_of_an_empty_sim_fail(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("")
    with pytest.raises(FileNotFoundError):
        cases(tmp_path)


def results_for(values):
    """(case, setting) -> ({figure: value}, cpu) from {setting: value} for one offset case."""
    return {("offset/a", name): ({"offset_uv": value}, cpu) for name, (value, cpu) in values.items()}


def test_table_error_is_setting_minus_reference():
    found = [Case("offset/a", "offset", None, None)]
    settings = {"bench": "", "reference": convergence.REFERENCE}
    (row,) = table(found, settings, results_for({"bench": (140.0, 80.0), "reference": (100.0, 500.0)}))
    assert row["error_bench"] == pytest.approx(40.0)
    assert row["cpu_bench"] == 80.0 and row["cpu_reference"] == 500.0


@pytest.mark.parametrize("errors, expected", [((3.0, -9.0), "offset/b"), ((-9.0, 3.0), "offset/a")])
def test_worst_error_by_magnitude_in_both_orders(errors, expected):
    rows = [{"case": "offset/a", "figure": "offset_uv", "error_bench": errors[0]},
            {"case": "offset/b", "figure": "offset_uv", "error_bench": errors[1]},
            {"case": "trim_dac/c", "figure": "span_mv", "error_bench": 50.0}]
    assert worst_error(rows, "bench")["case"] == expected


def test_worst_error_needs_a_uv_figure():
    with pytest.raises(ValueError):
        worst_error([{"case": "trim_dac/c", "figure": "span_mv", "error_bench": 1.0}], "bench")


def test_table_missing_run_fails():
    found = [Case("offset/a", "offset", None, None)]
    settings = {"bench": "", "reference": convergence.REFERENCE}
    with pytest.raises(KeyError):
        table(found, settings, results_for({"bench": (140.0, 80.0)}))
