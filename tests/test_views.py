import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, inverter_netlist
from flank_quad.cdl import subckt
from flank_quad.liberty import LibertyError, find_cell, find_pin, find_timing, read_liberty, read_table
from flank_quad.verilog import main, model

INVERTER = ROOT / "cells/fq_inv_t1/fq_inv_t1.spice"
SAMPLE = CASES / "liberty/sample_tt.lib"

BENCH = """`timescale 1ns/1ps
module bench;
  reg A, P1, P2;
  wire Y;
  fq_inv_t1 dut (.A(A), .P1(P1), .P2(P2), .Y(Y));
  task expect(input value, input [8*24-1:0] step);
    begin
      #1;
      if (Y !== value) $display("FAIL %0s: Y=%b", step, Y);
      else $display("ok %0s", step);
    end
  endtask
  initial begin
    A = 0; P1 = 0; P2 = 0;
    #1 P1 = 1; P2 = 1; expect(1'b1, "precharge");
    P1 = 0; expect(1'b1, "evaluate, A low");
    P2 = 0; expect(1'b1, "hold");
    A = 1; expect(1'b1, "A rises while held");
    P1 = 1; P2 = 1; expect(1'b1, "precharge, A high");
    P1 = 0; expect(1'b0, "evaluate, A high");
    A = 0; expect(1'b0, "A falls in evaluate");
    P2 = 0; expect(1'b0, "hold low");
    P1 = 1; P2 = 1; expect(1'b1, "next precharge");
    P1 = 0; A = 1'bx; expect(1'bx, "A unknown in evaluate");
    P1 = 1; expect(1'b1, "precharge clears x");
    P1 = 0; A = 0; expect(1'b1, "evaluate after x");
    $finish;
  end
endmodule
"""


def test_type_1_model_sequence(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    (tmp_path / "model.v").write_text(model(INVERTER, SAMPLE))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("ok", "FAIL"))]
    assert len(lines) == 12
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout


def test_model_names_phases_and_inputs():
    text = model(ROOT / "cells/fq_inv_t3/fq_inv_t3.spice", SAMPLE)
    assert "module fq_inv_t3 (A, P3, P4, Y);" in text
    assert "if (P3 === 1'b1)" in text and "else if (P4 === 1'b1)" in text


def specify_delays(text):
    paths = re.findall(r"\((posedge|negedge) (\w+) => \(Y [+-]: 1'b[01]\)\) = \(([-\d.]+), ([-\d.]+)\);", text)
    return {(edge, pin): (float(rise), float(fall)) for edge, pin, rise, fall in paths}


@pytest.mark.parametrize("case", ["sample_tt.lib", "graded_tt.lib"])
def test_delays_are_the_middle_liberty_entries(case):
    text = model(INVERTER, CASES / "liberty" / case)
    pin = find_pin(find_cell(read_liberty(CASES / "liberty" / case), "fq_inv_t1"), "Y")
    arcs = {
        ("posedge", "P1"): (find_timing(pin, "P1", "preset"), "cell_rise"),
        ("negedge", "P1"): (find_timing(pin, "P1", "falling_edge"), "cell_fall"),
        ("posedge", "P2"): (find_timing(pin, "P2", "rising_edge"), "cell_fall"),
        ("posedge", "A"): (find_timing(pin, "A", "combinational", "negative_unate"), "cell_fall"),
    }
    delays = specify_delays(text)
    assert set(delays) == set(arcs)
    for path, (timing, table) in arcs.items():
        middle = round(read_table(timing, table).at(1, 1), 3)
        assert delays[path] == (middle, middle), path


def test_graded_delays_by_hand():
    delays = specify_delays(model(INVERTER, CASES / "liberty/graded_tt.lib"))
    assert delays == {
        ("posedge", "P1"): (0.286, 0.286),
        ("negedge", "P1"): (0.433, 0.433),
        ("posedge", "P2"): (0.402, 0.402),
        ("posedge", "A"): (0.377, 0.377),
    }


def test_header_names_the_liberty_entry():
    text = model(INVERTER, SAMPLE)
    assert f"// Path delays are taken from {SAMPLE.as_posix()} at its middle input transition (0.2 ns) and middle load (0.004 pF)." in text


def test_missing_falling_edge_fails():
    message = r"cell fq_inv_t1 pin Y has no timing group with related_pin P1, timing_type falling_edge \(path negedge P1 => Y\)"
    with pytest.raises(LibertyError, match=message):
        model(INVERTER, CASES / "liberty/no_falling_edge.lib")


def test_command_line(tmp_path):
    main([str(INVERTER), str(SAMPLE), str(tmp_path / "verilog/fq_inv_t1.v")])
    assert specify_delays((tmp_path / "verilog/fq_inv_t1.v").read_text())[("posedge", "P1")] == (0.3, 0.3)
    with pytest.raises(SystemExit, match="verilog: .*no_falling_edge.lib:49: "):
        main([str(INVERTER), str(CASES / "liberty/no_falling_edge.lib"), str(tmp_path / "other.v")])
    assert not (tmp_path / "other.v").exists()


def test_cdl_keeps_sizes(tmp_path):
    text = subckt(inverter_netlist(tmp_path / "fq_inv_t1.spice", (0.45, 0.6, 0.7)))
    assert ".SUBCKT fq_inv_t1 A P1 P2 Y VDD VSS" in text
    assert "MPRE P1 P1 Y VSS sg13_lv_nmos W=0.45u L=0.3u M=1" in text
    assert "MA n1 A P1 VSS sg13_lv_nmos W=0.7u L=0.3u M=1" in text


def test_cdl_keeps_the_bias_pin():
    text = subckt(ROOT / "cells/fq_ss/fq_ss.spice")
    assert ".SUBCKT fq_ss CLK REF SS1 SS2 VDD VSS" in text
    assert "*.PININFO CLK:I REF:I SS1:O SS2:O VDD:B VSS:B" in text
    assert "MFIRST_LOGIC1 first_node REF first_stack VSS sg13_lv_nmos W=0.8u L=0.3u M=1" in text


# falling input after the opening edge

TOLERANT = CASES / "liberty/tolerant_tt.lib"

LATE_FALL = """`timescale 1ns/1ps
module bench;
  reg A, P1, P2;
  wire Y;
  fq_inv_t1 dut (.A(A), .P1(P1), .P2(P2), .Y(Y));
  initial begin
    A = 1; P1 = 1; P2 = 1;
    #5 P1 = 0;
    #(LATE) A = 0;
    #5 $display("Y=%b", Y);
    $finish;
  end
endmodule
"""


def output_after_late_fall(tmp_path, liberty, late):
    (tmp_path / "model.v").write_text(model(INVERTER, liberty))
    (tmp_path / "bench.v").write_text(LATE_FALL.replace("LATE", f"{late}"))
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"),
                    str(tmp_path / "bench.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    return re.search(r"Y=(\S)", result.stdout).group(1)


@pytest.mark.parametrize("late, expected", [(0.75, "1"), (0.85, "0")])
def test_model_keeps_the_liberty_tolerance(tmp_path, late, expected):
    assert "assign #(0.800, 0) ripe" in model(INVERTER, TOLERANT)
    assert output_after_late_fall(tmp_path, TOLERANT, late) == expected


def test_input_that_must_fall_before_the_edge_gets_no_tolerance(tmp_path):
    assert "assign #(0.000, 0) ripe" in model(INVERTER, SAMPLE)
    assert output_after_late_fall(tmp_path, SAMPLE, 0.05) == "0"


def test_missing_opening_constraint_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    text = TOLERANT.read_text()
    broken.write_text(text.replace('      timing () { related_pin : "P1"; timing_type : non_seq_setup_falling; '
                                   'fall_constraint (scalar) { values ("-0.8"); } }\n', ""))
    with pytest.raises(LibertyError, match="non_seq_setup_falling"):
        model(INVERTER, broken)
