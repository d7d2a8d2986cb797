import math
import os
from pathlib import Path

import pytest

from helpers import run_module
from mismatch.spread import (SpreadError, bench_post, check_same_figures, group_sigma, groups, mismatch_constants,
                             parse_figures, perturbed, read_spread, run_deck, shares, total_sigma,
                             unit_sigma, worst_instance)
from mismatch.table import gather

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spread"
CELLS = (CASES / "cells.spice").read_text()
MODELS = (CASES / "models_global.spice").read_text()


def summary(found):
    return sorted((group["cell"], group["name"], group["unit"], group["units"], group["model"],
                   group["w"], group["l"]) for group in found)


# GROUPS
def test_groups_gather_units_by_subcircuit_and_skip_passives():
    assert summary(groups(CELLS, ["pair", "load"])) == [
        ("load", "xm1", "xm1_1", 2, "sky130_fd_pr__pfet_01v8_lvt", 2.0, 2.0),
        ("load", "xm4", "xm4", 1, "sky130_fd_pr__pfet_01v8", 8.0, 2.0),
        ("pair", "xm0", "xm0", 1, "sky130_fd_pr__nfet_01v8", 4.0, 1.0),
        ("pair", "xm1", "xm1_1", 3, "sky130_fd_pr__nfet_01v8_lvt", 20.0, 0.75),
        ("pair", "xm2", "xm2_1", 3, "sky130_fd_pr__nfet_01v8_lvt", 20.0, 0.75),
    ]


def test_groups_keep_to_the_named_subcircuits():
    assert {group["cell"] for group in groups(CELLS, ["load"])} == {"load"}


def test_groups_fail_on_a_missing_subcircuit():
    with pytest.raises(SpreadError, match="no subcircuit enable"):
        groups(CELLS, ["pair", "enable"])


def test_groups_fail_on_units_of_another_size():
    text = CELLS.replace("xm2_3 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20",
                         "xm2_3 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10")
    with pytest.raises(SpreadError, match="xm2_3 is not identical"):
        groups(text, ["pair"])


def test_groups_fail_on_a_multiplier():
    text = CELLS.replace("sky130_fd_pr__pfet_01v8 w=8", "sky130_fd_pr__pfet_01v8 m=2 w=8")
    with pytest.raises(SpreadError, match="m = 2"):
        groups(text, ["load"])


# PERTURBED NETLIST
def test_one_gate_is_fed_through_the_new_source():
    text = perturbed(CELLS, "pair", "xm1_2", 1.5e-3)
    before = CELLS.splitlines()
    after = text.splitlines()
    unit = before.index(next(line for line in before if line.startswith("xm1_2 ")))
    assert after[:unit] == before[:unit]
    assert after[unit + 2:] == before[unit + 1:]

    # The source lowers the unit's gate by the shift: V(inp) - V(dvth_xm1_2) = 1.5 mV
    assert after[unit].split()[:5] == ["xm1_2", "x1", "dvth_xm1_2", "tail", "vss"]
    assert after[unit].split()[5:] == before[unit].split()[5:]
    name, positive, negative, kind, value = after[unit + 1].split()
    assert (name, positive, negative, kind) == ("vdvth_xm1_2", "inp", "dvth_xm1_2", "dc")
    assert float(value) == pytest.approx(1.5e-3)


def test_a_negative_shift_raises_the_gate():
    source = next(line for line in perturbed(CELLS, "pair", "xm1_2", -2e-3).splitlines() if line.startswith("v"))
    assert source.split()[1:3] == ["inp", "dvth_xm1_2"] and float(source.split()[4]) == pytest.approx(-2e-3)


def test_the_same_name_in_another_subcircuit_is_left_alone():
    text = perturbed(CELLS, "load", "xm1_1", 1e-3)
    pair = [line for line in text.splitlines() if line.startswith("xm1_1 x1 inp")]
    assert pair == [line for line in CELLS.splitlines() if line.startswith("xm1_1 x1 inp")]
    assert "xm1_1 x1 dvth_xm1_1 vdd vdd" in text


def test_a_unit_written_on_two_lines_is_rewired_whole():
    lines = perturbed(CELLS, "load", "xm1_2", 1e-3).splitlines()
    assert "xm1_2 x1 dvth_xm1_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58" in lines
    assert not any(line.startswith("+") for line in lines)


def test_a_unit_that_is_not_there_fails():
    with pytest.raises(SpreadError, match="no xm9_1 in subcircuit pair"):
        perturbed(CELLS, "pair", "xm9_1", 1e-3)


# MISMATCH CONSTANTS
def test_constants_come_from_the_models_text():
    constants = mismatch_constants(MODELS, {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"})
    assert constants == {"sky130_fd_pr__nfet_01v8_lvt": 6e-3, "sky130_fd_pr__pfet_01v8_lvt": 1e-2}
    assert unit_sigma(constants["sky130_fd_pr__pfet_01v8_lvt"], 2, 2) == pytest.approx(5e-3)


def test_a_model_missing_from_the_models_text_fails():
    with pytest.raises(SpreadError, match="no sw_mm_vth0_sky130_fd_pr__nfet_01v8_hvt"):
        mismatch_constants(MODELS, {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_hvt"})


def test_a_constant_that_is_not_a_number_fails():
    with pytest.raises(SpreadError, match="not a positive number"):
        mismatch_constants(MODELS, {"sky130_fd_pr__pfet_01v8_hvt"})


# FIGURES
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
edge 1 rising at 2.0005 us: settles in 0.2223 us, slews at 3.405 V/us
settle_us = 0.22227
slew_vus = 3.4048
edge 2 falling at 5.0005 us: settles in 0.2247 us, slews at 3.398 V/us
settle_us = 0.22466
slew_vus = 3.3985
"""


def test_values_under_one_name_keep_their_order():
    figures = parse_figures(LOG, "run.log")
    assert figures == {"settle_us": [0.22227, 0.22466], "slew_vus": [3.4048, 3.3985]}
    assert list(figures) == ["settle_us", "slew_vus"]


@pytest.mark.parametrize("value", ["nan", "inf", "3.4V", "abc", ""])
def test_a_figure_that_is_not_a_finite_number_fails(value):
    with pytest.raises(SpreadError, match="slew_vus"):
        parse_figures(LOG.replace("slew_vus = 3.3985", f"slew_vus = {value}"), "run.log")


def test_a_log_without_figures_fails():
    with pytest.raises(SpreadError, match="no figure"):
        parse_figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "run.log")


def test_a_variant_with_a_figure_short_fails():
    nominal = parse_figures(LOG, "nominal")
    variant = parse_figures(LOG.replace("slew_vus = 3.3985\n", ""), "variant")
    with pytest.raises(SpreadError, match="1 values of slew_vus, where the nominal has 2"):
        check_same_figures(nominal, variant, "variant")


def test_a_variant_with_another_figure_fails():
    nominal = parse_figures(LOG, "nominal")
    with pytest.raises(SpreadError, match="prints pm_deg"):
        check_same_figures(nominal, parse_figures(LOG + "pm_deg = 70\n", "variant"), "variant")


# RERUNS
# A stand-in for ngspice on PATH prints what the deck would, so no simulator runs here.
@pytest.fixture
def deck(tmp_path, monkeypatch):
    source = tmp_path / "nominal"
    source.mkdir()
    (source / "run.sp").write_text("* stand-in deck\n.include cells.spice\n.end\n")
    (source / "cells.spice").write_text(CELLS)
    (source / "settle.raw").write_text("left behind\n")
    simulator = tmp_path / "bin" / "ngspice"
    simulator.parent.mkdir()
    monkeypatch.setenv("PATH", f"{simulator.parent}{os.pathsep}{os.environ['PATH']}")

    def rerun(output, status=0, post=None):
        simulator.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
        simulator.chmod(0o755)
        return run_deck(tmp_path / "variant", source, "* perturbed\n", post, tmp_path)
    return rerun


def test_a_rerun_reads_the_deck_and_the_post_command(deck, tmp_path):
    figures = deck("pm_deg = 70\n", post='test -f "$SIGNOFF_DIR/cells.spice" && echo "slew_vus = 3.3"')
    assert figures == {"pm_deg": [70.0], "slew_vus": [3.3]}
    assert (tmp_path / "variant" / "cells.spice").read_text() == "* perturbed\n"
    assert not (tmp_path / "variant" / "settle.raw").exists()


def test_a_failed_simulation_fails(deck):
    with pytest.raises(SpreadError, match="ngspice exited 1: Error: no such vector"):
        deck("Error: no such vector v(hold)\n", status=1)


def test_an_error_line_fails_even_with_a_clean_exit(deck):
    with pytest.raises(SpreadError, match="ngspice: Error: measure"):
        deck("Error: measure tdelay failed\npm_deg = 70\n")


def test_a_failed_post_command_fails(deck):
    with pytest.raises(SpreadError, match="post command exited 1: settle: no edge"):
        deck("pm_deg = 70\n", post="echo 'settle: no edge' >&2; exit 1")


def test_a_rerun_without_figures_fails(deck):
    with pytest.raises(SpreadError, match="no figure printed"):
        deck("Note: Simulation executed from .control section\n")


# VARIANCE
def test_sigmas_and_shares_of_two_groups():
    # Four units whose shift moves the figure by 0.1 per sigma, and one unit by 0.3 per sigma
    mirror = group_sigma(10.3, 10.1, 4)
    tail = group_sigma(9.7, 10.3, 1)
    assert mirror == pytest.approx(0.2) and tail == pytest.approx(0.3)
    assert total_sigma([mirror, tail]) == pytest.approx(math.sqrt(0.13))
    assert shares([mirror, tail]) == pytest.approx([0.04 / 0.13, 0.09 / 0.13])


def test_a_figure_that_moves_with_no_group_has_no_shares():
    with pytest.raises(SpreadError, match="no group"):
        shares([0.0, 0.0])


def test_the_worst_instance_is_the_lowest_after_three_sigma():
    names = ["pm_deg[0]", "pm_deg[1]", "ugb_mhz[0]"]
    assert worst_instance(names, [69.0, 70.0, 5.0], [0.1, 1.0, 0.1], "pm_deg") == 1
    with pytest.raises(SpreadError, match="no gain_db"):
        worst_instance(names, [69.0, 70.0, 5.0], [0.1, 1.0, 0.1], "gain_db")


# TABLE
def test_the_table_gathers_both_benches():
    table = gather([CASES / "settle_ss_cold.csv", CASES / "loop_ff_cold.csv"], top=2)
    assert table.splitlines()[2:] == [
        "| settle | ss_cold | slew_vus[0] | 3.35 | 0.07 | 3.14 | hawfold_input.xm0 73%, hawfold_mirror.xm3a 18% |",
        "| loop | ff_cold | pm_deg[1] | 65 | 1 | 62 | hawfold_output.xm9 64%, hawfold_mirror.xm3a 36% |",
    ]


def test_a_spread_file_reads_back_its_groups():
    spread = read_spread(CASES / "settle_ss_cold.csv")
    assert spread["names"] == ["settle_us[0]", "settle_us[1]", "slew_vus[0]", "slew_vus[1]"]
    assert [row["units"] for row in spread["rows"]] == [44, 8, 4]
    assert spread["totals"][2:] == [0.07, 0.05]


def test_a_missing_spread_file_fails(tmp_path):
    with pytest.raises(SpreadError, match="missing"):
        gather([CASES / "settle_ss_cold.csv", tmp_path / "gain_ss_hot.csv"])


@pytest.mark.parametrize("cut", ["last line", "inside the last line"])
def test_a_truncated_spread_file_fails(tmp_path, cut):
    text = (CASES / "loop_ff_cold.csv").read_text()
    path = tmp_path / "loop_ff_cold.csv"
    path.write_text(text[:text.rindex("total")] if cut == "last line" else text[:-6])
    with pytest.raises(SpreadError, match="truncated"):
        gather([path])


def test_a_total_that_disagrees_with_its_groups_fails(tmp_path):
    path = tmp_path / "loop_ff_cold.csv"
    path.write_text((CASES / "loop_ff_cold.csv").read_text().replace("total,,,,,,0.5,", "total,,,,,,0.7,"))
    with pytest.raises(SpreadError, match="total of pm_deg"):
        gather([path])


# CONFIGURATIONS
def test_a_bench_is_found_in_an_included_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "blocks.toml").write_text('[[bench]]\nname = "settle"\ndeck = "settle.sp"\npost = "measure"\n')
    (tmp_path / "top.toml").write_text('include = ["blocks.toml"]\n')
    assert bench_post("top.toml", "settle") == "measure"
    with pytest.raises(SpreadError, match="no bench loop"):
        bench_post("top.toml", "loop")


def test_an_include_loop_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "top.toml").write_text('include = "top.toml"\n')
    with pytest.raises(SpreadError, match="in a loop"):
        bench_post("top.toml", "settle")


# COMMAND LINES
def test_the_table_command_names_the_missing_file(tmp_path):
    result = run_module("mismatch.table", tmp_path / "gain_ss_hot.csv", "--out", tmp_path / "table.md")
    assert result.returncode == 1 and not (tmp_path / "table.md").exists()
    assert result.stderr.splitlines() == [f"table: {tmp_path / 'gain_ss_hot.csv'}: missing"]


def test_the_spread_command_fails_without_the_kit_before_any_run(tmp_path):
    result = run_module("mismatch.spread", "settle", "ss_cold", "--out", tmp_path / "run",
                        environment={"PDK_ROOT": ""})
    assert result.returncode == 1 and not (tmp_path / "run").exists()
    assert result.stderr.splitlines() == ["spread: PDK_ROOT is not set, so the kit's mismatch constants cannot be read"]


def test_the_spread_command_refuses_a_bench_without_a_named_figure(tmp_path):
    result = run_module("mismatch.spread", "noise", "tt", "--out", tmp_path / "run")
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert "no figure is named for bench noise" in result.stderr
