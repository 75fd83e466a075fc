"""Measures that benches/make_benches.py writes into the whole-macro decks."""
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import make_benches  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_case import figure, run_deck  # noqa: E402


def run_access(tmp_path, fall_at, rise_at, falls=True):
    """Known Q15 edges after the clock edges at 20 ns and 30 ns; returns ngspice's output."""
    fall = f"{fall_at}n 1.2 {fall_at + 0.1}n 0" if falls else ""
    q_points = f"0 1.2 {fall} {rise_at}n 0 {rise_at + 0.1}n 1.2" if falls else f"0 0 {rise_at}n 0 {rise_at + 0.1}n 1.2"
    deck = "\n".join(["access measure check",
                      "VDD VDD 0 1.2",
                      "VCLK CLK 0 pulse(0 1.2 0 100p 100p 4.9n 10n)",
                      f"VQ Q15 0 pwl({q_points})",
                      "RQ Q15 0 1k", "RC CLK 0 1k",
                      ".control", "tran 10p 42n", *make_benches.access_measures(20e-9, 30e-9),
                      "print access_ns", ".endc", ".end"]) + "\n"
    path = tmp_path / "access.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def access_ns(output):
    found = re.findall(r"^access_ns\s*=\s*(\S+)", output, re.M)
    assert found, output
    return float(found[-1])


def test_access_takes_the_slower_rise(tmp_path):
    # clock crossings at 20.05 and 30.05 ns, Q15 crossings at 22.55 and 33.05 ns
    assert access_ns(run_access(tmp_path, 22.5, 33.0)) == pytest.approx(3.0, abs=0.02)


def test_access_takes_the_slower_fall(tmp_path):
    assert access_ns(run_access(tmp_path, 23.5, 32.0)) == pytest.approx(3.5, abs=0.02)


def test_access_without_a_fall_does_not_measure(tmp_path):
    output = run_access(tmp_path, 0, 33.0, falls=False)
    assert "failed" in output.lower()
    assert not re.findall(r"^access_ns\s*=\s*[-0-9.]", output, re.M)


def test_read_checks_follow_the_written_word():
    lines, terms = make_benches.read_checks([(5, 3)], "r")
    word = make_benches.word(3)
    check = next(line for line in lines if " param=" in line)
    for bit in range(make_benches.BITS):
        relation = ">" if word >> bit & 1 else "<"
        assert f"(r0_{bit} {relation} vdd/2)" in check
    assert terms == ["rok0"]


def test_read_checks_sample_before_the_next_edge():
    lines, _ = make_benches.read_checks([(5, 0)], "r")
    assert "at=59.0000n" in lines[0]


def test_words_are_unique_and_columns_see_both_values():
    words = [make_benches.word(address) for address in range(make_benches.WORDS)]
    assert len(set(words)) == make_benches.WORDS
    for bit in range(make_benches.BITS):
        assert {word >> bit & 1 for word in words} == {0, 1}


# read path margins

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "read_path")


def run_margins(tmp_path, change=None):
    """margin_measures on the synthetic waveforms of tests/cases/read_path; returns ngspice's output."""
    with open(os.path.join(CASES, "waves.sp")) as handle:
        waves = handle.read()
    if change:
        old, new = change
        assert old in waves
        waves = waves.replace(old, new)
    deck = "\n".join(["margin measure check", waves, ".control", "tran 10p 19.5n",
                      *make_benches.margin_measures(5e-9, 15e-9, 19.5e-9), ".endc", ".end"]) + "\n"
    return run_deck(tmp_path, "margins.sp", deck)


def test_margins_are_the_least_inside_each_window(tmp_path):
    output = run_margins(tmp_path)
    assert figure(output, "sae_margin_one_mv") == pytest.approx(250.0, abs=0.5)
    assert figure(output, "sae_margin_zero_mv") == pytest.approx(90.0, abs=0.5)
    assert figure(output, "sae_edge_one_mv") == pytest.approx(280.0, abs=0.5)
    assert figure(output, "sae_edge_zero_mv") == pytest.approx(160.0, abs=0.5)
    assert figure(output, "decision_one_ps") == pytest.approx(250.0, abs=2.0)
    assert figure(output, "decision_zero_ps") == pytest.approx(250.0, abs=2.0)


def test_margin_keeps_its_sign(tmp_path):
    # RBL under REF in the read of a 0 gives a negative margin, not its magnitude
    output = run_margins(tmp_path, ("17.2n 0.99 ", "17.2n 0.88 "))
    assert figure(output, "sae_margin_zero_mv") == pytest.approx(-20.0, abs=0.5)


def test_dip_inside_the_window_counts(tmp_path):
    # The dip at 6.5 ns moved to 7.15 ns, between the edge and the split
    output = run_margins(tmp_path, ("6.4n 0.6 6.5n 0.8 6.6n 0.6 7.05n 0.62 7.2n 0.65", "7.05n 0.62 7.15n 0.8 7.2n 0.65"))
    assert figure(output, "sae_margin_one_mv") == pytest.approx(100.0, abs=0.5)


def test_later_split_widens_the_window(tmp_path):
    # Outputs that split at 17.45 ns take in the 20 mV dip at 17.4 ns
    output = run_margins(tmp_path, ("VOUT_REF out_ref 0 pwl(0 1.2 17.1n 1.2 17.5n 0)", "VOUT_REF out_ref 0 pwl(0 1.2 17.4n 1.2 17.5n 0)"))
    assert figure(output, "sae_margin_zero_mv") == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("change", [
    ("VOUT_REF out_ref 0 pwl(0 1.2 17.1n 1.2 17.5n 0)", "VOUT_REF out_ref 0 1.2"),
    ("10n 1.2 10.1n 0 17n 0 17.1n 1.2)", "10n 1.2 10.1n 0)"),
], ids=["outputs_never_split", "no_second_sae"])
def test_missing_decision_does_not_measure(tmp_path, change):
    output = run_margins(tmp_path, change)
    assert "failed" in output.lower()
    assert not re.findall(r"^sae_margin_zero_mv\s*=\s*[-0-9.]", output, re.M)


# generated decks

def test_first_access_follows_ready():
    # Release at 32 ns: syncs at 35 and 45 ns, five decisions to READY at 95 ns, first edge 100 ns
    assert make_benches.first_access_cycle(32e-9) == 10
    assert make_benches.first_access_cycle(12e-9) == 8
    with pytest.raises(ValueError):
        make_benches.first_access_cycle(17e-9)


def test_cells_start_at_the_complement():
    starts = make_benches.cell_starts(make_benches.unwritten)
    for row in range(make_benches.WORDS):
        for column in range(make_benches.BITS):
            node = "qb" if make_benches.word(row) >> column & 1 else "q"
            assert f".ic v(xdut.xcore.xarr.xc{row}_{column}.{node})=0.3" in starts


def test_low_read_counts_no_bit_without_ready():
    deck = make_benches.low_read()
    total = next(line for line in deck.splitlines() if line.startswith(".meas tran bits_correct_0v95"))
    assert "(ready_at_first_access > 0.475) * (lok0 + " in total
    assert total.count("lok") == make_benches.WORDS
    assert ".meas tran ready_at_first_access find v(READY) at=80.0000n" in deck
    assert "VDD VDD 0 pwl(0.0000n {0} 5.0000n {0.95})" in deck


def test_low_hold_holds_at_0v8():
    deck = make_benches.low_hold()
    assert "15.0000n {0.8} 39.0000n {0.8} 43.0000n {vdd}" in deck
    assert deck.count(".meas tran hok") == make_benches.WORDS
    # the first read takes the edge at 50 ns, 7 ns after the supply is back, and samples Q at 59 ns
    assert "at=59.0000n" in deck
    # every cell starts on the other node than in the macro bench, whose writes flip every cell
    macro = make_benches.macro()
    for row, column in [(0, 0), (3, 7), (15, 15)]:
        held = [line for line in deck.splitlines() if line.startswith(f".ic v(xdut.xarr.xc{row}_{column}.")]
        flipped = [line for line in macro.splitlines() if f".xarr.xc{row}_{column}." in line and line.startswith(".ic")]
        assert len(held) == len(flipped) == 1
        assert held[0].split(".")[-2] != flipped[0].split(".")[-2]


def test_read_path_holds_one_column():
    deck = make_benches.read_path()
    cells = [line for line in deck.splitlines() if line.startswith("XC") and line.endswith("sram_bitcell")]
    assert len(cells) == make_benches.WORDS
    assert all(" RBL VGND" in line for line in cells)
    assert sum(line.startswith("XR15_") for line in deck.splitlines()) == make_benches.BITS - 1
    assert "CQ Q 0 20f" in deck
    assert " SAE RWLR_EN DONE VDD 0 sram_control" in deck
    assert "XREP RWLR_EN RBLR DONE VDD 0 sram_replica" in deck
    assert sum(line.endswith("RBLR VDD 0 sram_ref_load") for line in deck.splitlines()) == make_benches.REPLICA_TILES


# critical_read's waveform file

def test_read_waves_are_written_after_the_figures():
    deck = make_benches.critical_read().splitlines()
    saved = next(line for line in deck if line.startswith(".save "))
    assert all(f"v({node})" in saved.split() for node in make_benches.READ_WAVES)
    printed = deck.index("print access_ns kick_rbl_mv kick_ref_mv")
    written = next(index for index, line in enumerate(deck) if line.startswith("wrdata "))
    assert printed < written < deck.index(".endc")
    assert deck[written].split()[1] == make_benches.WAVES_FILE


def test_read_waves_known_answer(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
    import make_plots
    deck = "\n".join(["waves writer check",
                      "VCLK CLK 0 pulse(0 1.2 0 100p 100p 4.9n 10n)", "VQ Q15 0 pwl(0 0 42n 1.2)",
                      ".subckt probe", "V1 rwl14 0 pwl(0 0 42n 1.0)", "V2 rwl15 0 0.25", "V3 rbl15 0 1.1",
                      "V4 ref15 0 0.95", "V5 sae 0 pwl(0 0 21n 0 21.1n 1.2)", "R1 sae 0 1k",
                      "V6 rblr 0 pwl(0 1.2 42n 0)", "V7 done 0 0.7", ".ends", "XDUT probe",
                      ".control", "tran 50p 42n", *make_benches.read_waves(), ".endc", ".end"]) + "\n"
    run_deck(tmp_path, "waves.sp", deck)
    waves = make_plots.read_waves(str(tmp_path / make_benches.WAVES_FILE))
    assert len(waves["time"]) == 841
    assert waves["time"][420] == pytest.approx(21e-9)
    assert waves["v(xdut.rwl14)"][420] == pytest.approx(0.5, abs=1e-3)
    assert waves["v(q15)"][420] == pytest.approx(0.6, abs=1e-3)
    assert waves["v(xdut.rwl15)"][420] == pytest.approx(0.25, abs=1e-4)
    assert waves["v(xdut.ref15)"][420] == pytest.approx(0.95, abs=1e-4)
    assert waves["v(xdut.sae)"][419] == pytest.approx(0.0, abs=1e-4)
    assert waves["v(xdut.sae)"][424] == pytest.approx(1.2, abs=1e-4)
    assert waves["v(clk)"][120] == pytest.approx(0.0, abs=1e-3)
    assert waves["v(clk)"][50] == pytest.approx(1.2, abs=1e-3)
    assert waves["v(xdut.rblr)"][420] == pytest.approx(0.6, abs=1e-3)
    assert waves["v(xdut.done)"][420] == pytest.approx(0.7, abs=1e-4)


# clock to SAE in calibration and read cycles

def run_sae(tmp_path, delays):
    """SAE pulses at known delays after the clock edges of cycles 1 to 4; cycles 1 and 2 count as calibration."""
    points = ["0 0"]
    for cycle, delay in delays.items():
        rise = cycle * 10 + delay
        points.append(f"{rise}n 0 {rise + 0.1}n 1.2 {cycle * 10 + 4.9}n 1.2 {cycle * 10 + 5}n 0")
    deck = "\n".join(["sae delay measure check", ".param vdd=1.2",
                      "VCLK CLK 0 pulse(0 1.2 0 100p 100p 4.9n 10n)", f"VSAE SAE 0 pwl({' '.join(points)})",
                      "RC CLK 0 1k", "RS SAE 0 1k", ".tran 10p 48n",
                      *make_benches.sae_delays([1, 2], [3, 4], sae="SAE"), ".end"]) + "\n"
    path = tmp_path / "sae.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def measured(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, output
    return float(found[-1])


@pytest.mark.parametrize("calibration, read", [((0.9, 0.6), (1.6, 2.0)), ((0.6, 0.9), (2.0, 1.6))])
def test_sae_delay_takes_least_calibration_and_most_read(tmp_path, calibration, read):
    output = run_sae(tmp_path, {1: calibration[0], 2: calibration[1], 3: read[0], 4: read[1]})
    # clock crossings 50 ps after each edge, SAE crossings 50 ps after its own
    assert measured(output, "sae_delay_cal_ns") == pytest.approx(0.6, abs=0.01)
    assert measured(output, "sae_delay_read_ns") == pytest.approx(2.0, abs=0.01)


def test_sae_delay_without_an_edge_fails(tmp_path):
    output = run_sae(tmp_path, {1: 0.9, 3: 1.6, 4: 2.0})
    assert re.search(r"^sae_delay_cal_ns\s*=\s*failed", output, re.M), output
    assert measured(output, "sae_delay_read_ns") == pytest.approx(2.0, abs=0.01)


# replica timing

REPLICA_CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "replica")


def run_replica(tmp_path, change=None):
    """The SAE delay, RWLR lag and replica measures on tests/cases/replica; returns ngspice's output."""
    with open(os.path.join(REPLICA_CASES, "timing.sp")) as handle:
        waves = handle.read()
    if change:
        old, new = change
        assert old in waves
        waves = waves.replace(old, new)
    deck = "\n".join(["replica measure check", waves, ".control", "tran 10p 30n", "let half = v(VDD)[length(v(VDD)) - 1] / 2",
                      *make_benches.sae_delay_measures([5e-9, 15e-9], 25e-9),
                      *make_benches.lag_measures([(5e-9, "RWL15_15"), (15e-9, "RWL14_15")]),
                      *make_benches.replica_measures([("read0", 5e-9), ("cal", 25e-9)]),
                      "print sae_delay_read_ns sae_delay_cal_ns rwlr_lag_ps rwlr_delay_read0_ns done_delay_read0_ns",
                      "print rblr_fall_read0_mv_per_ns rwlr_delay_cal_ns done_delay_cal_ns rblr_fall_cal_mv_per_ns",
                      ".endc", ".end"]) + "\n"
    return run_deck(tmp_path, "replica.sp", deck)


def test_replica_timing_known_answer(tmp_path):
    output = run_replica(tmp_path)
    assert figure(output, "sae_delay_read_ns") == pytest.approx(2.2, abs=0.005)
    assert figure(output, "sae_delay_cal_ns") == pytest.approx(2.6, abs=0.005)
    assert figure(output, "rwlr_lag_ps") == pytest.approx(20.0, abs=1.0)
    assert figure(output, "rwlr_delay_read0_ns") == pytest.approx(1.3, abs=0.005)
    assert figure(output, "done_delay_read0_ns") == pytest.approx(1.7, abs=0.005)
    assert figure(output, "rblr_fall_read0_mv_per_ns") == pytest.approx(2000.0, rel=0.01)
    assert figure(output, "rwlr_delay_cal_ns") == pytest.approx(1.3, abs=0.005)
    assert figure(output, "done_delay_cal_ns") == pytest.approx(1.95, abs=0.005)
    assert figure(output, "rblr_fall_cal_mv_per_ns") == pytest.approx(1000.0, rel=0.01)


def test_rwlr_lag_takes_the_least_and_keeps_its_sign(tmp_path):
    # RWLR 30 ps before RWL14 in the second read: the lag is that lead, negative
    output = run_replica(tmp_path, ("16.27n 0 16.37n 1.2", "16.22n 0 16.32n 1.2"))
    assert figure(output, "rwlr_lag_ps") == pytest.approx(-30.0, abs=1.0)


def test_sae_delay_takes_the_later_read(tmp_path):
    # the first read's SAE moved from 7.05 ns to 17.05 - 10 + 0.5 ns: the later of the two reads counts
    output = run_replica(tmp_path, ("7n 0 7.1n 1.2", "7.5n 0 7.6n 1.2"))
    assert figure(output, "sae_delay_read_ns") == pytest.approx(2.5, abs=0.005)


@pytest.mark.parametrize("change, name", [
    (("27.6n 0 27.7n 1.2 29n 1.2 29.1n 0)", "29n 0)"), "sae_delay_cal_ns"),
    (("26.95n 0 27.05n 1.2 29n 1.2", "29n 0"), "done_delay_cal_ns"),
], ids=["no_calibration_sae", "no_calibration_done"])
def test_missing_replica_edge_does_not_measure(tmp_path, change, name):
    output = run_replica(tmp_path, change)
    assert "failed" in output.lower()
    assert not re.findall(rf"^{name}\s*=\s*[-0-9.]", output, re.M)


def test_weak_read_decks_hold_their_stand_ins():
    for height in (16, 64):
        deck = make_benches.read_path(height, weak=True).splitlines()
        on_rbl = [line for line in deck if line.startswith("XC") and " RBL " in line and line.endswith("sram_bitcell")]
        assert len(on_rbl) == height - 1
        assert any(line.startswith("XC15 ") and " VDD VDD VDD " in line for line in deck)
        assert any(line.startswith("XWEAK_RA RBL RWL15_15 ") for line in deck)
        assert any(line.startswith("XSKEW_RA RBLR xrep.rwlr15 ") for line in deck)
        assert any(line.startswith("XTRIP_RA RBLR xrep.rwlr15 ") for line in deck)
        tiles = height // make_benches.WORDS
        assert sum(line.endswith("REF VDD 0 sram_ref_load") for line in deck) == tiles
        assert sum(line.endswith("RBLR VDD 0 sram_ref_load") for line in deck) == make_benches.REPLICA_TILES * tiles
        assert f"CWRBL RBL 0 {10 * tiles}f" in deck
    assert "XWEAK" not in make_benches.read_path()
