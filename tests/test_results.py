import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_table_known_answer_with_samples_in_either_order(tmp_path):
    found = results.read_values(values_file(tmp_path / "v.csv", [
        "trip8,tt,58.38,C,schematic",
        "trip8,fast,57.37,C,schematic",
        "offset,slow sample 2,0.31,mV,schematic",
        "offset,slow sample 1,0.02,mV,schematic",
        "offset,fast sample 1,0.4,mV,schematic",
        "offset,fast sample 2,0.1,mV,schematic",
    ]))
    text = results.table("scitrip", found, {"trip8": ">= 53, <= 63"})
    lines = text.splitlines()
    assert lines[0] == "| row | limit | tt | slow | fast | unit | from |"
    assert lines[2] == "| scitrip: trip8 | >= 53, <= 63 | 58.38 |  | 57.37 | C | schematic |"
    assert lines[3] == "| scitrip: offset |  |  | 0.02 to 0.31 | 0.1 to 0.4 | mV | schematic |"


def test_other_corners_follow_the_three_main_ones(tmp_path):
    found = results.read_values(values_file(tmp_path / "v.csv", [
        "core_trip8_crossed,res_high_hbt_low,54.51,C,schematic",
        "core_trip8_crossed,fast_low,56.63,C,schematic",
    ]))
    assert results.table("crossings", found, {}).splitlines()[0] == \
        "| row | limit | fast_low | res_high_hbt_low | unit | from |"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ntrip8,tt,high,C,schematic\n",
    "row,where,value\ntrip8,tt,58\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\n,tt,58,C,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "v.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")


def test_limits_read_the_included_file(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text('[[spec]]\nname = "power"\nfigure = "p.w"\nmax = 12\n')
    config = tmp_path / "signoff/x.toml"
    config.write_text('include = "signoff/x.limits.toml"\n[[spec]]\nname = "margin"\nfigure = "l.m"\nmin = 45\n')
    assert results.limits(config) == {"margin": ">= 45", "power": "<= 12"}


def test_write_replaces_only_the_marked_part(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    results.write(readme, "new")
    assert readme.read_text() == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.write(readme, "new")


def test_rows_of_a_configuration_with_a_drawn_cell_name_it(tmp_path):
    found = results.read_values(values_file(tmp_path / "v.csv", [
        "trip8,tt,57.63,C,schematic",
        "tap_select,tt,0.25,C,layout",
    ]))
    lines = results.table("scitrip", found, {}, ["core"]).splitlines()
    assert lines[2].endswith("| C | extracted core, other blocks schematic |")
    assert lines[3].endswith("| C | layout |")
    assert results.table("crossings", found, {}).splitlines()[2].endswith("| C | schematic |")


def test_drawn_cells_are_those_with_a_layout(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n\n[[cell]]\nname = "ota"\n')
    assert results.drawn_cells(config) == ["core"]


def test_model_logic_and_flow_rows_name_their_source(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text(
        '[[spec]]\nname = "step_min"\nfigure = "model.step_min_c"\nmin = 4.5\n\n'
        '[[spec]]\nname = "slack"\nfigure = "flow.worst_slack_ns"\nmin = 0\n')
    config = tmp_path / "signoff/x.toml"
    config.write_text('include = "signoff/x.limits.toml"\n[[spec]]\nname = "reset"\nfigure = "logic.unknown"\nmax = 0\n'
                      '\n[[spec]]\nname = "trip8"\nfigure = "trip.trip8_c"\nmax = 63\n')
    sources = results.row_sources(config)
    assert sources == {"reset": "RTL", "step_min": results.BENCH_SOURCES["model"], "slack": "routed engine"}
    found = results.read_values(values_file(tmp_path / "v.csv", [
        "step_min,tt,4.98,C,schematic",
        "trip8,tt,57.6,C,schematic",
    ]))
    lines = results.table("x", found, {}, ["core"], sources).splitlines()
    assert lines[2].endswith(f"| C | {results.BENCH_SOURCES['model']} |")
    assert lines[3].endswith("| C | extracted core, other blocks schematic |")
