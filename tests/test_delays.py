import os
import re
import subprocess
from pathlib import Path

import pytest

from sorrel.logic import bridge_delays

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "logic" / "delays.tcl"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PORTS = ["clk", "cal_en", "pd", "q[0]", "q[1]", "rst_n", "cal[0]", "dout[0]", "dout[1]", "nbr[0]", "trim_b[0]"]


def netlist():
    """A small flash_logic of kit cells whose paths are known by construction.

    q[0] goes straight to a rising-edge flop and q[1] through three buffers to another; dout[0] comes
    straight from a falling-edge flop and dout[1] from another through two buffers; cal_en enters a
    flop whose output a falling-edge flop cleared by pd drives to cal[0] and, through an open latch,
    to trim_b[0]; nbr[0] is tied low. The other 95 latches the script expects hang off q[0].
    """
    lines = ["module flash_logic (clk, rst_n, pd, cal_en, q, dout, cal, nbr, trim_b);",
             "  input clk, rst_n, pd, cal_en;", "  input [1:0] q;", "  output [1:0] dout;",
             "  output [0:0] cal, nbr, trim_b;",
             "  wire hi, lo, a0, a1, b1, b2, b3, c1, c2, d1, d2, e0, e1, pd_n;",
             "  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO(lo));",
             "  assign nbr[0] = lo;",
             "  sky130_fd_sc_hd__dfxtp_1 f0 (.CLK(clk), .D(q[0]), .Q(a0));",
             "  sky130_fd_sc_hd__buf_1 b1x (.A(q[1]), .X(b1));",
             "  sky130_fd_sc_hd__buf_1 b2x (.A(b1), .X(b2));",
             "  sky130_fd_sc_hd__buf_1 b3x (.A(b2), .X(b3));",
             "  sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(clk), .D(b3), .Q(a1));",
             "  sky130_fd_sc_hd__dfrtn_1 g0 (.CLK_N(clk), .D(a0), .RESET_B(rst_n), .Q(dout[0]));",
             "  sky130_fd_sc_hd__dfrtn_1 g1 (.CLK_N(clk), .D(a1), .RESET_B(rst_n), .Q(c1));",
             "  sky130_fd_sc_hd__buf_1 c1x (.A(c1), .X(c2));",
             "  sky130_fd_sc_hd__buf_1 c2x (.A(c2), .X(dout[1]));",
             "  sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(clk), .D(cal_en), .Q(e0));",
             "  sky130_fd_sc_hd__inv_1 pdx (.A(pd), .Y(pd_n));",
             "  sky130_fd_sc_hd__dfrtn_1 g2 (.CLK_N(clk), .D(e0), .RESET_B(pd_n), .Q(cal[0]));",
             "  sky130_fd_sc_hd__dlrtp_1 l0 (.D(cal[0]), .GATE(hi), .RESET_B(rst_n), .Q(trim_b[0]));"]
    lines += [f"  sky130_fd_sc_hd__dlrtp_1 l{k} (.D(q[0]), .GATE(hi), .RESET_B(rst_n), .Q());" for k in range(1, 96)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_delays(folder, text):
    verilog = folder / "flash_logic.v"
    verilog.write_text(text)
    out = folder / "delays.txt"
    environment = os.environ | {"LOGIC_CORNER": "tt", "LOGIC_NETLIST": str(verilog), "LOGIC_SPEF": "none", "LOGIC_DELAYS": str(out),
                                "PDK_ROOT": str(PDK)}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done, out


def report(folder, command):
    """One text report of OpenSTA on the same netlist and constraints, for figures read another way."""
    tcl = folder / "report.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {LIBERTY}", f"read_verilog {folder / 'flash_logic.v'}", "link_design flash_logic",
        "create_clock -name clk -period 5 [get_ports clk]", "set_propagated_clock [all_clocks]",
        "set_input_delay 0 -clock clk [get_ports {q[*] rst_n pd cal_en}]", "set_output_delay 0 -clock clk [all_outputs]",
        command + " -digits 4"]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def figure(text, label):
    match = re.search(rf"^\s*(-?[0-9.]+)\s+{label}", text, re.M)
    assert match, text
    return float(match.group(1))


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delays")
    done, out = run_delays(folder, netlist())
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, bridge_delays(out.read_text(), PORTS)


def test_an_input_is_taken_by_its_setup_against_the_capturing_edge(delays):
    folder, found = delays
    text = report(folder, "report_checks -rise_from [get_ports q[1]] -to [all_registers]")
    slack = figure(text, r"slack \(MET\)")
    assert found["q[1]"][0] == pytest.approx(5.0 - slack, abs=0.002)
    # three buffers more than q[0]'s straight path, about 0.1 ns each at tt
    assert 0.15 < found["q[1]"][0] - found["q[0]"][0] < 0.6
    assert 0.0 < found["q[0]"][0] < 0.3


def test_an_output_counts_from_its_launching_falling_edge(delays):
    folder, found = delays
    text = report(folder, "report_checks -fall_to [get_ports dout[1]]")
    arrival = figure(text, "data arrival time")
    assert found["dout[1]"][1] == pytest.approx(arrival - 2.5 - 0.062, abs=0.002)
    assert 0.05 < found["dout[1]"][1] - found["dout[0]"][1] < 0.5
    # a clock-to-output of a few hundred ps, not the half period before it
    assert 0.1 < found["dout[0]"][0] < 0.6 and 0.1 < found["dout[0]"][1] < 0.6


def test_rising_and_falling_edges_keep_their_own_delays(delays):
    folder, found = delays
    rise = figure(report(folder, "report_checks -rise_to [get_ports dout[1]]"), "data arrival time") - 2.5 - 0.062
    fall = figure(report(folder, "report_checks -fall_to [get_ports dout[1]]"), "data arrival time") - 2.5 - 0.062
    assert abs(rise - fall) > 0.005
    assert found["dout[1]"] == (pytest.approx(rise, abs=0.002), pytest.approx(fall, abs=0.002))


def test_plate_enable_is_timed_through_the_open_latch_and_a_tied_port_gets_1_ps(delays):
    _, found = delays
    assert found["trim_b[0]"][0] > found["cal[0]"][0] + 0.1
    assert found["nbr[0]"] == (0.001, 0.001)
    assert found["clk"] == (0.001, 0.001)


def test_an_unknown_corner_or_a_missing_netlist_fails(tmp_path):
    done, out = run_delays(tmp_path, netlist())
    assert done.returncode == 0
    environment = os.environ | {"LOGIC_CORNER": "nocorner", "LOGIC_NETLIST": str(tmp_path / "flash_logic.v"), "LOGIC_SPEF": "none",
                                "LOGIC_DELAYS": str(tmp_path / "other.txt")}
    failed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert failed.returncode != 0 and not (tmp_path / "other.txt").exists()
    missing = environment | {"LOGIC_CORNER": "tt", "LOGIC_NETLIST": str(tmp_path / "none.v")}
    failed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=tmp_path, env=missing,
                            capture_output=True, text=True, timeout=120)
    assert failed.returncode != 0 and not (tmp_path / "other.txt").exists()


def test_a_latch_count_other_than_the_trims_fails(tmp_path):
    text = netlist().replace("  sky130_fd_sc_hd__dlrtp_1 l95 (.D(q[0]), .GATE(hi), .RESET_B(rst_n), .Q());\n", "")
    done, out = run_delays(tmp_path, text)
    assert done.returncode != 0 and "95 trim latches" in done.stdout + done.stderr
    assert not out.exists()
