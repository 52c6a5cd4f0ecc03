`timescale 1ns/1ps

module fq_block_tb;

  parameter integer CYCLES = 200;
  parameter integer SEED = 1;
  parameter integer RESET_CYCLES = 4;
  parameter integer PRINTED_MISMATCHES = 20;

  parameter integer PERIOD_PS = 10000;

  // The loop is read 1 ns before the next rising edge, late in t4, where dyn_back has settled and
  // dyn_nand is not yet precharged again, since P2 rises about 0.6 ns after the edge.
  localparam real SAMPLE_BEFORE_EDGE = 1.0;

  // stimulus
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg hold = 1'b0;
  integer seed = SEED;
  integer period_ps;
  real half_period;
  real sample_delay;

  initial begin
    if (!$value$plusargs("period_ps=%d", period_ps))
      period_ps = PERIOD_PS;
    if (period_ps < 4000)
      $fatal(1, "BLOCKSIM period_ps=%0d leaves no room to read the loop", period_ps);
    half_period = period_ps / 2000.0;
    sample_delay = period_ps / 1000.0 - SAMPLE_BEFORE_EDGE;
    forever #(half_period) clk = ~clk;
  end

  // REF sits at the lowest 1, an analog level below VDD/2, which the cell models read as 0.
  wire reference = 1'b0;

  // Hold and reset move on the falling edge, half a period away from the flops' zero-delay capture.
  always @(negedge clk)
    hold <= $random(seed) & 1;

  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
  end

  // device
  wire [7:0] random;
  wire parity;

  fq_block dut (
    .clk(clk),
    .rst_n(rst_n),
    .hold(hold),
    .reference(reference),
    .random(random),
    .parity(parity)
  );

  // reference of the kit logic
  reg [15:0] model_lfsr;
  reg [7:0] model_sample;
  reg model_parity;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_lfsr <= 16'hace1;
      model_sample <= 8'h00;
      model_parity <= 1'b0;
    end else if (!hold) begin
      model_lfsr <= {model_lfsr[14:0], model_lfsr[15] ^ model_lfsr[13] ^ model_lfsr[12] ^ model_lfsr[10]};
      model_sample <= model_lfsr[15:8];
      model_parity <= ^model_lfsr;
    end
  end

  // references of the loop
  // dyn_a and dyn_b read kit flops and are held to the LFSR model. The other three gates are each held
  // to their own inputs as seen in the device, so a gate that misses shows on its own net alone and
  // the gates it feeds are judged on what they really read.
  reg model_a, model_b, own_c, own_nand, own_back;
  reg seen_back = 1'bx;

  // counts
  integer mismatch_random = 0;
  integer mismatch_parity = 0;
  integer mismatch_a = 0;
  integer mismatch_b = 0;
  integer mismatch_c = 0;
  integer mismatch_nand = 0;
  integer mismatch_back = 0;
  integer low_parity = 0;
  integer low_a = 0;
  integer low_b = 0;
  integer low_c = 0;
  integer low_nand = 0;
  integer low_back = 0;
  integer mismatches = 0;
  integer unknown = 0;
  integer checked = 0;

  task compare(input [8*8-1:0] name, input integer width, input [7:0] seen, input [7:0] expected,
               inout integer count);
    begin
      if (^seen === 1'bx)
        unknown = unknown + 1;
      if (seen !== expected) begin
        count = count + 1;
        if (mismatches < PRINTED_MISMATCHES && width == 1)
          $display("BLOCKSIM mismatch cycle=%0d signal=%0s seen=%b expected=%b", checked, name, seen[0], expected[0]);
        else if (mismatches < PRINTED_MISMATCHES)
          $display("BLOCKSIM mismatch cycle=%0d signal=%0s seen=%b expected=%b", checked, name, seen, expected);
        mismatches = mismatches + 1;
      end
    end
  endtask

  // A bit that reads 0 where 1 is expected also counts as low.
  task compare_bit(input [8*8-1:0] name, input seen, input expected, inout integer count, inout integer low);
    begin
      if (seen === 1'b0 && expected === 1'b1)
        low = low + 1;
      compare(name, 1, {7'b0, seen}, {7'b0, expected}, count);
    end
  endtask

  // run
  integer cycles;
  integer start_seed;
  integer cycle;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = CYCLES;
    if (!$value$plusargs("seed=%d", seed))
      seed = SEED;
    start_seed = seed;
    if (cycles < 1)
      $fatal(1, "BLOCKSIM cycles=%0d is not a run", cycles);

    for (cycle = 0; cycle < RESET_CYCLES + cycles; cycle = cycle + 1) begin
      @(posedge clk);
      #(sample_delay);

      model_a = ~model_lfsr[0];
      model_b = ~model_lfsr[7];
      own_c = ~seen_back;
      own_nand = ~(dut.dyn_a & dut.dyn_b & dut.dyn_c);
      own_back = ~dut.dyn_nand;
      seen_back = dut.dyn_back;

      if (cycle >= RESET_CYCLES) begin
        compare("random", 8, random, model_sample, mismatch_random);
        compare_bit("parity", parity, model_parity, mismatch_parity, low_parity);
        compare_bit("dyn_a", dut.dyn_a, model_a, mismatch_a, low_a);
        compare_bit("dyn_b", dut.dyn_b, model_b, mismatch_b, low_b);
        compare_bit("dyn_c", dut.dyn_c, own_c, mismatch_c, low_c);
        compare_bit("dyn_nand", dut.dyn_nand, own_nand, mismatch_nand, low_nand);
        compare_bit("dyn_back", dut.dyn_back, own_back, mismatch_back, low_back);
        checked = checked + 1;
      end
    end

    // summary
    $display("BLOCKSIM summary cycles=%0d seed=%0d period_ps=%0d random=%0d parity=%0d dyn_a=%0d dyn_b=%0d dyn_c=%0d dyn_nand=%0d dyn_back=%0d parity_low=%0d dyn_a_low=%0d dyn_b_low=%0d dyn_c_low=%0d dyn_nand_low=%0d dyn_back_low=%0d x=%0d result=%0s",
             checked, start_seed, period_ps, mismatch_random, mismatch_parity, mismatch_a, mismatch_b, mismatch_c,
             mismatch_nand, mismatch_back, low_parity, low_a, low_b, low_c, low_nand, low_back, unknown,
             (mismatches == 0 && unknown == 0) ? "PASS" : "FAIL");
    if (mismatches != 0 || unknown != 0)
      $fatal(1, "BLOCKSIM %0d mismatches and %0d unknown values", mismatches, unknown);
    $finish;
  end

endmodule
