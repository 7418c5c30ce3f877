"""Datasheet generator tests"""

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"


def load_generator():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load_generator()


def pairs(row):
    return [(where, value) for where, value, _ in datasheet.read_values(str(CASES / "values.csv"))[row]]


# min, typ and max over the corners

def test_corner_summary_of_the_trimmed_trip():
    summary = datasheet.corner_summary(pairs("trip_io_trimmed"))
    print("trip_io_trimmed:", summary)
    assert summary == {"min": 2.67474, "typ": 2.68735, "max": 2.7132}


def test_corner_summary_takes_typ_from_tt_alone():
    summary = datasheet.corner_summary([("slow_cold", 3.0), ("tt", 2.0), ("fast_hot", 1.0)])
    assert summary == {"min": 1.0, "typ": 2.0, "max": 3.0}


def test_corner_summary_without_tt_leaves_typ_empty():
    assert datasheet.corner_summary([("slow_cold", 3.0), ("fast_hot", 1.0)])["typ"] is None


# the worst value against its limit

@pytest.mark.parametrize("limit, values, expected", [
    ("at most 22", [("tt", 21.71), ("slow_cold", 21.9)], ("slow_cold", 21.9)),
    ("at least 320", [("tt", 325.41), ("fast_hot", 323.94)], ("fast_hot", 323.94)),
    ("at least 2.65, at most 2.75", [("tt temp=-40", 2.6747), ("fast_hot temp=125", 2.7132)],
     ("tt temp=-40", 2.6747)),
    ("at least 2.65, at most 2.75", [("tt temp=-40", 2.6647), ("fast_hot temp=125", 2.7432)],
     ("fast_hot temp=125", 2.7432)),
])
def test_worst_is_the_same_in_either_order(limit, values, expected):
    print(f"worst against '{limit}' of {values}")
    assert datasheet.worst(values, limit) == expected
    assert datasheet.worst(list(reversed(values)), limit) == expected


def test_worst_of_the_trimmed_trip():
    assert datasheet.worst(pairs("trip_io_trimmed"), "at least 2.65, at most 2.75") == ("tt temp=-40", 2.67474)


def test_limit_text_that_is_not_a_limit_fails():
    with pytest.raises(datasheet.DatasheetError, match="is not 'at least A, at most B'"):
        datasheet.parse_limit("below 22")


# per-sample figures

def test_sample_statistics():
    stats = datasheet.sample_summary(pairs("trim_step_mismatch"))
    print("trim_step_mismatch:", stats)
    assert list(stats) == ["tt"]
    assert stats["tt"]["count"] == 3
    assert stats["tt"]["mean"] == pytest.approx(22.0)
    assert stats["tt"]["sigma"] == pytest.approx(0.5)
    assert (stats["tt"]["min"], stats["tt"]["max"]) == (21.5, 22.5)


def test_sample_statistics_keep_each_temperature_apart():
    values = [("tt temp=-40 sample 1", 16.0), ("tt temp=-40 sample 2", 17.0),
              ("tt temp=125 sample 1", 20.0), ("tt temp=125 sample 2", 21.0)]
    stats = datasheet.sample_summary(values)
    assert stats["tt temp=-40"]["mean"] == pytest.approx(16.5)
    assert stats["tt temp=125"]["mean"] == pytest.approx(20.5)


def test_spread_row_gives_mean_and_sigma():
    spread = datasheet.spread_summary(pairs("spread_io"))
    assert spread["count"] == 30
    assert spread["mean"] == pytest.approx(2.70)
    assert spread["sigma"] == pytest.approx(0.02)


def test_variance_shares_sum_to_one():
    shares, total = datasheet.variance_shares({"offset": 3.0, "mirror": 4.0})
    assert total == pytest.approx(5.0)
    assert shares == pytest.approx({"offset": 0.36, "mirror": 0.64})


# values.csv that is missing or garbled

def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_garbled_value_fails_with_its_line():
    with pytest.raises(datasheet.DatasheetError, match=r"values_garbled.csv:3: '2.6#735' is not a number"):
        datasheet.read_values(str(CASES / "values_garbled.csv"))


def test_values_with_another_header_fail():
    with pytest.raises(datasheet.DatasheetError, match="values_wrong_header.csv:1: header is name,corner,value"):
        datasheet.read_values(str(CASES / "values_wrong_header.csv"))


def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet"
    status = datasheet.main(["--run-dir", str(tmp_path / "absent"), "--records",
                             str(CASES / "synthetic_model_records.json"), "--out", str(out), "--run", "test"])
    assert status == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not out.exists()


# records.json that is missing or garbled

def test_synthetic_records_read():
    records = datasheet.read_records(str(CASES / "synthetic_model_records.json"))
    print("records:", records["run"], len(records["untrimmed_io_v"]), "draws")
    assert records["source"] == "model"
    assert len(records["trimmed_io_v"]["mean"]) == len(records["temperatures_c"])


def test_missing_records_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="records.json is missing .the model's records script"):
        datasheet.read_records(str(tmp_path / "records.json"))


def test_truncated_records_fail():
    with pytest.raises(datasheet.DatasheetError, match="records_truncated.json: not JSON"):
        datasheet.read_records(str(CASES / "records_truncated.json"))


def edited_records(tmp_path, edit):
    records = json.loads((CASES / "synthetic_model_records.json").read_text())
    edit(records)
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records))
    return str(path)


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("sigma_breakdown"), "no key sigma_breakdown"),
    (lambda r: r.update(source="schematic"), "source is 'schematic', expected 'model'"),
    (lambda r: r["trimmed_io_v"]["plus_3sigma"].pop(), "trimmed_io_v.plus_3sigma has 7 points"),
    (lambda r: r["untrimmed_core_v"].__setitem__(5, "2.7"), "untrimmed_core_v holds an entry that is not"),
    (lambda r: r.update(untrimmed_io_v=[2.7] * 10), "untrimmed_io_v is not a list of at least 1000"),
    (lambda r: r["sigma_breakdown"]["core"].update(offset=-1), "sigma_breakdown.core.offset is not a sigma"),
])
def test_garbled_records_fail(tmp_path, edit, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_records(edited_records(tmp_path, edit))


def test_stretch_rows_are_kept_apart_measured_or_not():
    def line(row, status):
        return {"Row": row, "Limit": "at most 25", "Worst": "32", "Unit": "mV", "Where": "tt", "Least": "31",
                "Greatest": "32", "Status": status}
    table = [line("Agreement", "met on the schematic"), line("Drift", "missed on the schematic (stretch)"),
             line("Other", "not measured (stretch)")]
    report = {"checks": {"spec": {"items": [{"name": "agreement", "text": "0.08 mV (at most 25) at tt"}]}}}
    rows, stretch = datasheet.join_rows(report, table, "table.md")
    assert [row["name"] for row in rows] == ["agreement"]
    assert [entry["Row"] for entry in stretch] == ["Drift", "Other"]


def test_loop_note_goes_under_the_table_only_with_its_row():
    notes = datasheet.row_notes([{"name": "supply_current"}, {"name": "loop_stability"}])
    assert len(notes) == 1
    assert notes[0].startswith("loop_stability: the loop bench's break also opens xp2's diode connection")
    assert datasheet.row_notes([{"name": "supply_current"}]) == []
