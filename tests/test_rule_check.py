"""LU.b tie distance and wide-line spaces of layout/rule_check.py on known-answer layouts."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
sys.path.insert(0, str(ROOT / "tests" / "cases" / "rule_check"))
import layouts  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(path, *arguments):
    result = run(path, *arguments)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in lines}


# LU.b

# 29 um is the 30 um strip with a 1 um tie that the kit's own LU.b passes
@pytest.mark.parametrize("length", [19.5, 20.5, 29])
def test_strip_far_end(tmp_path, length):
    distance = figures(layouts.strip(tmp_path / "strip.gds", length))["nplus_tie_distance_um"]
    assert distance == pytest.approx(length, abs=0.003)


def test_nwell_areas_ignored(tmp_path):
    distance = figures(layouts.strip(tmp_path / "strip.gds", 19.5, well=True))["nplus_tie_distance_um"]
    assert distance == pytest.approx(19.5, abs=0.003)


@pytest.mark.parametrize("first, second", [(12, 17), (17, 12)])
def test_worst_of_two_strips(tmp_path, first, second):
    distance = figures(layouts.two_strips(tmp_path / "two.gds", first, second))["nplus_tie_distance_um"]
    assert distance == pytest.approx(17, abs=0.003)


def test_diagonal_is_euclidean(tmp_path):
    distance = figures(layouts.diagonal(tmp_path / "diagonal.gds"))["nplus_tie_distance_um"]
    assert distance == pytest.approx(20.0, abs=0.003)


def test_guard_ring_centre(tmp_path):
    distance = figures(layouts.guard_ring(tmp_path / "ring.gds"))["nplus_tie_distance_um"]
    assert distance == pytest.approx(10.0, abs=0.003)


# Wide lines

METAL1_CASES = [
    (0.31, 0.21, 2, 1),
    (0.31, 0.23, 2, 0),
    (0.30, 0.19, 2, 0),
    (0.31, 0.21, 0.99, 0),
    (0.31, 0.21, 1.0, 0),
    (0.31, 0.21, 1.01, 1),
]


@pytest.mark.parametrize("width, space, run, violations", METAL1_CASES)
def test_metal1(tmp_path, width, space, run, violations):
    result = figures(layouts.line_pair(tmp_path / "pair.gds", layouts.METAL1, width, space, run))
    assert result["metal1_wide_space_violations"] == violations
    assert result["wide_space_violations"] == violations
    if width > 0.3 and run > 1:
        assert result["metal1_wide_space_um"] == pytest.approx(space)
    else:
        assert "metal1_wide_space_um" not in result


# Metal3 stands for Metal2 to 5. TopMetal2's neighbour is wide enough to be a line of its own.
@pytest.mark.parametrize("layer, name, width, space, run, neighbour, violations", [
    (layouts.METAL3, "metal2_to_5", 0.40, 0.23, 2, 0.2, 1),
    (layouts.METAL3, "metal2_to_5", 0.40, 0.25, 2, 0.2, 0),
    (layouts.METAL3, "metal2_to_5", 0.39, 0.22, 2, 0.2, 0),
    (layouts.METAL3, "metal2_to_5", 0.40, 0.23, 0.99, 0.2, 0),
    (layouts.TOPMETAL2, "topmetal2", 5.01, 4.99, 50.01, 2, 1),
    (layouts.TOPMETAL2, "topmetal2", 5.01, 5.01, 50.01, 2, 0),
    (layouts.TOPMETAL2, "topmetal2", 5.00, 4.99, 50.01, 2, 0),
    (layouts.TOPMETAL2, "topmetal2", 5.01, 4.99, 49.99, 2, 0),
])
def test_upper_metals(tmp_path, layer, name, width, space, run, neighbour, violations):
    result = figures(layouts.line_pair(tmp_path / "pair.gds", layer, width, space, run, neighbour=neighbour))
    assert result[f"{name}_wide_space_violations"] == violations
    assert result["wide_space_violations"] == violations


@pytest.mark.parametrize("layer_spaces", [
    [(layouts.METAL2, 0.23), (layouts.METAL5, 0.3), (layouts.METAL2, 0.26)],
    [(layouts.METAL5, 0.26), (layouts.METAL2, 0.3), (layouts.METAL5, 0.23)],
])
def test_least_of_several(tmp_path, layer_spaces):
    result = figures(layouts.line_pairs(tmp_path / "pairs.gds", layer_spaces, 0.4, 2))
    assert result["metal2_to_5_wide_space_violations"] == 1
    assert result["metal2_to_5_wide_space_um"] == pytest.approx(0.23)


@pytest.mark.parametrize("space, violations", [(0.59, 1), (0.61, 0)])
def test_very_wide(tmp_path, space, violations):
    result = figures(layouts.line_pair(tmp_path / "pair.gds", layouts.METAL3, 10.01, space, 10.01))
    assert result["metal2_to_5_very_wide_space_violations"] == violations
    assert result["metal2_to_5_very_wide_space_um"] == pytest.approx(space)
    assert result["metal2_to_5_wide_space_violations"] == 0


def test_both_lines_wide_counted_once(tmp_path):
    result = figures(layouts.line_pair(tmp_path / "pair.gds", layouts.METAL1, 0.5, 0.2, 2, neighbour=0.5))
    assert result["metal1_wide_space_violations"] == 1


@pytest.mark.parametrize("pad, violations", [(0.5, 0), (1.2, 1)])
def test_only_wide_part_counts(tmp_path, pad, violations):
    result = figures(layouts.pad_line(tmp_path / "pad.gds", pad))
    assert result["metal1_wide_space_violations"] == violations


def test_notch_of_wide_line(tmp_path):
    result = figures(layouts.notch(tmp_path / "notch.gds", 0.5, 0.2, 2))
    assert result["metal1_wide_space_violations"] == 1
    assert result["metal1_wide_space_um"] == pytest.approx(0.2)


# Failures

def test_missing_file(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    assert run(path).returncode != 0


@pytest.mark.parametrize("make", [layouts.untied, layouts.ties_only])
def test_no_tie_or_no_nplus(tmp_path, make):
    result = run(make(tmp_path / "cell.gds"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_cell(tmp_path):
    path = layouts.strip(tmp_path / "strip.gds", 10)
    assert run(path, "OTHER").returncode != 0
    assert figures(path, "TOP")["nplus_tie_distance_um"] == pytest.approx(10, abs=0.003)


# Tie to the extracted netlist

NETLIST = """* extracted
.subckt GATED A B VSS
{devices}.ends GATED
"""


def netlist(path, devices):
    lines = "".join(f"X{k} A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n" for k in range(devices))
    path.write_text(NETLIST.format(devices=lines))
    return path


@pytest.mark.parametrize("devices, passes", [(3, True), (2, False), (4, False)])
def test_netlist_device_count(tmp_path, devices, passes):
    gds = layouts.gated_strip(tmp_path / "gated.gds", 3)
    result = run(gds, "GATED", "--netlist", netlist(tmp_path / "cells.spice", devices))
    assert (result.returncode == 0) == passes, result.stderr


def test_netlist_missing_or_without_cell(tmp_path):
    gds = layouts.gated_strip(tmp_path / "gated.gds", 3)
    assert run(gds, "GATED", "--netlist", tmp_path / "none.spice").returncode != 0
    other = tmp_path / "other.spice"
    other.write_text(".subckt OTHER A\n.ends OTHER\n")
    assert run(gds, "GATED", "--netlist", other).returncode != 0
