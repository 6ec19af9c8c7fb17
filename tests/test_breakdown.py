"""Breakdown record tests"""

from pathlib import Path

import pytest

from crest import breakdown

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOG = CASES / "breakdown_run.log"
LIMITS = breakdown.Limits(gain_db=80.0, offset_mv=1.0, follow_mv=2.0)


def edited(tmp_path, old, new):
    text = LOG.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    return path


def run_of(path, name="case"):
    return breakdown.Run(name, levels=breakdown.read_log(path))


def test_known_figures():
    levels = breakdown.read_log(LOG)
    assert list(levels) == ["1.0", "1.65", "2.3"]
    assert levels["1.0"].gain_db == pytest.approx(100.0, abs=0.01)
    assert levels["1.65"].gain_db == pytest.approx(90.0, abs=0.01)
    assert levels["2.3"].gain_db == pytest.approx(120.0, abs=0.01)
    assert levels["1.65"].offset_mv == pytest.approx(-0.200, abs=1e-6)
    assert levels["1.0"].offset_mv == pytest.approx(0.300, abs=1e-6)
    assert levels["1.65"].supply_ua == pytest.approx(310.0, abs=1e-6)
    assert levels["1.0"].loop.real > 0


def test_table_cells():
    run = run_of(LOG)
    cells = breakdown.judge(run, run, LIMITS)
    assert cells.gain == "90.0 dB"
    assert cells.offset == "-0.200 mV"
    assert cells.low == "1.0003 V"
    assert cells.high == "2.3002 V"
    assert cells.supply == "310.0 uA"
    assert cells.broken == set()


def test_negative_loop_fails(tmp_path):
    path = edited(tmp_path, "out_re = -9.99999000000e-01", "out_re = 9.99999000000e-01")
    cells = breakdown.judge(run_of(path), run_of(LOG), LIMITS)
    assert cells.gain == "failed: negative loop gain at 2.3 V"
    assert "gain" in cells.broken


def test_output_off_the_input(tmp_path):
    path = edited(tmp_path, "out_dc = 2.300200000000e+00", "out_dc = 2.757000000000e+00")
    cells = breakdown.judge(run_of(path), run_of(LOG), LIMITS)
    assert cells.gain == "failed: out leaves the input at 2.3 V"
    assert cells.high == "2.7570 V *"
    assert {"gain", "range", "follow"} <= cells.broken


def test_offset_shift_and_low_gain(tmp_path):
    path = edited(tmp_path, "out_dc = 1.649800000000e+00", "out_dc = 1.651000000000e+00")
    cells = breakdown.judge(run_of(path), run_of(LOG), LIMITS)
    assert cells.offset == "+1.000 mV *"
    assert cells.broken == {"offset"}
    low = edited(tmp_path, "inn_re = 3.162277660168e-05", "inn_re = 3.162277660168e-04")
    assert breakdown.judge(run_of(low), run_of(LOG), LIMITS).gain == "70.0 dB *"


def test_unsolved_level_is_a_row(tmp_path):
    text = LOG.read_text()
    start = text.index("vs_dc = 1.650000000000e+00")
    end = text.index("breakdown: level 2.3")
    path = tmp_path / "run.log"
    path.write_text(text[:start] + "Error: no convergence in DC operating point\n" + text[end:])
    run = run_of(path)
    assert run.levels["1.65"].problem == "no operating point"
    cells = breakdown.judge(run, run_of(LOG), LIMITS)
    assert cells.gain == "failed: no operating point at 1.65 V"
    assert cells.offset == "no operating point"

    fallback = edited(tmp_path, "breakdown: level 1.0\n", "breakdown: level 1.0\nNote: Transient op started\n")
    assert run_of(fallback).levels["1.0"].problem == "no DC solution, only a transient op"


def test_missing_log_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="not found"):
        breakdown.read_log(tmp_path / "absent.log")


@pytest.mark.parametrize("old, new", [
    ("out_dc = 1.649800000000e+00", "out_dc = 1.64x8"),
    ("inn_re = 1.000000000000e-05", "inn_re = nan"),
    ("breakdown bench done", "breakdown: interrupted"),
    ("breakdown: level 2.3", "breakdown: level 1.65"),
    ("in_dc = 1.000000000000e+00\n", ""),
    ("inn_im = 1.000000000000e-11\nReset", "inn_im = 1.000000000000e-11\ninn_im = 0\nReset"),
])
def test_garbled_log_fails(tmp_path, old, new):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_log(edited(tmp_path, old, new))


def test_device_list_in_both_orders():
    expected = {
        (("xmn", "xmp"), "in", "out", 3),
        (("xmb",), "bias", "mid", 2),
        (("xmc",), "bias2", "out", 1),
    }
    for order in ("forward", "reverse"):
        found = breakdown.devices(CASES / f"breakdown_cells_{order}.spice")
        assert len(found) == 3
        assert {(device.names, device.gate, device.drain, device.fingers) for device in found} == expected


def test_device_list_needs_the_cell(tmp_path):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.devices(CASES / "breakdown_cells_forward.spice", subckt="crest_missing")
    with pytest.raises(breakdown.BreakdownError):
        breakdown.devices(tmp_path / "absent.spice")


def test_faulted_copy_adds_one_line(tmp_path):
    source = CASES / "breakdown_cells_forward.spice"
    device = breakdown.devices(source)[0]
    target = tmp_path / "copy.spice"
    breakdown.faulted_copy(source, target, device, 1e3)
    before = source.read_text().splitlines()
    after = target.read_text().splitlines()
    assert len(after) == len(before) + 1
    added = [line for line in after if line not in before]
    assert added == ["rbreakdown in out 1000"]
    assert after[after.index(added[0]) + 1] == ".ends crest_stage2"
