import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(HERE, "cases"))
import butterfly  # noqa: E402
import cell_margin  # noqa: E402
import kit_cells  # noqa: E402
import make_cell_margin_cases  # noqa: E402


def make_case(name, tmp_path):
    folder = tmp_path / name
    make_cell_margin_cases.write_case(str(folder), name)
    return folder


# Steps at Q = 0.4 and QB = 0.5 (hold) or 0.38 and 0.5 (read); the swapped case mirrors the
# lobes. The write ramps trip at 0.3 and 0.25 V in one case and 0.245 and 0.3 V in the other.
@pytest.mark.parametrize("name, write", [("steps", 252.5), ("swapped", 247.5)])
def test_figures_of_the_cases(tmp_path, name, write):
    figures = cell_margin.measure(str(make_case(name, tmp_path)), 1.0)
    assert figures["hold_snm_mv"] == pytest.approx(398.4, abs=0.5)
    assert figures["read_snm_mv"] == pytest.approx(378.5, abs=0.5)
    assert figures["read_minus_hold_mv"] == pytest.approx(-19.9, abs=0.5)
    assert figures["write_margin_mv"] == pytest.approx(write, abs=0.5)


# Writes flip 0.3 and 0.2 ns after WPH in one case and 0.2 and 0.3 ns in the other
@pytest.mark.parametrize("name", ["steps", "swapped"])
def test_write_time_is_the_slower_write(tmp_path, name):
    assert cell_margin.write_time(str(make_case(name, tmp_path)), 1.0) == pytest.approx(0.30e-9, abs=2e-12)


@pytest.mark.parametrize("missing", cell_margin.OUTPUTS)
def test_missing_output_fails(tmp_path, missing):
    folder = make_case("steps", tmp_path)
    os.remove(folder / missing)
    # measure reads all but write_driver.txt, which write_time reads
    with pytest.raises(butterfly.MeasurementError, match="cannot read"):
        cell_margin.measure(str(folder), 1.0)
        cell_margin.write_time(str(folder), 1.0)


def test_garbled_output_fails(tmp_path):
    folder = make_case("steps", tmp_path)
    lines = (folder / "read_qb.txt").read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e-01", "e-0l", 1)
    (folder / "read_qb.txt").write_text("".join(lines))
    with pytest.raises(butterfly.MeasurementError, match="line 101"):
        cell_margin.measure(str(folder), 1.0)


def test_read_butterfly_needs_rwl_high(tmp_path):
    folder = make_case("steps", tmp_path)
    text = (folder / "read_q.txt").read_text().splitlines(keepends=True)
    fields = text[200].split()
    fields[3] = "5.0000000e-01"
    text[200] = "  " + "  ".join(fields) + "\n"
    (folder / "read_q.txt").write_text("".join(text))
    with pytest.raises(butterfly.MeasurementError, match="RWL"):
        cell_margin.measure(str(folder), 1.0)


def test_unforced_storage_node_fails(tmp_path):
    folder = make_case("steps", tmp_path)
    text = (folder / "hold_qb.txt").read_text().splitlines(keepends=True)
    fields = text[50].split()
    fields[1] = "9.0000000e-01"
    text[50] = "  " + "  ".join(fields) + "\n"
    (folder / "hold_qb.txt").write_text("".join(text))
    with pytest.raises(butterfly.MeasurementError, match="does not follow"):
        cell_margin.measure(str(folder), 1.0)


def rewrite_write_driver(folder, change):
    table = (folder / "write_driver.txt").read_text().splitlines(keepends=True)
    out = [table[0]]
    for line in table[1:]:
        fields = line.split()
        change(float(fields[0]), fields)
        out.append("  " + "  ".join(fields) + "\n")
    (folder / "write_driver.txt").write_text("".join(out))


def test_write_that_never_flips_fails(tmp_path):
    folder = make_case("steps", tmp_path)

    def stay_zero(time, fields):
        if time > 7.1e-9:
            fields[4], fields[5] = "0.0000000e+00", "1.0000000e+00"

    rewrite_write_driver(folder, stay_zero)
    with pytest.raises(butterfly.MeasurementError, match="never flipped"):
        cell_margin.write_time(str(folder), 1.0)


def test_write_that_does_not_hold_fails(tmp_path):
    folder = make_case("steps", tmp_path)

    def fall_back(time, fields):
        if 6e-9 < time < 6.9e-9:
            fields[4], fields[5] = "1.0000000e+00", "0.0000000e+00"

    rewrite_write_driver(folder, fall_back)
    with pytest.raises(butterfly.MeasurementError, match="did not hold"):
        cell_margin.write_time(str(folder), 1.0)


def test_flip_on_the_fast_part_of_a_ramp_fails(tmp_path):
    folder = tmp_path / "early"
    folder.mkdir()
    # A cell that flips with BL still above half the supply has no trip on the slow slope
    make_cell_margin_cases.write_ramp_table(str(folder), (0.7, 0.25))
    with pytest.raises(butterfly.MeasurementError, match="fast top half"):
        cell_margin.write_margin(str(folder), 1.0)


def test_ramp_sources_follow_the_bench():
    deck = cell_margin.DECK.format(header="h", netlist="n", kit_cells="", **cell_margin.ramp_values())
    assert "VBL bl 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 10n {vdd/2} 60n 0 65n 0 65.1n {vdd})" in deck
    assert "dc vq 0 $supply 5m" in deck
    assert "tran 20p 135n 0 50p" in deck


def test_kit_cells_takes_only_missing_cells(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text(".subckt sg13g2_buf_1 X A VDD VSS\nM1 X A VSS VSS n\n.ends\n"
                       ".subckt sg13g2_inv_1 Y A VDD VSS\nM2 Y A VSS VSS n\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = kit_cells.kit_cells(str(library), ["sg13g2_buf_1", "sg13g2_inv_1"], str(netlist))
    assert text.splitlines() == [".subckt sg13g2_buf_1 X A VDD VSS", "M1 X A VSS VSS n", ".ends"]
    with pytest.raises(kit_cells.KitCellError, match="no cell sg13g2_nand2_1"):
        kit_cells.kit_cells(str(library), ["sg13g2_nand2_1"], str(netlist))


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "cell_margin.py")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "environment incomplete" in result.stderr
    assert " = " not in result.stdout
