"""Data readers of doc/make_plots.py."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import make_plots  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "plots")


def case(tmp_path, name, change=None):
    path = tmp_path / name
    shutil.copy(os.path.join(CASES, name), path)
    if change:
        old, new = change
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return str(path)


def test_waves_known_answer(tmp_path):
    waves = make_plots.read_waves(case(tmp_path, "read_waves.txt"))
    assert waves["time"][3] == pytest.approx(22e-9)
    assert waves["v(xdut.rbl15)"][3] == pytest.approx(1.04)
    assert waves["v(xdut.ref15)"][3] == pytest.approx(0.925)
    assert waves["v(xdut.sae)"][3] == pytest.approx(1.08)
    assert waves["v(q15)"] == pytest.approx([1.08] * 4 + [0.0] * 2)
    assert len(waves) == 1 + len(make_plots.make_benches.READ_WAVES)


def test_waves_missing_file_fails(tmp_path):
    with pytest.raises(make_plots.WaveError, match="missing"):
        make_plots.read_waves(str(tmp_path / "read_waves.txt"))


@pytest.mark.parametrize("change", [
    ("v(xdut.sae)  ", ""),
    ("v(xdut.rbl15) v(xdut.ref15)", "v(xdut.ref15) v(xdut.rbl15)"),
    ("1.0400e+00", "1.04OOe+00"),
    (" 9.2500e-01", ""),
    ("2.4000e-08", "2.1000e-08"),
], ids=["missing_node", "swapped_nodes", "garbled_number", "short_line", "time_back"])
def test_garbled_waves_fail(tmp_path, change):
    with pytest.raises(make_plots.WaveError):
        make_plots.read_waves(case(tmp_path, "read_waves.txt", change))


def test_figure_known_answer(tmp_path):
    assert make_plots.read_figure(case(tmp_path, "run.log"), "access_ns") == pytest.approx(3.316113)
    assert make_plots.read_figure(case(tmp_path, "run.log"), "kick_ref_mv") == pytest.approx(88.7937)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(make_plots.WaveError, match="no access_ns"):
        make_plots.read_figure(case(tmp_path, "run.log", ("access_ns = 3.3161130000e+00\n", "")), "access_ns")
    with pytest.raises(make_plots.WaveError, match="missing"):
        make_plots.read_figure(str(tmp_path / "run.log"), "access_ns")


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(make_plots.WaveError, match="not a number"):
        make_plots.read_figure(case(tmp_path, "run.log", ("access_ns = 3.3161130000e+00", "access_ns = 3.31.61")), "access_ns")
