current_design fq_block

# The flow times the block at its clock at tt 25 C, the one that the phases bench writes into
# benches/block_clocks.toml. A block with fq_nand3_t2 does not reach the rated 100 MHz.
if { ![info exists clk_period] } {
  set clocks_path [file join $::env(PROJECT_DIR) benches block_clocks.toml]
  set clocks_file [open $clocks_path r]
  set clocks_text [read $clocks_file]
  close $clocks_file
  if { ![regexp {\[tt_25\][^\[]*\nmhz\s*=\s*([0-9.]+)} $clocks_text -> block_mhz] || $block_mhz <= 0 } {
    error "constraint.sdc: no clock for tt_25 in $clocks_path"
  }
  set clk_period [expr {1000.0 / $block_mhz}]
}
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Each phase line is a clock of its own, so every gate is timed to the edges of its own phases.
# P1 falls when SS2 rises and P3 falls when SS2 falls, which the edge lists {1 1 3} and {2 2 4}
# express as a zero-width ideal pulse. The propagated latency through fq_ss then adds w, and the
# arcs that would let SS1 close P1 or P3 match no edge of these clocks.
create_generated_clock -name p1 -source [get_ports clk] -master_clock clk -edges {1 1 3} [get_pins phase_driver/P1]
create_generated_clock -name p2 -source [get_ports clk] -master_clock clk -edges {1 2 3} [get_pins phase_driver/P2]
create_generated_clock -name p3 -source [get_ports clk] -master_clock clk -edges {2 2 4} [get_pins phase_driver/P3]
create_generated_clock -name p4 -source [get_ports clk] -master_clock clk -edges {2 3 4} [get_pins phase_driver/P4]

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
