# Datasheet and model record tests

import pytest

from crest import datasheet, model_records


def test_worst_picks_the_entry_nearest_its_bar_in_both_orders():
    entries = [("tt", 121.3), ("fast", 118.2), ("slow", 125.0)]
    assert datasheet.worst(entries, "at least 80") == ("fast", 118.2)
    assert datasheet.worst(list(reversed(entries)), "at least 80") == ("fast", 118.2)
    signed = [("tt", -1.66), ("slow", 3.42), ("fast", -0.5)]
    assert datasheet.worst(signed, "at most 12") == ("slow", 3.42)
    assert datasheet.worst(list(reversed(signed)), "at most 12") == ("slow", 3.42)


def test_worst_of_a_two_sided_row_is_the_entry_nearest_either_bar():
    limit = "at least -12 and at most 12"
    entries = [("fast sample 6", -1.536), ("slow sample 4", 2.503), ("tt sample 3", 0.2)]
    assert datasheet.worst(entries, limit) == ("slow sample 4", 2.503)
    assert datasheet.worst(list(reversed(entries)), limit) == ("slow sample 4", 2.503)
    entries = [("fast sample 6", -9.0), ("slow sample 4", 2.503)]
    assert datasheet.worst(entries, limit) == ("fast sample 6", -9.0)
    assert datasheet.worst(list(reversed(entries)), limit) == ("fast sample 6", -9.0)
    # relative to each bar: -1.5 is 0.5 from -2, while 10 is 2 from 12
    entries = [("tt", 10.0), ("slow", -1.5)]
    assert datasheet.worst(entries, "at least -2 and at most 12") == ("slow", -1.5)
    assert datasheet.worst(list(reversed(entries)), "at least -2 and at most 12") == ("slow", -1.5)


def test_worst_needs_a_readable_bar():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([("tt", 1.0)], "")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([("tt", 1.0)], "at most twelve")


def test_typical_is_the_tt_entry():
    assert datasheet.typical([("slow", 2.0), ("tt sample 1", 1.0)]) == 1.0
    assert datasheet.typical([("slow", 2.0)]) is None


def test_values_must_exist_and_parse(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,lots,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,121.3,dB,schematic\n")
    assert datasheet.read_values(tmp_path) == {"gain": [("tt", 121.3)]}


def test_verdict_names_a_release_run(tmp_path):
    report = tmp_path / "report.json"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_verdict(report)
    report.write_text('{"verdict": "PASS", "release": true}')
    assert datasheet.read_verdict(report) == "SIGNOFF PASS with --release"
    report.write_text('{"verdict": "OPEN", "release": false}')
    assert datasheet.read_verdict(report) == "SIGNOFF OPEN"
    report.write_text('{"verdict": "PASS"}')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_verdict(report)
    report.write_text('{"verdict": ')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_verdict(report)


def test_records_need_samples(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.load(tmp_path)
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(model_records.RecordError):
        model_records.load(tmp_path)
    with pytest.raises(model_records.RecordError):
        model_records.draw([])


def test_trimmed_part_of_the_model():
    from tests.test_model import part
    # e(code) = 2 code + 0.5 mV at the trim point, so the search keeps code 0 at +0.5 mV
    code, supply, every = model_records.trimmed(part())
    assert code == 0
    # supply 3.6 V adds 30 uV and input 1.0 V 20 uV; 125 C adds 0.2 mV
    assert supply == pytest.approx(0.55e-3, abs=1e-9)
    assert every == pytest.approx(0.75e-3, abs=1e-9)
