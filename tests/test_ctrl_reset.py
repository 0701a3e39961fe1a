"""Tests of the conversion control reset test."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_reset.py"

PORTS = """
    input  logic        clk0, clk8, rst_n, start_hit, stop_hit,
    input  logic [15:0] start_q, stop_q,
    output logic        start_arm, stop_arm,
    output logic [9:0]  code,
    output logic        valid, overflow, ready
"""

# Seven unknown bits: code[3:0] never reset, overflow floating, valid
# unknown only while rst_n is low, and ready unknown from edge 150 after release.
SEVEN_UNKNOWN = f"""
module tdc_ctrl ({PORTS});
    logic [3:0] stuck;
    int edges = 0;
    always_ff @(posedge clk0) stuck <= stuck;
    always @(posedge clk0) if (rst_n) edges <= edges + 1;
    assign start_arm = 1'b0;
    assign stop_arm  = 1'b0;
    assign code      = {{6'd0, stuck}};
    assign valid     = rst_n ? 1'b0 : 1'bx;
    assign overflow  = 1'bz;
    assign ready     = (edges >= 150) ? 1'bx : 1'b0;
endmodule
"""

ENDS_AT_ONCE = f"""
module tdc_ctrl ({PORTS});
    assign {{start_arm, stop_arm, code, valid, overflow, ready}} = '0;
    initial $finish;
endmodule
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def figure(result):
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", result.stdout)
    return int(found[0]) if len(found) == 1 else None


def test_clean_design_has_no_unknown_output():
    result = run()
    assert result.returncode == 0, result.stderr
    assert figure(result) == 0


def test_counts_each_unknown_bit_once(tmp_path):
    source = tmp_path / "seven_unknown.sv"
    source.write_text(SEVEN_UNKNOWN)
    result = run("--source", source)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 7
    for name in ("code[3]", "code[0]", "overflow", "valid", "ready"):
        assert f"unknown {name}\n" in result.stdout
    assert "unknown code[4]\n" not in result.stdout


def test_missing_source_fails(tmp_path):
    result = run("--source", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert figure(result) is None
    assert "missing file" in result.stderr


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "garbled.sv"
    source.write_text("module tdc_ctrl (input logic clk0;\n endmodule oops\n")
    result = run("--source", source)
    assert result.returncode != 0
    assert figure(result) is None


def test_bench_that_stops_early_fails(tmp_path):
    source = tmp_path / "ends_at_once.sv"
    source.write_text(ENDS_AT_ONCE)
    result = run("--source", source)
    assert result.returncode != 0
    assert figure(result) is None
