import shutil
import subprocess

import pytest

from conftest import ROOT, inverter_netlist
from flank_quad.cdl import subckt
from flank_quad.verilog import model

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
    (tmp_path / "model.v").write_text(model(ROOT / "cells/fq_inv_t1/fq_inv_t1.spice"))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("ok", "FAIL"))]
    assert len(lines) == 12
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout


def test_model_names_phases_and_inputs():
    text = model(ROOT / "cells/fq_inv_t3/fq_inv_t3.spice")
    assert "module fq_inv_t3 (A, P3, P4, Y);" in text
    assert "if (P3 === 1'b1)" in text and "else if (P4 === 1'b1)" in text


def test_cdl_keeps_sizes(tmp_path):
    text = subckt(inverter_netlist(tmp_path / "fq_inv_t1.spice", (0.45, 0.6, 0.7)))
    assert ".SUBCKT fq_inv_t1 A P1 P2 Y VDD VSS" in text
    assert "MPRE P1 P1 Y VSS sg13_lv_nmos W=0.45u L=0.3u M=1" in text
    assert "MA n1 A P1 VSS sg13_lv_nmos W=0.7u L=0.3u M=1" in text
