"""Parameter fits, access arithmetic and records of model_compare, and the model in Icarus."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_compare"
sys.path.insert(0, str(ROOT / "benches"))
import model_compare  # noqa: E402
from model_compare import MeasurementError  # noqa: E402

VDD = 1.08


def case(name):
    return model_compare.measures((CASES / name).read_text())


def column_values(**changes):
    """Column deck measures of a made-up column with round figures.

    30 fF of bitline, no leakage, 15 mV of precharge kick, 10 mV of REF
    sampling, RBL 150 mV above REF in the read of a 0 with kicks of 200 and
    130 mV, and a StrongARM of 40 ps a factor e of input.
    """
    ns = 1e-9
    values = {
        "half": 0.54, "rbl_leak_start": 1.095, "rbl_leak_end": 1.095,
        "rbl_pulse_start": 1.095, "rbl_pulse_end": 1.095 - 10.2 / 30.0,
        "vref_zero": 0.93, "sae_zero": 10.0 * ns, "rbl_zero": 1.095, "ref_zero": 0.94,
        "rbl_zero_early": 1.095, "ref_zero_early": 0.94, "rbl_zero_kicked": 0.895, "ref_zero_kicked": 0.81,
        "set_zero": 10.5 * ns, "q_zero": 10.8 * ns, "q_zero_high": 10.76 * ns, "q_zero_low": 10.84 * ns,
        "vref_near": 0.93, "sae_near": 18.0 * ns, "rbl_near": 1.0, "ref_near": 0.94,
        "set_near": 18.5 * ns + 0.04 * ns * math.log(155.0 / 60.0),
        "vref_one": 0.93, "rwl_one": 25.0 * ns, "sae_one": 25.9 * ns, "rbl_one_rwl": 1.095, "rbl_one": 0.495,
        "ref_one": 0.90, "reset_one": 26.5 * ns, "q_one": 26.7 * ns, "q_one_low": 26.66 * ns, "q_one_high": 26.74 * ns,
    }
    values.update(changes)
    return values


# parsing

def test_measures_reads_names_and_fails_on_a_failed_measure():
    values = model_compare.measures("access_rise         =  3.4e-09 targ=  4.5e-09\nhalf = 5.4e-01\n")
    assert values == {"access_rise": 3.4e-09, "half": 0.54}
    with pytest.raises(MeasurementError):
        model_compare.measures(" meas tran access_rise trig v(clk) val=0.54 rise=1 failed!\n")
    with pytest.raises(MeasurementError):
        model_compare.measures("access_rise = nan\n")


def test_garbled_or_missing_figures_fail():
    with pytest.raises(MeasurementError, match="garbled"):
        model_compare.measures("t_rwl_ns = 1.5\nt_sae_ns = garbled\n")
    with pytest.raises(MeasurementError, match="out of interval"):
        model_compare.measures("t_sae_ns = 2.4\nmeas t_rph: out of interval\n")
    with pytest.raises(MeasurementError):
        model_compare.control_parameters(model_compare.measures("t_rwl_ns = 1.5\n"))
    with pytest.raises(MeasurementError):
        model_compare.column_parameters({}, VDD)


# control deck

def control_values(**changes):
    values = {"t_rwl_ns": 1.60, "t_sae_ns": 2.10, "t_pre_ns": 1.0, "t_smp_ns": 0.95, "t_rph_ns": 1.35,
              "t_rwlr_ns": 1.65, "t_done_ns": 1.95, "rblr_done_v": 0.68}
    values.update(changes)
    return values


def test_control_known_answer():
    control, gap = model_compare.control_parameters(control_values())
    assert control["t_rwl_ns"] == pytest.approx(1.60)
    assert control["t_rwlr_ns"] == pytest.approx(1.65)
    assert control["replica_fall_ns"] == pytest.approx(0.30)
    assert control["detector_delay_ns"] == pytest.approx(0.15)
    assert gap == pytest.approx(2.10 - 1.35)


def test_control_regression_at_slow_cold():
    control, gap = model_compare.control_parameters(case("control_slow_cold.txt"))
    assert control["t_rwl_ns"] == pytest.approx(1.3457, abs=1e-4)
    assert control["detector_delay_ns"] == pytest.approx(2.0962 - 1.7232, abs=1e-4)
    assert gap == pytest.approx(2.0962 - 1.1216, abs=1e-4)
    figures = model_compare.replica_parameters(control, {"bitline_cap_ff": 30.31, "cell_current_ua": 21.54}, 1.08)
    assert figures["replica_trip_mv"] == pytest.approx(830.3, abs=0.1)
    # 4 x 30.31 fF through 830.3 mV in 0.3409 ns under 20 stacks of 21.54 uA
    assert figures["replica_current_ratio"] == pytest.approx(0.6855, abs=0.001)


def test_replica_known_answer():
    control, _ = model_compare.control_parameters(control_values())
    column = {"bitline_cap_ff": 30.0, "cell_current_ua": 20.0}
    figures = model_compare.replica_parameters(control, column, 1.08)
    assert figures["replica_trip_mv"] == pytest.approx(400.0)
    # m times 30 fF falls 400 mV in 0.3 ns under m k stacks of 20 uA
    charge_fc = model_compare.REPLICA_BITLINES * 30.0 * 0.4
    assert figures["replica_current_ratio"] == pytest.approx(
        charge_fc / (0.3 * model_compare.REPLICA_STACKS * 20.0))
    # a weaker cell at the same fall means stronger stacks against it
    weak = model_compare.replica_parameters(control, {"bitline_cap_ff": 30.0, "cell_current_ua": 10.0}, 1.08)
    assert weak["replica_current_ratio"] == pytest.approx(2 * figures["replica_current_ratio"])


def test_control_swapped_edges_fail():
    with pytest.raises(MeasurementError):
        model_compare.control_parameters(control_values(t_rwl_ns=2.5, t_sae_ns=1.6))
    # DONE before RWLR
    with pytest.raises(MeasurementError):
        model_compare.control_parameters(control_values(t_done_ns=1.5))
    # DONE after SAE
    with pytest.raises(MeasurementError):
        model_compare.control_parameters(control_values(t_done_ns=2.2))


def test_replica_trip_outside_supply_fails():
    for level in (1.2, -0.1):
        control, _ = model_compare.control_parameters(control_values(rblr_done_v=level))
        with pytest.raises(MeasurementError):
            model_compare.replica_parameters(control, {"bitline_cap_ff": 30.0, "cell_current_ua": 20.0}, 1.08)


# column deck

def test_column_known_answer():
    figures = model_compare.column_parameters(column_values(), VDD)
    assert figures["bitline_cap_ff"] == pytest.approx(30.0, rel=1e-6)
    assert figures["leakage_na"] == 0.0
    # 600 mV on 30 fF in 0.9 ns
    assert figures["cell_current_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["precharge_kick_mv"] == pytest.approx(15.0, rel=1e-6)
    assert figures["ref_sample_mv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["kick_slope_mv_per_v"] == pytest.approx(70.0 / 0.155, rel=1e-6)
    assert figures["sa_tau_ns"] == pytest.approx(0.04, rel=1e-3)
    # 80 ps from 20% to 80% into 20 fF
    assert figures["drive_fall_kohm"] == pytest.approx(1e3 * 0.08 / (math.log(4) * 20.0), rel=1e-6)


def test_column_regression_at_slow_cold():
    figures = model_compare.column_parameters(case("column_slow_cold.txt"), VDD)
    assert figures["bitline_cap_ff"] == pytest.approx(30.31, abs=0.01)
    assert figures["cell_current_ua"] == pytest.approx(21.54, abs=0.01)
    assert figures["sa_tau_ns"] == pytest.approx(0.0428, abs=1e-4)
    assert figures["sa_delay_high_ns"] == pytest.approx(0.5099, abs=1e-4)


def test_column_swapped_signs_fail():
    # RBL rising in the read of a 1
    with pytest.raises(MeasurementError):
        model_compare.column_parameters(column_values(rbl_one=1.2), VDD)
    # a StrongARM that is faster at the smaller input
    with pytest.raises(MeasurementError):
        model_compare.column_parameters(column_values(set_near=18.4e-9), VDD)
    # REF above RBL in the read of a 0
    with pytest.raises(MeasurementError):
        model_compare.column_parameters(column_values(rbl_zero_early=0.9, rbl_zero=0.9), VDD)
    # RBL rising while it floats
    with pytest.raises(MeasurementError):
        model_compare.column_parameters(column_values(rbl_leak_end=1.1), VDD)


def test_kick_follows_the_input_level():
    kick_ref, slope = model_compare.kick_law(column_values())
    assert kick_ref == pytest.approx(130.0 - slope * 0.01, rel=1e-6)
    assert model_compare.kick_mv(0.0, 0.93, kick_ref, slope) == 0.0
    assert model_compare.input_mv(1.095, 0.94, 0.93, kick_ref, slope) == pytest.approx(155.0 - 70.0, rel=1e-6)


# access arithmetic

def test_access_error_known_answer_and_magnitude():
    assert model_compare.access_error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model_compare.access_error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert model_compare.access_error_pct(6.0, 3.0) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        model_compare.access_error_pct(3.0, 0.0)
    with pytest.raises(MeasurementError):
        model_compare.access_error_pct(-3.0, 3.0)


def test_worst_edge_in_both_orders():
    assert model_compare.worst(3.40, 3.32) == 3.40
    assert model_compare.worst(3.32, 3.40) == 3.40
    with pytest.raises(MeasurementError):
        model_compare.worst(0.0, 3.3)


# preset read

def test_critical_netlist_from_critical_read():
    text = (ROOT / "benches" / "critical_read.sp").read_text()
    lines, presets = model_compare.critical_netlist(text, str(ROOT))
    assert len(presets) == 256
    assert presets["xdut.xarr.xc15_15"] is True
    assert presets["xdut.xarr.xc14_15"] is False
    assert any(line.startswith("XDUT") for line in lines)
    assert all(not line.lower().startswith("v") for line in lines)
    deck = model_compare.transistor_deck("header.spice", "cells.spice", "", text, str(ROOT))
    assert ".ic v(xdut.xarr.xc15_0.qb)={vdd} v(xdut.xarr.xc15_0.q)=0" in deck
    assert ".ic v(xdut.xarr.xc14_0.q)={vdd} v(xdut.xarr.xc14_0.qb)=0" in deck


def test_critical_netlist_garbled_fails():
    text = (ROOT / "benches" / "critical_read.sp").read_text()
    with pytest.raises(MeasurementError):
        model_compare.critical_netlist(text.replace("VSCE SCE", "VSXX SCE"), str(ROOT))
    with pytest.raises(MeasurementError):
        model_compare.critical_netlist(text.replace("XDUT ", "XOTHER "), str(ROOT))
    with pytest.raises(MeasurementError):
        model_compare.critical_netlist(text.replace(".ic v(xdut.xarr.xc3_3.q)=0.3\n", ""), str(ROOT))


# records

def offset_rows(residuals):
    return [{"macro": index, "column": 0, "offset_mv": 0.0, "code": 16, "nearest": 16,
             "residual_mv": value, "railed": False} for index, value in enumerate(residuals)]


def test_offsets_summary_worst_in_both_orders():
    for residuals in ([1.0, -7.0, 2.0], [2.0, -7.0, 1.0][::-1]):
        summary = model_compare.offsets_summary(offset_rows(residuals))
        assert summary["worst_mv"] == -7.0
        assert summary["outside"] == 1
    rows = offset_rows([0.5, 0.6])
    rows[1].update(code=31, railed=True, nearest=30)
    summary = model_compare.offsets_summary(rows)
    assert (summary["railed"], summary["railed_codes"], summary["off_nearest"]) == (1, 1, 1)


def test_record_lines_garbled_or_short_fail():
    with pytest.raises(MeasurementError):
        model_compare.column_lines("column 0 0 1.0 16 16\n", 1)
    with pytest.raises(MeasurementError):
        model_compare.column_lines("column 0 0 1.0 16 16 0.5 0\n", 2)
    with pytest.raises(MeasurementError):
        model_compare.drift_lines("drift 27 0 0 16 0.5\n", 1)


def test_worst_drift_known_answer_in_both_orders():
    before = [(0, 0, 16, 1.0), (0, 1, 20, -2.0)]
    after = [(0, 0, 16, 1.5), (0, 1, 20, -4.0)]
    assert model_compare.worst_drift(before, after) == (-2.0, 0.5, 4.0)
    assert model_compare.worst_drift(before[::-1], after[::-1]) == (-2.0, 0.5, 4.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises((MeasurementError, OSError)):
        model_compare.corner_inputs(str(tmp_path), "typical")


# the model in Icarus

MODEL_BENCH = """`timescale 1ns / 1ps
module model_case;
  logic CLK = 1'b0, RST_N = 1'b1, CE = 1'b0, WE = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'd0;
  wire [15:0] Q;
  wire READY;
  real VDD = 1.2, VREF = 1.05;
  sram16x16_model model (.*);
  always #5 CLK = !CLK;
  initial begin
    #1 RST_N = 1'b0;
    model.offset_mv[3] = 12.3;
    model.offset_mv[4] = -200.0;
    #20 RST_N = 1'b1;
    wait (READY);
    for (int column = 0; column < 16; column++)
      $display("code %0d %0d %0d %.3f", column, model.controller.trim[5*column +: 5], model.nearest_code(column),
               model.residual_mv(column, model.controller.trim[5*column +: 5]));
    @(negedge CLK) begin CE = 1'b1; WE = 1'b1; A = 4'd3; D = 16'ha5a5; end
    @(negedge CLK) WE = 1'b0;
    @(negedge CLK) CE = 1'b0;
    #20 $display("read %h railed %b", Q, model.railed);
    $finish;
  end
endmodule
"""


def run_model(tmp_path, parameters):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    (tmp_path / "case.sv").write_text(MODEL_BENCH)
    (tmp_path / "parameters.txt").write_text(parameters)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "case.vvp", str(ROOT / "rtl" / "sram16x16_model.sv"),
                               str(ROOT / "rtl" / "sram_calibration.sv"), "case.sv"],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip()
    return subprocess.run(["vvp", "-n", "case.vvp", "+sram16x16_params=parameters.txt"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


def test_model_search_write_read_and_railed_flag(tmp_path):
    result = run_model(tmp_path, "trim_step_mv 5.0\nsearch_shift_steps 0.5\n\n")
    assert result.returncode == 0, result.stdout
    codes = {int(line.split()[1]): line.split()[2:] for line in result.stdout.splitlines() if line.startswith("code ")}
    # 12.3 mV needs 2.5 steps down from zero trim, so code 13 and -0.2 mV are left
    assert codes[3] == ["13", "13", "-0.200"]
    assert codes[4][:2] == ["31", "31"]
    assert "read a5a5 railed 0000000000010000" in result.stdout
    assert "sram16x16_model: warning: column 4 railed at code 31" in result.stdout


def test_model_unknown_or_unparsed_parameter_stops(tmp_path):
    for text in ("no_such_parameter 1.0\n", "trim_step_mv five\n", "trim_step_mv 5.0 extra\n"):
        result = run_model(tmp_path, text)
        assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
        assert "FATAL" in result.stdout + result.stderr
