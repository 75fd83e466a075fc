#!/usr/bin/env python3
"""Read access of the real-number model against the transistors at one corner."""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_search  # noqa: E402
from kit_cells import KitCellError, kit_cells  # noqa: E402
from trim_search import MeasurementError  # noqa: E402

CRITICAL_READ = "benches/critical_read.sp"
CONTROL_DECK = "benches/model_control.sp"
COLUMN_DECK = "benches/model_column.sp"
MODEL = "rtl/sram16x16_model.sv"
CONTROLLER = "rtl/sram_calibration.sv"
BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8"]
ERROR_WORDS = ("error", "fatal", "aborted", "timestep too small", "singular matrix",
               "no such", "cannot open", "unable to", "failed")

# The critical read from a preset state: the edge comes this long after the
# operating point, and the transient stops this long after the edge.
EDGE_NS = 1.0
READ_NS = 4.5
# Row 15 is read. Column 15, the far one, reads a 1 and column 0 a 0, so one
# edge gives both edges of Q. The other 15 cells of column 0 store 1, the
# worst leakage for a 0.
READ_ROW = 15
ONE_COLUMN = 15
ZERO_COLUMN = 0
# sources of critical_read that the preset read replaces
STIMULUS = {"vdd", "vddb", "vrefs", "vsclk", "vsce", "vswe", "vsa0", "vsa1", "vsa2", "vsa3"}


def measures(text):
    """The 'name = number' lines of a simulator's output, by lower-case name.

    The trim benches' reader fails on a failed, garbled or infinite measure. A
    measure window that misses the run, which ngspice reports as out of
    interval or not found, fails here as well.
    """
    for line in text.splitlines():
        lowered = line.strip().lower()
        if "out of interval" in lowered or "not found" in lowered or (lowered.startswith("meas") and "failed" in lowered):
            raise MeasurementError(f"measure failed: {line.strip()}")
    return trim_search.measures(text.splitlines())


def required(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def run_ngspice(deck, folder):
    """Batch ngspice on a deck in the run folder, with its output."""
    log = os.path.splitext(deck)[0] + ".log"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice ended with {result.returncode} on {deck}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERROR_WORDS) and not lowered.startswith("note"):
            raise MeasurementError(f"ngspice on {deck}: {line.strip()}")
    return output


# preset read on the transistors

def critical_netlist(text, root):
    """Instances, loads and cell data of critical_read, without its sources and analyses.

    The includes become absolute, and every cell's .ic at 0.3 V, which
    critical_read gives while its supplies ramp from zero, becomes a full
    preset of both nodes at the supply.
    """
    lines, sources, presets = [], set(), {}
    in_control = False
    for number, line in enumerate(text.splitlines()):
        stripped = line.strip()
        lowered = stripped.lower()
        if number == 0 or not stripped or stripped.startswith("*"):
            continue
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if lowered.startswith(".include"):
            path = stripped.split(None, 1)[1].strip()
            if path.startswith("../"):
                path = os.path.join(root, path[3:])
            lines.append(f".include {path}")
        elif lowered.startswith(".ic"):
            for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", stripped):
                cell, _, side = node.lower().rpartition(".")
                if side not in ("q", "qb") or not cell:
                    raise MeasurementError(f"{CRITICAL_READ}: unexpected preset {node}")
                presets[cell] = (side == "q") == (float(value) > 0)
        elif lowered.startswith("v"):
            sources.add(lowered.split()[0])
        elif lowered[0] in "xcr" or lowered.startswith(".option"):
            lines.append(stripped)
        elif lowered.startswith((".save", ".end")):
            continue
        else:
            raise MeasurementError(f"{CRITICAL_READ}: unexpected line {stripped}")
    if sources != STIMULUS:
        raise MeasurementError(f"{CRITICAL_READ} drives {sorted(sources)}, not {sorted(STIMULUS)}")
    if not any(line.lower().startswith("xdut ") for line in lines):
        raise MeasurementError(f"{CRITICAL_READ} holds no XDUT")
    if len(presets) != 256:
        raise MeasurementError(f"{CRITICAL_READ} presets {len(presets)} cells, not 256")
    return lines, presets


def transistor_deck(header, netlist, buffers, text, root):
    lines, presets = critical_netlist(text, root)
    presets[f"xdut.xarr.xc{READ_ROW}_{ZERO_COLUMN}"] = False
    for row in range(16):
        if row != READ_ROW:
            presets[f"xdut.xarr.xc{row}_{ZERO_COLUMN}"] = True
    if not all(presets[f"xdut.xarr.xc{READ_ROW}_{column}"] for column in range(16) if column != ZERO_COLUMN):
        raise MeasurementError(f"{CRITICAL_READ} does not hold ones in row {READ_ROW}")
    deck = ["model_compare: critical read from a preset state, one edge",
            f".include {header}", f".include {netlist}", buffers, *lines, "",
            "* Straight to gmin stepping, which the presets need anyway, a fifth less time. The",
            "* row wires' floating segments stall it without a 1 TOhm shunt on every node.",
            ".option noopiter rshunt=1e12", "",
            "* stimulus, every input settled before the edge",
            "VDD VDD 0 {vdd}", "VDDB VDDB 0 {vdd}", "VREFS VREFS 0 {vdd-vref_drop}",
            f"VSCLK SCLK 0 pulse(0 {{vdd}} {EDGE_NS}n 100p 100p 4.9n 10n)",
            "VSCE SCE 0 {vdd}", "VSWE SWE 0 0"]
    deck += [f"VSA{bit} SA{bit} 0 {{vdd}}" if READ_ROW >> bit & 1 else f"VSA{bit} SA{bit} 0 0" for bit in range(4)]
    deck += ["", "* cells and output latches preset at the supply"]
    for cell in sorted(presets):
        high, low = ("q", "qb") if presets[cell] else ("qb", "q")
        deck.append(f".ic v({cell}.{high})={{vdd}} v({cell}.{low})=0")
    for column in range(16):
        # Q is the complement of DEC_SET, and starts opposite to the data read
        one = column != ZERO_COLUMN
        high, low = ("dec_set", "dec_reset") if one else ("dec_reset", "dec_set")
        deck.append(f".ic v(xdut.xcs{column}.{high})={{vdd}} v(xdut.xcs{column}.{low})=0")
    deck += ["", ".save v(CLK) v(VDD) v(VREF) v(Q{0}) v(Q{1}) v(xdut.sae) v(xdut.rbl{0}) v(xdut.ref{0}) "
             "v(xdut.rbl{1}) v(xdut.ref{1}) v(xdut.rwl{2})".format(ONE_COLUMN, ZERO_COLUMN, READ_ROW),
             ".control", f"tran 50p {EDGE_NS + READ_NS}n",
             "let half = v(VDD)[0] / 2",
             f"meas tran q_one_before find v(Q{ONE_COLUMN}) at={EDGE_NS - 0.1}n",
             f"meas tran q_zero_before find v(Q{ZERO_COLUMN}) at={EDGE_NS - 0.1}n",
             f"meas tran vref_edge find v(VREF) at={EDGE_NS}n",
             f"meas tran access_rise trig v(CLK) val=$&half rise=1 targ v(Q{ONE_COLUMN}) val=$&half rise=1",
             f"meas tran access_fall trig v(CLK) val=$&half rise=1 targ v(Q{ZERO_COLUMN}) val=$&half fall=1",
             f"meas tran t_rwl trig v(CLK) val=$&half rise=1 targ v(xdut.rwl{READ_ROW}) val=$&half rise=1",
             "meas tran t_sae trig v(CLK) val=$&half rise=1 targ v(xdut.sae) val=$&half rise=1",
             "meas tran sae_at when v(xdut.sae)=$&half rise=1",
             "let before = sae_at - 10p",
             f"meas tran rbl_one_sae find v(xdut.rbl{ONE_COLUMN}) at=$&before",
             f"meas tran ref_one_sae find v(xdut.ref{ONE_COLUMN}) at=$&before",
             f"meas tran rbl_zero_sae find v(xdut.rbl{ZERO_COLUMN}) at=$&before",
             f"meas tran ref_zero_sae find v(xdut.ref{ZERO_COLUMN}) at=$&before",
             "print half", ".endc", ".end", ""]
    return "\n".join(deck)


def transistor_read(folder, header, netlist, buffers, root):
    with open(os.path.join(root, CRITICAL_READ)) as handle:
        text = handle.read()
    with open(os.path.join(folder, "model_read.sp"), "w") as handle:
        handle.write(transistor_deck(header, netlist, buffers, text, root))
    values = measures(run_ngspice("model_read.sp", folder))
    names = ["half", "q_one_before", "q_zero_before", "vref_edge", "access_rise", "access_fall",
             "t_rwl", "t_sae", "rbl_one_sae", "ref_one_sae", "rbl_zero_sae", "ref_zero_sae"]
    return dict(zip(names, required(values, names, "model_read.sp")))



# block decks

def block_deck(path, header, netlist, buffers, parameters=None):
    """A block deck with the corner's header, netlist and kit buffers, and its .param values set."""
    text = open(path).read().splitlines()
    body = []
    for line in text[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include ../"):
            line = f".include {os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), line.split()[1][3:])}"
        if lowered.startswith(".param") and parameters:
            name = lowered.split()[1].split("=")[0]
            if name in parameters:
                line = f".param {name}={parameters[name]}"
        body.append(line)
    return "\n".join([text[0], f".include {header}", f".include {netlist}", buffers] + body) + "\n"


CONTROL_NAMES = ["t_rwl_ns", "t_sae_ns", "t_pre_ns", "t_smp_ns", "t_rph_ns", "t_rwlr_ns", "t_done_ns", "rblr_done_v"]
# sram_replica: m column shares of RBL's load and m times k read stacks (m = 4, k = 5)
REPLICA_BITLINES = 4
REPLICA_STACKS = 20
COLUMN_NAMES = ["half", "rbl_pulse_start", "rbl_pulse_end", "rbl_leak_start", "rbl_leak_end",
                "vref_zero", "sae_zero", "rbl_zero", "ref_zero", "rbl_zero_early", "ref_zero_early",
                "rbl_zero_kicked", "ref_zero_kicked", "set_zero", "q_zero", "q_zero_high", "q_zero_low",
                "vref_near", "sae_near", "rbl_near", "ref_near", "set_near",
                "vref_one", "rwl_one", "sae_one", "rbl_one_rwl", "rbl_one", "ref_one", "reset_one",
                "q_one", "q_one_low", "q_one_high"]

# column deck: bench pulse, leakage window, cycle edges and loads
PULSE_FC = 10e-6 * 1.02e-9 * 1e15
PULSE_WINDOW_NS = 1.2
LEAK_WINDOW_NS = 2.0
# a floating RBL may rise this much as the precharge's charge settles
LEAK_TOLERANCE_V = 2e-3
LEAKING_CELLS = 15
ZERO_EDGE_NS = 8.5
Q_LOAD_FF = 20.0
LOG_RISE = math.log(4.0)


def control_parameters(values):
    t_rwl, t_sae, t_pre, t_smp, t_rph, t_rwlr, t_done, rblr_done = required(values, CONTROL_NAMES, CONTROL_DECK)
    if not 0 < t_pre < t_sae and 0 < t_smp < t_sae:
        raise MeasurementError("PRE_B and SMP do not switch between the edge and SAE")
    if not 0 < t_rph < t_rwl < t_sae:
        raise MeasurementError(f"RPH, RWL and SAE at {t_rph:.3f}, {t_rwl:.3f} and {t_sae:.3f} ns are out of order")
    if not 0 < t_rwlr < t_done < t_sae:
        raise MeasurementError(f"RWLR, DONE and SAE at {t_rwlr:.3f}, {t_done:.3f} and {t_sae:.3f} ns are out of order")
    control = {"t_rwl_ns": t_rwl, "t_rwlr_ns": t_rwlr, "detector_delay_ns": t_sae - t_done,
               "replica_fall_ns": t_done - t_rwlr, "rblr_done_v": rblr_done}
    return control, t_sae - t_rph


def replica_parameters(control, column, vdd):
    """The replica's trip and its stacks' current against the cell's, from the control deck's fall.

    RBLR carries REPLICA_BITLINES times RBL's capacitance and falls by the trip in
    replica_fall_ns under REPLICA_STACKS stacks.
    """
    trip_mv = 1e3 * (vdd - control["rblr_done_v"])
    if not 0 < trip_mv < 1e3 * vdd:
        raise MeasurementError(f"RBLR at DONE lies {trip_mv:.1f} mV below VDD")
    charge_fc = REPLICA_BITLINES * column["bitline_cap_ff"] * 1e-3 * trip_mv
    ratio = charge_fc / (control["replica_fall_ns"] * REPLICA_STACKS * column["cell_current_ua"])
    return {
        "t_rwl_ns": control["t_rwl_ns"],
        "t_rwlr_ns": control["t_rwlr_ns"],
        "replica_bitlines": float(REPLICA_BITLINES),
        "replica_stacks": float(REPLICA_STACKS),
        "replica_trip_mv": trip_mv,
        "replica_current_ratio": ratio,
        "detector_delay_ns": control["detector_delay_ns"],
    }


def kick_law(values):
    """Kick on an input against its level, a line through the read of a 0."""
    kick_rbl = 1e3 * (values["rbl_zero_early"] - values["rbl_zero_kicked"])
    kick_ref = 1e3 * (values["ref_zero_early"] - values["ref_zero_kicked"])
    spread = values["rbl_zero_early"] - values["ref_zero_early"]
    if not spread > 0.05:
        raise MeasurementError(f"RBL lies only {1e3 * spread:.1f} mV above REF in the read of a 0")
    if not (kick_ref > 0 and kick_rbl > 0):
        raise MeasurementError("SAE does not kick both inputs down")
    slope = (kick_rbl - kick_ref) / spread
    return kick_ref - slope * (values["ref_zero_early"] - values["vref_zero"]), slope


def kick_mv(level, vref, kick_ref, slope):
    return max(0.0, kick_ref + slope * (level - vref))


def input_mv(rbl, ref, vref, kick_ref, slope):
    """RBL less REF in mV with both kicks, as the model takes it."""
    return 1e3 * (rbl - ref) - (kick_mv(rbl, vref, kick_ref, slope) - kick_mv(ref, vref, kick_ref, slope))


def column_parameters(values, vdd):
    """The column's parameters from the column deck's measures (volts and seconds)."""
    values = dict(zip(COLUMN_NAMES, required(values, COLUMN_NAMES, COLUMN_DECK)))
    ns = {name: 1e9 * values[name] for name in
          ("sae_zero", "set_zero", "q_zero", "q_zero_high", "q_zero_low", "sae_near", "set_near",
           "rwl_one", "sae_one", "reset_one", "q_one", "q_one_low", "q_one_high")}

    # bitline capacitance and leakage of the floating RBL
    leak_v_per_ns = (values["rbl_leak_start"] - values["rbl_leak_end"]) / LEAK_WINDOW_NS
    pulse_drop = values["rbl_pulse_start"] - values["rbl_pulse_end"] - leak_v_per_ns * PULSE_WINDOW_NS
    if not pulse_drop > 0.01:
        raise MeasurementError(f"the bench pulse moved RBL by {1e3 * pulse_drop:.2f} mV only")
    if leak_v_per_ns * LEAK_WINDOW_NS < -LEAK_TOLERANCE_V:
        raise MeasurementError("the floating RBL rises")
    leak_v_per_ns = max(0.0, leak_v_per_ns)
    cap_ff = PULSE_FC / pulse_drop
    leak_na = 1e3 * cap_ff * leak_v_per_ns / LEAKING_CELLS

    # read of a 1: cell current from RWL to SAE
    discharge_ns = ns["sae_one"] - ns["rwl_one"]
    swing = values["rbl_one_rwl"] - values["rbl_one"]
    if not (discharge_ns > 0 and swing > 0):
        raise MeasurementError("RBL does not fall between RWL and SAE in the read of a 1")
    current_ua = cap_ff * swing / discharge_ns - LEAKING_CELLS * 1e-3 * leak_na

    # read of a 0: precharge kick, REF sampling and the SAE kick
    kick = 1e3 * (values["rbl_zero"] - vdd) + LEAKING_CELLS * leak_na * (ns["sae_zero"] - ZERO_EDGE_NS) / cap_ff
    sample = 1e3 * (values["ref_zero"] - values["vref_zero"])
    fall = vdd + 1e-3 * kick - values["rbl_one"]
    coupling = (values["vref_one"] + 1e-3 * sample - values["ref_one"]) / fall
    kick_ref, slope = kick_law(values)

    # StrongARM: the time constant from the two reads of a 0
    zero = input_mv(values["rbl_zero"], values["ref_zero"], values["vref_zero"], kick_ref, slope)
    near = input_mv(values["rbl_near"], values["ref_near"], values["vref_near"], kick_ref, slope)
    one = input_mv(values["rbl_one"], values["ref_one"], values["vref_one"], kick_ref, slope)
    if not zero > near > 0:
        raise MeasurementError(f"the reads of a 0 give inputs of {zero:.2f} and {near:.2f} mV")
    if not one < 0:
        raise MeasurementError(f"the read of a 1 gives an input of {one:.2f} mV")
    resolve_zero = ns["set_zero"] - ns["sae_zero"]
    resolve_near = ns["set_near"] - ns["sae_near"]
    resolve_one = ns["reset_one"] - ns["sae_one"]
    if not (resolve_near > resolve_zero > 0 and resolve_one > 0):
        raise MeasurementError("the StrongARM is not slower at the smaller input")
    tau = (resolve_near - resolve_zero) / math.log(zero / near)

    # SR latch and output driver into the load
    drive_fall = 1e3 * (ns["q_zero_low"] - ns["q_zero_high"]) / (LOG_RISE * Q_LOAD_FF)
    drive_rise = 1e3 * (ns["q_one_high"] - ns["q_one_low"]) / (LOG_RISE * Q_LOAD_FF)
    if not (drive_fall > 0 and drive_rise > 0):
        raise MeasurementError("Q does not switch in both reads")
    return {
        "cell_current_ua": current_ua,
        "bitline_cap_ff": cap_ff,
        "leakage_na": leak_na,
        "precharge_kick_mv": kick,
        "ref_sample_mv": sample,
        "ref_coupling": coupling,
        "kick_ref_mv": kick_ref,
        "kick_slope_mv_per_v": slope,
        "sa_tau_ns": tau,
        "sa_delay_high_ns": resolve_zero - tau * math.log(100.0 / zero),
        "sa_delay_low_ns": resolve_one - tau * math.log(100.0 / -one),
        "latch_fall_ns": ns["q_zero"] - ns["set_zero"] - 0.693e-3 * drive_fall * Q_LOAD_FF,
        "latch_rise_ns": ns["q_one"] - ns["reset_one"] - 0.693e-3 * drive_rise * Q_LOAD_FF,
        "drive_fall_kohm": drive_fall,
        "drive_rise_kohm": drive_rise,
        "q_load_ff": Q_LOAD_FF,
    }


# the model's critical read in Icarus

def bench_header(module, vdd, vref, declarations):
    """The top of an Icarus bench around the model, with the macro's ports tied off."""
    return f"""`timescale 1ns / 1ps
module {module};
  logic CLK = 1'b0, RST_N = 1'b1, CE = 1'b0, WE = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'd0;
  wire [15:0] Q;
  wire READY;
  real VDD = {vdd:.6f}, VREF = {vref:.6f};
  {declarations}

  sram16x16_model model (.*);

  always #5 CLK = !CLK;
"""


def model_bench(vdd, vref):
    """Calibration with the search landing on code 16, then the read of row 15 after row 14.

    Each column's offset of -0.75 steps ends the search on code 16, the
    transistors' mid-scale code, with its residual within a quarter step.
    """
    return bench_header("model_critical_read", vdd, vref, "real edge_time, rise_time, fall_time;") + f"""
  always @(posedge Q[{ONE_COLUMN}]) rise_time = $realtime;
  always @(negedge Q[{ZERO_COLUMN}]) fall_time = $realtime;

  initial begin
    // the controller's reset is asynchronous and needs an edge
    #1 RST_N = 1'b0;
    for (int column = 0; column < 16; column++)
      model.offset_mv[column] = -0.75 * model.trim_step_mv;
    for (int row = 0; row < 16; row++)
      model.memory[row] = 16'hffff;
    model.memory[{READ_ROW}][{ZERO_COLUMN}] = 1'b0;
    model.memory[14][{ONE_COLUMN}] = 1'b0;
    #20 RST_N = 1'b1;
    wait (READY);
    for (int column = 0; column < 16; column++)
      if (model.controller.trim[5*column +: 5] != 5'd16)
        $fatal(1, "column %0d ended its search on code %0d", column, model.controller.trim[5*column +: 5]);
    @(negedge CLK) begin CE = 1'b1; A = 4'd14; end
    @(negedge CLK) A = 4'd{READ_ROW};
    @(posedge CLK) edge_time = $realtime;
    @(negedge CLK) CE = 1'b0;
    #10;
    if (!(rise_time > edge_time && fall_time > edge_time))
      $fatal(1, "Q did not toggle in the read of row {READ_ROW}");
    $display("access_rise = %.6f", rise_time - edge_time);
    $display("access_fall = %.6f", fall_time - edge_time);
    $finish;
  end
endmodule
"""


def run_model(folder, root, parameters, vdd, vref):
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")
    with open(os.path.join(folder, "model_critical_read.sv"), "w") as handle:
        handle.write(model_bench(vdd, vref))
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", "model_critical_read.vvp",
                       os.path.join(root, MODEL), os.path.join(root, CONTROLLER), "model_critical_read.sv"]
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise MeasurementError(f"iverilog: {(result.stdout + result.stderr).strip() or result.returncode}")
    result = subprocess.run(["vvp", "-n", "model_critical_read.vvp", "+sram16x16_params=model_parameters.txt"],
                            cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "model_critical_read.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "fatal" in output.lower() or "error" in output.lower():
        raise MeasurementError(f"the model's critical read failed: {output.strip().splitlines()[-1:]}")
    rise, fall = required(measures(output), ["access_rise", "access_fall"], "the model")
    return {"access_rise_ns": rise, "access_fall_ns": fall}


# comparison

def worst(rise_ns, fall_ns):
    """The read access, the later of the two edges of Q."""
    if not rise_ns > 0 or not fall_ns > 0:
        raise MeasurementError("an access time is not positive")
    return max(rise_ns, fall_ns)


def access_error_pct(model_ns, transistor_ns):
    """Magnitude of the model's access against the transistors', in percent."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise MeasurementError("an access time is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF_DROP"]), os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"environment incomplete: {error}") from None


def write_deck(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return name



# records on the model, outside CI

SEEDS = 1000
FIRST_SEED = 20261
RECORD_CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
CORNER_SUPPLY = {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32, "sf_cold": 1.08, "fs_hot": 1.08}
VREF_DROP = 0.15
OFFSET_LIMIT_MV = 6.0


def log_measures(path):
    """The figures of a finished run's log, failing on a missing or garbled log."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    values = measures(open(path).read())
    if not values:
        raise MeasurementError(f"{path} holds no figures")
    return values


def column_trim_samples(run, corner):
    folder = os.path.join(run, "spec", "column_trim")
    runs = sorted(name for name in os.listdir(folder) if name.startswith(f"{corner}_sample_"))
    if not runs:
        raise MeasurementError(f"{folder} holds no samples at {corner}")
    names = ["offset_untrimmed_mv", "trim_step_mv"]
    samples = []
    for sample in runs:
        values = log_measures(os.path.join(folder, sample, "command.log"))
        samples.append(dict(zip(names, required(values, names, sample))))
    return samples


def spread(values):
    """Mean and sample sigma."""
    if len(values) < 2:
        raise MeasurementError("a spread needs two values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def corner_inputs(run, corner):
    """Untrimmed offset, per-seed step spread, step, shift and noise of a corner from a signoff run."""
    samples = column_trim_samples(run, corner)
    offset_mean, offset_sigma = spread([sample["offset_untrimmed_mv"] for sample in samples])
    step_mean, step_sigma = spread([sample["trim_step_mv"] for sample in samples])
    step = log_measures(os.path.join(run, "spec", "trim_step", corner, "command.log"))
    step_mv, shift = required(step, ["step_15_16_mv", "search_shift_steps"], f"trim_step at {corner}")
    noise = {}
    for noise_corner in ("typical", "fast_hot"):
        noise[noise_corner] = required(log_measures(os.path.join(run, "spec", "sense_noise", noise_corner, "run.log")),
                                       ["input_noise_uv"], f"sense_noise at {noise_corner}")[0]
    # sense_noise runs at typical and fast_hot only, so the other corners take the larger
    noise_uv = noise["typical"] if corner == "typical" else max(noise.values())
    return {"samples": len(samples), "offset_mean_mv": offset_mean, "offset_sigma_mv": offset_sigma,
            "step_scale_sigma": step_sigma / step_mean, "trim_step_mv": step_mv,
            "search_shift_steps": shift, "noise_uv": noise_uv}


def search_with_random_offsets(inputs):
    """One macro's offsets and step spreads drawn from inputs, then its search up to READY."""
    return f"""      RST_N = 1'b0;
      for (int column = 0; column < 16; column++) begin
        model.offset_mv[column] = {inputs['offset_mean_mv']:.6f} + {inputs['offset_sigma_mv']:.6f} * $dist_normal(seed, 0, 1000000) / 1.0e6;
        model.step_scale[column] = 1.0 + {inputs['step_scale_sigma']:.6f} * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end
      @(negedge CLK);
      #2 RST_N = 1'b1;
      wait (READY);
"""


def offsets_bench(inputs, vdd, seeds, first_seed):
    """The search at a corner for seeds macros of 16 columns, one line a column."""
    return bench_header("model_offsets", vdd, vdd - VREF_DROP, f"int seed = {first_seed}, code;") + f"""
  initial begin
    #1;
    for (int macro = 0; macro < {seeds}; macro++) begin
{search_with_random_offsets(inputs)}      for (int column = 0; column < 16; column++) begin
        code = model.controller.trim[5*column +: 5];
        $display("column %0d %0d %.4f %0d %0d %.4f %0d", macro, column, model.offset_mv[column], code,
                 model.nearest_code(column), model.residual_mv(column, code), model.railed[column]);
      end
    end
    $finish;
  end
endmodule
"""


def run_icarus(folder, name, bench, parameters):
    with open(os.path.join(folder, f"{name}_parameters.txt"), "w") as handle:
        for key, value in parameters.items():
            handle.write(f"{key} {value:.6g}\n")
    with open(os.path.join(folder, f"{name}.sv"), "w") as handle:
        handle.write(bench)
    root = os.getcwd()
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", f"{name}.vvp", os.path.join(root, MODEL),
                             os.path.join(root, CONTROLLER), f"{name}.sv"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or (result.stdout + result.stderr).strip():
        raise MeasurementError(f"iverilog: {(result.stdout + result.stderr).strip() or result.returncode}")
    result = subprocess.run(["vvp", "-n", f"{name}.vvp", f"+sram16x16_params={name}_parameters.txt"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise MeasurementError(f"vvp {name}: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def column_lines(output, expected):
    rows = []
    for line in output.splitlines():
        if line.startswith("column "):
            fields = line.split()
            if len(fields) != 8:
                raise MeasurementError(f"garbled line: {line}")
            rows.append({"macro": int(fields[1]), "column": int(fields[2]), "offset_mv": float(fields[3]),
                         "code": int(fields[4]), "nearest": int(fields[5]), "residual_mv": float(fields[6]),
                         "railed": fields[7] == "1"})
    if len(rows) != expected:
        raise MeasurementError(f"the model printed {len(rows)} columns, not {expected}")
    return rows


def offsets_summary(rows):
    residuals = [row["residual_mv"] for row in rows]
    worst_row = max(rows, key=lambda row: abs(row["residual_mv"]))
    return {"least_mv": min(residuals), "most_mv": max(residuals), "sigma_mv": spread(residuals)[1],
            "worst_mv": worst_row["residual_mv"], "worst_macro": worst_row["macro"],
            "outside": sum(abs(value) > OFFSET_LIMIT_MV for value in residuals),
            "railed": sum(row["railed"] for row in rows),
            "railed_codes": sum(row["code"] in (0, 31) for row in rows),
            "off_nearest": sum(row["code"] != row["nearest"] for row in rows)}


def run_name(run):
    """The signoff run as make names it, else its folder."""
    name = os.environ.get("RECORD_RUN_NAME", "")
    return f"{name} ({run})" if name else run


def offsets_record(run, folder, command):
    os.makedirs(folder, exist_ok=True)
    lines = [command, "",
             f"Residual offset after the start-up search on the model, {SEEDS} macros of 16 columns at each corner,",
             f"seeds from {FIRST_SEED} on ($dist_normal). The untrimmed offset of each column is drawn from the mean",
             "and sigma of the 12 seeds of column_trim, and its trim step from the seeds' spread about the",
             "step from code 15 to 16 of trim_step, both of the signoff run named below. The model adds the",
             "input noise of sense_noise to every decision (estimated from .noise, typical's at typical and",
             "fast_hot's, the larger, elsewhere). A residual is the trip point with the final code and SRCH low.",
             f"Signoff run: {run_name(run)}", "",
             "| Corner | Untrimmed mean, sigma (mV) | Step (mV) | Step sigma | Shift (steps) | Noise (uV) | Residual least, most (mV) | Sigma (mV) | Outside 6 mV | Railed | Not nearest |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    for corner in RECORD_CORNERS:
        try:
            inputs = corner_inputs(run, corner)
            parameters = {"trim_step_mv": inputs["trim_step_mv"], "search_shift_steps": inputs["search_shift_steps"],
                          "noise_uv": inputs["noise_uv"], "noise_seed": FIRST_SEED + 7}
            output = run_icarus(folder, f"offsets_{corner}", offsets_bench(inputs, CORNER_SUPPLY[corner], SEEDS, FIRST_SEED),
                                parameters)
            summary = offsets_summary(column_lines(output, 16 * SEEDS))
        except (OSError, MeasurementError) as error:
            failures += 1
            lines.append(f"| {corner} | failed: {error} |")
            continue
        lines.append(f"| {corner} | {inputs['offset_mean_mv']:.2f}, {inputs['offset_sigma_mv']:.2f} | "
                     f"{inputs['trim_step_mv']:.3f} | {100 * inputs['step_scale_sigma']:.1f}% | "
                     f"{inputs['search_shift_steps']:.3f} | {inputs['noise_uv']:.0f} | "
                     f"{summary['least_mv']:.2f}, {summary['most_mv']:.2f} | {summary['sigma_mv']:.2f} | "
                     f"{summary['outside']} | {summary['railed']} | {summary['off_nearest']} |")
    lines += ["", f"Columns a corner: {16 * SEEDS}. Outside 6 mV counts residuals beyond the specification's limit,",
              "railed counts the columns that the model flagged at code 0 or 31, and not nearest the columns",
              "whose search ended on another code than the one of least residual."]
    return "\n".join(lines) + "\n", failures


def main():
    try:
        folder, header, netlist, vdd, vref_drop, pdk = environment()
        root = os.getcwd()
        library = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        buffers = kit_cells(library, BUFFERS, netlist)

        control, gap = control_parameters(measures(run_ngspice(write_deck(
            folder, "model_control.sp", block_deck(os.path.join(root, CONTROL_DECK), header, netlist, buffers)),
            folder)))
        column = column_parameters(measures(run_ngspice(write_deck(
            folder, "model_column.sp", block_deck(os.path.join(root, COLUMN_DECK), header, netlist, buffers,
                                                  {"sae_gap": f"{gap:.4f}n"})), folder)), vdd)
        parameters = {**replica_parameters(control, column, vdd), **column}
        model = run_model(folder, root, parameters, vdd, vdd - vref_drop)
        read = transistor_read(folder, header, netlist, buffers, root)
    except (OSError, MeasurementError, KitCellError) as error:
        print(f"model_compare: {error}", file=sys.stderr)
        sys.exit(1)

    model_ns = worst(model["access_rise_ns"], model["access_fall_ns"])
    transistor_ns = worst(1e9 * read["access_rise"], 1e9 * read["access_fall"])
    figures = {
        "access_error_pct": access_error_pct(model_ns, transistor_ns),
        "access_model_ns": model_ns,
        "access_transistor_ns": transistor_ns,
        "access_rise_model_ns": model["access_rise_ns"],
        "access_fall_model_ns": model["access_fall_ns"],
        "access_rise_transistor_ns": 1e9 * read["access_rise"],
        "access_fall_transistor_ns": 1e9 * read["access_fall"],
        "t_rwl_transistor_ns": 1e9 * read["t_rwl"],
        "t_sae_transistor_ns": 1e9 * read["t_sae"],
        **parameters,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


DRIFT_TEMPERATURES = (-40.0, 105.0)
CALIBRATION_TEMPERATURE = 27.0


def drift_bench(inputs, steps, vdd, seeds, first_seed):
    """Search at the calibration temperature, then the residual of the same codes at the others.

    steps maps a temperature to (trim step, systematic threshold change) in mV.
    """
    later = []
    for temperature in DRIFT_TEMPERATURES:
        step, moved = steps[temperature]
        later.append(f"""      model.trim_step_mv = {step:.6f};
      for (int column = 0; column < 16; column++) begin
        code = model.controller.trim[5*column +: 5];
        $display("drift {temperature:g} %0d %0d %0d %.4f", macro, column, code, model.residual_mv(column, code) + {moved:.6f});
      end""")
    calibration_step = steps[CALIBRATION_TEMPERATURE][0]
    return bench_header("model_drift", vdd, vdd - VREF_DROP, f"int seed = {first_seed}, code;") + f"""
  initial begin
    #1;
    for (int macro = 0; macro < {seeds}; macro++) begin
      model.trim_step_mv = {calibration_step:.6f};
{search_with_random_offsets(inputs)}      for (int column = 0; column < 16; column++) begin
        code = model.controller.trim[5*column +: 5];
        $display("drift {CALIBRATION_TEMPERATURE:g} %0d %0d %0d %.4f", macro, column, code, model.residual_mv(column, code));
      end
{chr(10).join(later)}
    end
    $finish;
  end
endmodule
"""


def drift_lines(output, expected):
    rows = {}
    for line in output.splitlines():
        if line.startswith("drift "):
            fields = line.split()
            if len(fields) != 6:
                raise MeasurementError(f"garbled line: {line}")
            rows.setdefault(float(fields[1]), []).append((int(fields[2]), int(fields[3]), int(fields[4]), float(fields[5])))
    for temperature in (CALIBRATION_TEMPERATURE, *DRIFT_TEMPERATURES):
        if len(rows.get(temperature, [])) != expected:
            raise MeasurementError(f"the model printed {len(rows.get(temperature, []))} columns at {temperature:g} C")
    return rows


def worst_drift(calibrated, later):
    """Least and greatest change of each column's residual, and the largest residual after it."""
    changes = [after[3] - before[3] for before, after in zip(calibrated, later)]
    if not changes:
        raise MeasurementError("no columns to compare")
    return min(changes), max(changes), max(abs(after[3]) for after in later)


def step_at(run, temperature):
    """Trim step and threshold of code 16 from trim_step at a temperature of the run."""
    folders = []
    for name in os.listdir(os.path.join(run, "spec", "trim_step")):
        match = re.search(r"temp[_=](-?[0-9.]+)$", name)
        if match and float(match.group(1)) == temperature:
            folders.append(name)
    if len(folders) != 1:
        raise MeasurementError(f"{run} holds {len(folders)} trim_step runs at {temperature:g} C")
    values = log_measures(os.path.join(run, "spec", "trim_step", folders[0], "command.log"))
    return required(values, ["step_15_16_mv", "search_shift_steps", "threshold_16_mv"], folders[0])


def drift_record(ci_run, run, folder, command):
    os.makedirs(folder, exist_ok=True)
    inputs = corner_inputs(ci_run, "typical")
    figures = {temperature: step_at(run, temperature) for temperature in (CALIBRATION_TEMPERATURE, *DRIFT_TEMPERATURES)}
    # the systematic threshold at zero trim is that of code 16 less half a step
    systematic = {temperature: threshold - 0.5 * step for temperature, (step, _, threshold) in figures.items()}
    steps = {temperature: (figures[temperature][0], systematic[temperature] - systematic[CALIBRATION_TEMPERATURE])
             for temperature in figures}
    parameters = {"trim_step_mv": figures[CALIBRATION_TEMPERATURE][0],
                  "search_shift_steps": figures[CALIBRATION_TEMPERATURE][1],
                  "noise_uv": inputs["noise_uv"], "noise_seed": FIRST_SEED + 7}
    output = run_icarus(folder, "drift", drift_bench(inputs, steps, CORNER_SUPPLY["typical"], SEEDS, FIRST_SEED),
                        parameters)
    rows = drift_lines(output, 16 * SEEDS)
    lines = [command, "",
             f"Drift of the trimmed offset on the model, {SEEDS} macros of 16 columns, seeds from {FIRST_SEED} on.",
             "The search runs at typical process and supply and 27 C, and the codes then stay as they are at",
             "-40 and 105 C. The untrimmed offset and the per-seed step spread are drawn as in the offsets",
             "record from the column_trim seeds at typical of the signoff run named below, with typical's",
             "noise in every decision. The trim step, the SRCH shift and the threshold of code 16 at each",
             "temperature come from trim_step without mismatch, run at typical with the temperature set.",
             "",
             "The drift law rests on two assumptions. The mismatch part of a column's offset is a threshold",
             "mismatch and keeps its value in mV over temperature, while the correction of the code, (code - 15.5)",
             "steps, scales with the trim step, which follows the input pair's I/gm. The systematic part, the",
             "threshold at zero trim without mismatch, is taken at each temperature. Mismatch of the pair's",
             "current factor, which moves with the overdrive, is left out.",
             f"Signoff run of the untrimmed spread: {run_name(ci_run)}", f"trim_step runs: {run}", "",
             "| Temperature (C) | Step (mV) | Shift (steps) | Threshold of code 16 (mV) | Zero-trim threshold (mV) |",
             "|---|---|---|---|---|"]
    for temperature in sorted(figures):
        step, shift, threshold = figures[temperature]
        lines.append(f"| {temperature:g} | {step:.3f} | {shift:.3f} | {threshold:.3f} | {systematic[temperature]:.3f} |")
    base = rows[CALIBRATION_TEMPERATURE]
    lines += ["", "| Temperature (C) | Residual least, most (mV) | Drift from 27 C least, most (mV) | Outside 6 mV |", "|---|---|---|---|"]
    for temperature in (CALIBRATION_TEMPERATURE, *DRIFT_TEMPERATURES):
        residuals = [row[3] for row in rows[temperature]]
        least, most, _ = worst_drift(base, rows[temperature])
        lines.append(f"| {temperature:g} | {min(residuals):.2f}, {max(residuals):.2f} | {least:.2f}, {most:.2f} | "
                     f"{sum(abs(value) > OFFSET_LIMIT_MV for value in residuals)} |")
    return "\n".join(lines) + "\n", 0


def record_main(arguments):
    """Records outside CI: offsets CI_RUN FOLDER OUTPUT, or drift CI_RUN STEP_RUN FOLDER OUTPUT."""
    kind = arguments[0] if arguments else ""
    if not ((kind == "offsets" and len(arguments) == 4) or (kind == "drift" and len(arguments) == 5)):
        print("usage: model_compare.py offsets CI_RUN FOLDER OUTPUT | drift CI_RUN STEP_RUN FOLDER OUTPUT",
              file=sys.stderr)
        sys.exit(2)
    output = arguments[-1]
    # make names itself and the simulations that it ran before us
    command = os.environ.get("RECORD_COMMAND", "python3 benches/model_compare.py " + " ".join(arguments))
    try:
        if kind == "offsets":
            text, failures = offsets_record(arguments[1], arguments[2], command)
        else:
            text, failures = drift_record(arguments[1], arguments[2], arguments[3], command)
    except (OSError, MeasurementError) as error:
        text, failures = f"{command}\n\nfailed: {error}\n", 1
    with open(output, "w") as handle:
        handle.write(text)
    print(text)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        record_main(sys.argv[1:])
    else:
        main()
