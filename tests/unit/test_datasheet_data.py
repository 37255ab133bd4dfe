import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_data as dd  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_hot"

[[spec]]
name = "dnl"
about = "Untrimmed DNL over all codes"
figure = "dnl.dnl_lsb"

[[spec]]
name = "settling"
about = "Current error after each phase start"
figure = "pulse.settle_error_pct"

[[spec]]
name = "model"
about = "The model's current, each phase"
figure = "model.current_error_pct"
"""

VALUES = """row,where,value,unit,netlist
dnl,tt sample 1,0.0730594,LSB,schematic
settling,tt,0.70,%,schematic
dnl,tt sample 2,0.210864,LSB,schematic
settling,ss_cold,1.9,%,extracted
dnl,tt sample 3,0.0287348,LSB,schematic
settling,ff_hot,0.33,%,schematic
settling,tt,0.72,%,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed DNL over all codes | at most 0.5 | 0.21086 | LSB | tt sample 2 | 0.028735 | 0.21086 | met on the schematic |
| Current error after each phase start | at most 5 | 1.9 | % | ss_cold | 0.33 | 1.9 | met on the schematic |
| The model's current, each phase | at most 1 | | % | | | | failed: no bench |
"""


def entries(*rows):
    return [{"row": "r", "where": where, "value": str(value), "number": float(value), "unit": "V",
             "netlist": "schematic"} for where, value in rows]


def make_run(tmp_path, values=VALUES, table=TABLE, config=CONFIG):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if table is not None:
        (run / "spec" / "table.md").write_text(table)
    (tmp_path / "config.toml").write_text(config)
    return run, tmp_path / "config.toml"


def test_min_typ_max_known_answer():
    s = dd.summary(entries(("tt", 0.5), ("ss_cold", 0.7), ("ff_hot", 0.2), ("ss_hot", 0.6)), CORNERS)
    assert (s["min"], s["typ"], s["max"]) == ("0.2", "0.5", "0.7")
    assert s["corners"] == CORNERS
    assert s["count"] == 4


def test_unequal_values_in_both_orders():
    rows = [("tt", 0.5), ("ss_cold", -0.7), ("ff_hot", 2.0)]
    forward = dd.summary(entries(*rows), CORNERS)
    backward = dd.summary(entries(*reversed(rows)), CORNERS)
    assert (forward["min"], forward["max"]) == ("-0.7", "2.0")
    assert (backward["min"], backward["max"]) == ("-0.7", "2.0")
    assert forward["typ"] == backward["typ"] == "0.5"


def test_typical_is_the_median_of_the_tt_values():
    odd = [("tt sample 1", 0.3), ("tt sample 2", 0.1), ("tt sample 3", 0.2), ("ss_cold sample 1", 9.0)]
    assert dd.summary(entries(*odd), CORNERS)["typ"] == "0.2"
    even = [("tt sample 1", 0.4), ("tt sample 2", 0.1), ("tt sample 3", 0.3), ("tt sample 4", 0.2)]
    assert dd.summary(entries(*even), CORNERS)["typ"] == "0.2"
    assert dd.summary(entries(*reversed(even)), CORNERS)["typ"] == "0.2"
    assert dd.summary(entries(("ss_cold", 1.0)), CORNERS)["typ"] is None


def test_where_fields():
    assert dd.parse_where("tt sample 3", CORNERS) == ("tt", 3, "")
    assert dd.parse_where("ss_cold code=1 load=2.0", CORNERS) == ("ss_cold", None, "code=1 load=2.0")
    assert dd.parse_where("ff_hot sample 12 load=0.0", CORNERS) == ("ff_hot", 12, "load=0.0")
    for bad in ("", "nokit sample 1", "tt sample", "tt sample x", "tt load 2"):
        with pytest.raises(dd.DataError):
            dd.parse_where(bad, CORNERS)


def test_a_statistic_over_samples():
    assert dd.parse_where("tt, sigma of 10 samples", CORNERS) == ("tt", None, "sigma of 10 samples")
    assert dd.parse_where("ss_hot, mean of 20 samples", CORNERS) == ("ss_hot", None, "mean of 20 samples")
    for bad in ("nokit, sigma of 10 samples", "tt, sigma of ten samples", "tt, median of 10 samples",
                "tt, sigma 10 samples", "tt,"):
        with pytest.raises(dd.DataError):
            dd.parse_where(bad, CORNERS)
    row = dd.summary(entries(("tt, sigma of 10 samples", 2.9)), CORNERS)
    assert (row["min"], row["typ"], row["max"]) == ("2.9", "2.9", "2.9")
    assert dd.over_text(row) == "tt; sigma of 10 samples; 1 value"


def test_over_names_corners_conditions_and_samples():
    rows = [("tt load=0.0", 1), ("tt load=1.0", 2), ("ss_hot load=0.0", 3), ("tt load=0.0", 4)]
    assert dd.over_text(dd.summary(entries(*rows), CORNERS)) == "tt, ss_hot; load=0.0, load=1.0; 4 values"
    rows = [("ff_hot sample 1", 1), ("tt sample 2", 2), ("tt sample 1", 3)]
    assert dd.over_text(dd.summary(entries(*rows), CORNERS)) == "tt, ff_hot; 2 samples; 3 values"
    assert dd.over_text(dd.summary(entries(("tt", 1)), CORNERS)) == "tt; 1 value"


def test_values_keep_their_printed_form():
    s = dd.summary(entries(("tt", "1.50"), ("ff_hot", "2e-3")), CORNERS)
    assert (s["min"], s["max"]) == ("2e-3", "1.50")


def test_grouping_by_row(tmp_path):
    run, _ = make_run(tmp_path)
    grouped = dd.group(dd.read_values(run / "spec" / "values.csv"))
    assert list(grouped) == ["dnl", "settling"]
    assert [e["value"] for e in grouped["dnl"]] == ["0.0730594", "0.210864", "0.0287348"]
    assert [e["where"] for e in grouped["settling"]] == ["tt", "ss_cold", "ff_hot", "tt"]


def test_table_lines(tmp_path):
    run, config = make_run(tmp_path)
    lines = dd.characteristics(run, config)
    assert lines[2] == ("| Untrimmed DNL over all codes | 0.0287348 | 0.0730594 | 0.210864 | LSB | at most 0.5 "
                        "| tt; 3 samples; 3 values | schematic | met on the schematic |")
    assert lines[3] == ("| Current error after each phase start | 0.33 | 0.70 | 1.9 | % | at most 5 "
                        "| tt, ss_cold, ff_hot; 4 values | extracted, schematic | met on the schematic |")
    assert lines[4].startswith("| The model's current, each phase |  |  |  | % | at most 1 | no values |")


def test_block_names_the_run_and_the_script(tmp_path):
    run, config = make_run(tmp_path)
    text = "\n".join(dd.block(run, config))
    assert "doc/datasheet_data.py" in text and str(run) in text and "Generated" in text


def test_place_between_markers():
    lines = [dd.BEGIN, "new", dd.END]
    old = f"# T\n\nprose before\n\n{dd.BEGIN}\nold\n{dd.END}\n\nprose after\n"
    assert dd.place(old, lines) == f"# T\n\nprose before\n\n{dd.BEGIN}\nnew\n{dd.END}\n\nprose after\n"
    assert dd.place(None, lines).startswith("# sprig-bridge datasheet\n\n" + dd.BEGIN)
    for bad in ("# T\nno markers\n", f"{dd.END}\n{dd.BEGIN}\n", f"{dd.BEGIN}\n{dd.BEGIN}\n{dd.END}\n"):
        with pytest.raises(dd.DataError):
            dd.place(bad, lines)


@pytest.mark.parametrize("values", [
    None,
    "",
    "row,where,value,unit\ndnl,tt sample 1,0.07,LSB\n",
    VALUES.replace("0.210864", "abc"),
    VALUES.replace("0.210864", "nan"),
    VALUES.replace(",0.70,%,schematic", ",0.70,%"),
    VALUES.replace("ff_hot,0.33", "nokit,0.33"),
    "row,where,value,unit,netlist\n",
    VALUES.replace("settling,ff_hot,0.33,%", "settling,ff_hot,0.33,V"),
    VALUES + "unknown_row,tt,1.0,%,schematic\n",
    VALUES.replace("row,where,value,unit,netlist", "row,where,value,netlist,unit"),
    VALUES.replace(",%,", ",mV,"),
])
def test_missing_or_garbled_values_fail(tmp_path, values):
    run, config = make_run(tmp_path, values=values)
    with pytest.raises(dd.DataError):
        dd.characteristics(run, config)
    target = tmp_path / "datasheet.md"
    assert dd.main([str(run), "--config", str(config), "--datasheet", str(target)]) == 1
    assert not target.exists()


@pytest.mark.parametrize("table", [
    None,
    "",
    TABLE.replace("| Row |", "| Name |"),
    TABLE.replace("|---|---|---|---|---|---|---|---|", "| a | b | c | d | e | f | g | h |"),
    TABLE.replace("Untrimmed DNL over all codes |", "Untrimmed DNL |"),
    TABLE.replace("The model's current, each phase", "The model's current"),
    TABLE.replace("| met on the schematic |\n| Current", "|\n| Current"),
])
def test_missing_or_garbled_table_fails(tmp_path, table):
    run, config = make_run(tmp_path, table=table)
    with pytest.raises(dd.DataError):
        dd.characteristics(run, config)


def test_main_writes_and_rewrites(tmp_path):
    run, config = make_run(tmp_path)
    target = tmp_path / "datasheet.md"
    assert dd.main([str(run), "--config", str(config), "--datasheet", str(target)]) == 0
    first = target.read_text()
    target.write_text(first.replace("# sprig-bridge datasheet\n", "# sprig-bridge datasheet\n\nProse.\n"))
    assert dd.main([str(run), "--config", str(config), "--datasheet", str(target)]) == 0
    assert target.read_text() == first.replace("# sprig-bridge datasheet\n", "# sprig-bridge datasheet\n\nProse.\n")
