"""Mismatch record tests"""

import math

import pytest

from crest import mismatch

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row},tt sample {sample},{value},mV,schematic\n"
                                     for row, sample, value in rows))
    return path


def test_summary_known_answer():
    stats = mismatch.summary({1: 1.0, 2: -3.0, 3: 2.0, 4: 4.0})
    assert stats["mean"] == pytest.approx(1.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(26 / 3))
    assert stats["worst"] == 4.0 and stats["worst_sample"] == 4


@pytest.mark.parametrize("values, worst, sample", [
    ({1: -5.0, 2: 3.0}, -5.0, 1),
    ({1: 3.0, 2: -5.0}, -5.0, 2),
    ({1: 0.2, 2: 0.7}, 0.7, 2),
    ({1: 0.7, 2: 0.2}, 0.7, 1),
])
def test_worst_in_both_orders(values, worst, sample):
    stats = mismatch.summary(values)
    assert stats["worst"] == worst and stats["worst_sample"] == sample


def test_correlation_sign():
    codes = {1: 1.0, 2: 2.0, 3: 3.0}
    assert mismatch.correlation(codes, {1: 0.1, 2: 0.2, 3: 0.3}) == pytest.approx(1.0)
    assert mismatch.correlation(codes, {1: 0.3, 2: 0.2, 3: 0.1}) == pytest.approx(-1.0)


def test_read_values(tmp_path):
    path = write(tmp_path / "values.csv", [("offset_untrimmed", 2, "-1.5"), ("offset_untrimmed", 1, "0.25"),
                                           ("other", 1, "9")])
    values, netlists = mismatch.read_values(path, "offset_untrimmed", 2)
    assert values == {1: 0.25, 2: -1.5}
    assert netlists == ["schematic"]


def test_missing_sample_fails(tmp_path):
    path = write(tmp_path / "values.csv", [("offset_untrimmed", 1, "0.25"), ("offset_untrimmed", 3, "0.5")])
    with pytest.raises(mismatch.RecordError, match="lacks 1 of 3 samples, first 2"):
        mismatch.read_values(path, "offset_untrimmed", 3)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "values.csv", [("offset_untrimmed", 1, "0.25"), ("offset_untrimmed", 2, "failed")])
    with pytest.raises(mismatch.RecordError, match="not a number"):
        mismatch.read_values(path, "offset_untrimmed", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.RecordError, match="not found"):
        mismatch.read_values(tmp_path / "absent.csv", "offset_untrimmed", 2)


def test_missing_trim_code_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("offset_supply_mv = 0.2\n")
    with pytest.raises(mismatch.RecordError, match="no trim_code"):
        mismatch.trim_codes(tmp_path, 1)


def test_extracted_cells(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench trim\n* crest_core, extracted by Magic\n"
                                        ".subckt crest_core a b\n.ends crest_core\n.subckt crest_bias a\n.ends\n")
    assert mismatch.extracted_cells(tmp_path) == ["crest_core"]


def test_extracted_cells_missing(tmp_path):
    with pytest.raises(mismatch.RecordError, match="not found"):
        mismatch.extracted_cells(tmp_path)
