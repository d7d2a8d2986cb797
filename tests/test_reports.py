import importlib.util

import numpy as np
import pytest

from helpers import ROOT


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ksweep = load(ROOT / "porting" / "ksweep.py")
compare = load(ROOT / "porting" / "compare.py")
plots = load(ROOT / "doc" / "plots.py")

GAIN_LOG = """gain point: out at 0.6 V
out_v = 0.6001
gain_db = 81.5
gain point: out at 1.2 V
out_v = 1.2
gain_db = 68.25
"""

LOOP_LOG = """loop point: switch closed, out at 0.65 V
pm_deg = 74.0
ugb_mhz = 7.5
loop point: switch closed, out at 0.9 V
pm_deg = 73.0
ugb_mhz = 7.6
loop point: switch closed, out at 1.15 V
pm_deg = 75.0
ugb_mhz = 7.4
loop point: switch open, out at 0.9 V
pm_deg = 71.5
ugb_open_mhz = 14.4
"""


# K SWEEP LOGS
def test_gain_log_gives_its_worst_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ksweep, "GAIN_POINTS", 2)
    log = tmp_path / "run.log"
    log.write_text(GAIN_LOG)
    assert ksweep.parse_gain(log) == {"gain_db": 68.25, "gain_status": "ok", "reason": ""}


def test_gain_log_without_a_figure_is_a_failed_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ksweep, "GAIN_POINTS", 2)
    log = tmp_path / "run.log"
    complaint = "gain bench: no dominant pole found below 100 MHz\n"
    log.write_text(GAIN_LOG.replace("gain_db = 68.25\n", complaint))
    result = ksweep.parse_gain(log)
    assert result["gain_status"] == "failed" and result["gain_db"] is None
    assert "no gain at out = 1.2 V" in result["reason"] and "no dominant pole" in result["reason"]


def test_loop_log_keeps_the_switch_states_apart(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOOP_LOG)
    result = ksweep.parse_loop(log)
    assert result["pm_closed_deg"] == 73.0 and result["ugb_mhz"] == 7.4
    assert result["pm_open_deg"] == 71.5 and result["ugb_open_mhz"] == 14.4


def test_loop_log_with_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOOP_LOG.replace("pm_deg = 73.0", "pm_deg = nan"))
    with pytest.raises(ksweep.SweepError, match="not read"):
        ksweep.parse_loop(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ksweep.SweepError, match="no log"):
        ksweep.parse_gain(tmp_path / "run.log")


# COMPARISON LOGS
def settle_folder(root, text):
    path = root / "spec" / "settle" / "tt" / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


def test_settle_log_gives_both_edges_in_order(tmp_path):
    folder = settle_folder(tmp_path,
                           "edge 1 rising at 2.0005 us: settles\nsettle_us = 0.224\nslew_vus = 3.87\n"
                           "edge 2 falling at 5.0005 us: settles\nsettle_us = 0.241\nslew_vus = 3.76\n")
    edges, messages = compare.read_settle(folder, "tt")
    assert [edge["label"] for edge in edges] == ["rising", "falling"]
    assert edges[1]["figures"] == {"settle_us": 0.241, "slew_vus": 3.76}
    assert messages == []


def test_settle_log_with_a_stray_line_fails(tmp_path):
    folder = settle_folder(tmp_path,
                           "edge 1 rising at 2.0005 us: settles\nsettle_us = 0.224\nsettled early\n")
    with pytest.raises(compare.ParseError, match="unparsed line"):
        compare.read_settle(folder, "tt")


# DATASHEET INPUTS
def test_gain_points_pair_levels_with_gains(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GAIN_LOG)
    levels, gains = plots.gain_points(log)
    assert np.allclose(levels, [0.6001, 1.2]) and np.allclose(gains, [81.5, 68.25])


def test_model_record_with_a_wrong_header_fails(tmp_path):
    path = tmp_path / "model_step.csv"
    path.write_text("time_us,model_v,transistor_v\n0,0.65,0.65\n1,0.65,0.65\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.model_record(path)
