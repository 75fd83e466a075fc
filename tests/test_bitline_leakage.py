"""Measures of benches/bitline_leakage.sp, run on a stand-in with known currents and voltages."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import figure, run_deck  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCH = os.path.join(ROOT, "benches", "bitline_leakage.sp")
WAVES = os.path.join(ROOT, "tests", "cases", "leakage", "waves.sp")

NORMAL = dict(read=50e-6, read_vref=48e-6,
              ones_dc=6e-9, zeros_dc=5e-9, ones=4e-9, zeros=0.05e-9,
              ones_grounded_dc=14e-9, zeros_grounded_dc=12e-9, ones_grounded=14e-9, zeros_grounded=0.05e-9,
              vgnd_ones_dc=0.029, vgnd_zeros_dc=0.026, vgnd_ones=0.041, vgnd_zeros=0.040,
              vgnd_kick=-0.018, vgnd_rise=0.048, vgnd_rise_foot=0.043, word_line_fall=3.1e-9, word_line_rise=1.3e-9)


def measures():
    lines = [line for line in open(BENCH).read().splitlines() if line.lower().startswith((".meas", ".tran"))]
    assert len(lines) > 10
    return lines


def run(tmp_path, drop=None, **changes):
    values = dict(NORMAL, **changes)
    params = [f".param {name}={value!r}" for name, value in values.items()]
    waves = [line for line in open(WAVES).read().splitlines() if not (drop and line.startswith(drop))]
    deck = "\n".join(["bitline_leakage measure check", ".param vdd=1.32", *params,
                      *waves, *measures(), ".end"]) + "\n"
    return run_deck(tmp_path, "leakage.sp", deck)


def test_known_figures(tmp_path):
    output = run(tmp_path)
    assert figure(output, "read_current_ua") == pytest.approx(50.0, rel=1e-3)
    assert figure(output, "read_current_vref_ua") == pytest.approx(48.0, rel=1e-3)
    assert figure(output, "leakage_na") == pytest.approx(6.0, rel=1e-3)
    assert figure(output, "leakage_grounded_na") == pytest.approx(14.0, rel=1e-3)
    assert figure(output, "foot_leakage_cut") == pytest.approx(14.0 / 6.0, rel=1e-3)
    assert figure(output, "current_ratio") == pytest.approx(50e-6 / 6e-9, rel=1e-3)
    assert figure(output, "vgnd_ones_mv") == pytest.approx(41.0, rel=1e-3)
    assert figure(output, "vgnd_zeros_dc_mv") == pytest.approx(26.0, rel=1e-3)
    assert figure(output, "vgnd_kick_mv") == pytest.approx(-18.0, rel=1e-3)
    assert figure(output, "vgnd_rise_mv") == pytest.approx(48.0, rel=1e-2)
    assert figure(output, "vgnd_rise_foot_mv") == pytest.approx(43.0, rel=1e-2)
    assert figure(output, "settle_ns") == pytest.approx(5.0 - 3.1, abs=0.01)
    assert figure(output, "read_settle_ns") == pytest.approx(2.0 - 1.3, abs=0.01)


def test_leakage_after_the_read_counts_when_larger(tmp_path):
    output = run(tmp_path, ones=18.7e-9, ones_dc=7.6e-9)
    assert figure(output, "leakage_na") == pytest.approx(18.7, rel=1e-3)
    assert figure(output, "foot_leakage_cut") == pytest.approx(14.0 / 18.7, rel=1e-3)


def test_zeros_count_when_larger_in_either_state(tmp_path):
    output = run(tmp_path, zeros_dc=9e-9)
    assert figure(output, "leakage_na") == pytest.approx(9.0, rel=1e-3)
    output = run(tmp_path, zeros=11e-9)
    assert figure(output, "leakage_na") == pytest.approx(11.0, rel=1e-3)


def test_grounded_worst_is_taken_in_either_data(tmp_path):
    output = run(tmp_path, zeros_grounded_dc=20e-9)
    assert figure(output, "leakage_grounded_na") == pytest.approx(20.0, rel=1e-3)
    assert figure(output, "foot_leakage_cut") == pytest.approx(20.0 / 6.0, rel=1e-3)


def test_settling_follows_the_word_line_fall(tmp_path):
    output = run(tmp_path, word_line_fall=3.6e-9)
    assert figure(output, "settle_ns") == pytest.approx(1.4, abs=0.01)


def test_read_settling_follows_the_read_word_line(tmp_path):
    output = run(tmp_path, word_line_rise=1.8e-9)
    assert figure(output, "read_settle_ns") == pytest.approx(0.2, abs=0.01)
    output = run(tmp_path, word_line_rise=7e-9)
    assert not re.findall(r"^read_settle_ns\s*=\s*[-+0-9.]", output, re.M)


def test_word_line_that_never_falls_voids_the_settling(tmp_path):
    output = run(tmp_path, word_line_fall=7e-9)
    assert not re.findall(r"^settle_ns\s*=\s*[-+0-9.]", output, re.M)
    assert "failed" in output.lower()


def test_bench_holds_sixteen_cells_a_row():
    text = open(BENCH).read()
    rows = re.findall(r"^XREST(\d+) wwl(\d+) rwl(\d+) vgnd(\d+) wwl(\d+)_near rwl(\d+)_near vgnd(\d+)_near rbl_other ",
                      text, re.M)
    assert sorted(int(row[0]) for row in rows) == list(range(1, 31))
    assert all(len(set(row)) == 1 for row in rows)
    assert re.search(r"^XREADROW wwl0 rwl0 vgnd0 wwl0_far rwl0_far vgnd0_far rbl_other vdd 0 read_row$", text, re.M)
    for name in ("read_row", "unselected_row"):
        body = text.split(f".subckt {name} ")[1].split(".ends")[0]
        assert len(re.findall(r"^XC\d+ .* sram_bitcell$", body, re.M)) == 15


def test_read_cell_sits_at_the_far_end_and_the_unselected_at_the_near():
    text = open(BENCH).read()
    cells = re.findall(r"^X(C\d+_0|G\d+) (\S+) (\S+) bl blb \S+ (\S+) ", text, re.M)
    assert len(cells) == 31 + 30
    for name, wwl, rwl, vgnd in cells:
        end = "_far" if name == "C0_0" else "_near"
        assert wwl.endswith(end) and rwl.endswith(end)
        assert vgnd.endswith(end) or (name.startswith("G") and vgnd == "0")
    # the measured unselected cell is column 0, the first tap of its row's wires
    body = text.split(".subckt unselected_row ")[1].split(".ends")[0]
    for line in ("WWL", "RWL", "VGND"):
        assert re.search(rf"^X{line} {line} {line}_NEAR \S+", body, re.M)
    body = text.split(".subckt read_row ")[1].split(".ends")[0]
    for line in ("WWL", "RWL", "VGND"):
        assert re.search(rf"^X{line} {line} (\S+ ){{15}}{line}_FAR row_wire", body, re.M)


def test_row_wire_has_sixteen_segments():
    text = open(BENCH).read()
    body = text.split(".subckt row_wire ")[1].split(".ends")[0]
    assert len(re.findall(r"^R\d+ \S+ \S+ \{ohms\}$", body, re.M)) == 16
    assert len(re.findall(r"^C\d+ \S+ 0 \{ff\*1e-15\}$", body, re.M)) == 16
    # a chain from NEAR to T15, each tap once
    chain = re.findall(r"^R\d+ (\S+) (\S+) ", body, re.M)
    assert chain[0][0] == "NEAR" and chain[-1][1] == "T15"
    assert all(left[1] == right[0] for left, right in zip(chain, chain[1:]))


def test_row_wires_match_the_array_netlist():
    sys.path.insert(0, os.path.join(ROOT, "spice"))
    import make_netlists
    text = open(BENCH).read()
    params = dict(re.findall(r"(\w+)=([0-9.]+)", re.search(r"^\.param word_line_ohms.*$", text, re.M).group(0)))
    assert float(params["word_line_ohms"]) == make_netlists.ROW_WIRE_OHMS["RWL"] == make_netlists.ROW_WIRE_OHMS["WWL"]
    assert float(params["vgnd_ohms"]) == make_netlists.ROW_WIRE_OHMS["VGND"]
    assert float(params["word_line_ff"]) == make_netlists.WIRE_FF["RWL"] / 16 == make_netlists.WIRE_FF["WWL"] / 16
    assert float(params["vgnd_ff"]) == make_netlists.WIRE_FF["VGND"] / 16


def test_missing_ammeter_fails_the_ratio_and_the_cut(tmp_path):
    # ngspice reports the failed measure and may still print the derived ones, so none of them may pass
    output = run(tmp_path, drop="VONES ")
    assert re.search(r"leakage_ones avg .* failed", output)
    for name, least in (("foot_leakage_cut", 2.0), ("current_ratio", 20.0)):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
        assert not found or float(found[-1]) < least
