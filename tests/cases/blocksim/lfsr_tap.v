// A broken copy of the block for the simulation tests, whose LFSR takes tap 11 in place of tap 10.
// A 16-bit LFSR in kit flops feeds a loop of four-phase gates. The phase lines come from the
// block's own fq_ss and fq_cs_x1. No port and no kit cell reads a dynamic net.
module fq_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       hold,
  input  wire       reference,
  output wire [7:0] random,
  output wire       parity
);

  // kit logic
  reg [15:0] lfsr;
  reg [7:0]  sample;
  reg        sample_parity;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= 16'hace1;
      sample <= 8'h00;
      sample_parity <= 1'b0;
    end else if (!hold) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[11]};
      sample <= lfsr[15:8];
      sample_parity <= ^lfsr;
    end
  end

  assign random = sample;
  assign parity = sample_parity;

  // phase generation
  (* keep *) wire ss1, ss2;
  (* keep *) wire p1, p2, p3, p4;

  // Nothing outside the loop reads a dynamic net, so synthesis would drop the loop without keep.
  (* keep *) fq_ss phase_split (.CLK(clk), .REF(reference), .SS1(ss1), .SS2(ss2));
  (* keep *) fq_cs_x1 phase_driver (.SS1(ss1), .SS2(ss2), .P1(p1), .P2(p2), .P3(p3), .P4(p4));

  // four-phase loop
  (* keep *) wire dyn_a, dyn_b, dyn_c, dyn_nand, dyn_back;

  (* keep *) fq_inv_t1 gate_a (.A(lfsr[0]), .P1(p1), .P2(p2), .Y(dyn_a));
  (* keep *) fq_inv_t1 gate_b (.A(lfsr[7]), .P1(p1), .P2(p2), .Y(dyn_b));
  (* keep *) fq_nand3_t2 gate_nand (.A(dyn_a), .B(dyn_b), .C(dyn_c), .P2(p2), .P3(p3), .Y(dyn_nand));
  (* keep *) fq_inv_t3 gate_back (.A(dyn_nand), .P3(p3), .P4(p4), .Y(dyn_back));
  (* keep *) fq_inv_t1 gate_c (.A(dyn_back), .P1(p1), .P2(p2), .Y(dyn_c));

endmodule
