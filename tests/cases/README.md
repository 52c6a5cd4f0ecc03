# Test inputs

Inputs written for the tests. Each netlist is a broken copy of a cell netlist, and the JSON file is a truncated rule table. The slot maps are read against the netlist of fq_nand3_t2, and all but one of them are wrong. The waveforms in `characterise/` are cut from an ngspice run of the characteriser, and those in `phases/` from a run of the phases bench. The files in `sizing/` hold the ngspice output of one deck of the sizing sweep, whole or broken. The folders `hold/`, `swing/` and `source/` have their own lists. The netlists in `lclayout_nmos_only/` are not broken: they keep the lclayout runs on fq_inv_t1, and `runs.txt` there holds the command lines and the end of each run's output. The Liberty files in `liberty/` are copies of a sample in the characteriser's format, whose numbers are placeholders, and all but the sample, the graded copy and the tolerant copy are broken. The tolerant copy lets A of fq_inv_t1 fall 0.8 ns after P1 falls. The files in `coupling/` are written for these tests, each extraction in the SPEF shape that OpenRCX writes with a structural netlist beside it, and their capacitances are chosen for hand calculation rather than taken from a layout. The extractions end in `.spef.txt` because the repository ignores `.spef` files. The netlists in `blocksim/` are copies of the block's RTL with one change each, and `block_clocks_100mhz.toml` there gives the 100 MHz block clock at every point, the clock that the summaries printed by the tests carry. The files in `blocksta/` are the printed summary of one corner of `block/sta.tcl` on the routed block, at tt but for `ss_m40.txt`, each but the first and the last with one change.

| file | what is wrong |
|---|---|
| garbled_device.spice | a device with three nodes |
| unterminated.spice | a .subckt without .ends |
| bad_width.spice | a width that is not a number |
| no_precharge.spice | the precharge device's gate is on P2, so it is not diode connected |
| garbled_rules.json | the rule table is cut off |
| control_at_y.spice | fq_nand3_t2 with its control device at Y, where a type 2 gate may not have it |
| wrong_order.slots.toml | the slots list B before A, against the netlist's series path |
| spare_slot.slots.toml | nothing is wrong; a 1 x 4 map with one unused slot, which compaction deletes |
| two_strips.slots.toml | two strips (M = 2), which the placer does not draw yet |
| garbled.slots.toml | the list of strips is not closed |
| bridged.slots.toml | a bridge between two strips, which the placer does not draw yet |
| unequal.slots.toml | strips of two and one slots |
| number_slot.slots.toml | a slot that is a number, not an input name |
| unknown_key.slots.toml | a key the format does not have |
| liberty/sample_tt.lib | nothing is wrong; a placeholder-valued sample of the characteriser's format for fq_inv_t1 and fq_inv_t3 |
| liberty/graded_tt.lib | nothing is wrong; fq_inv_t1's Y tables are graded so that each middle entry is distinct, the falling_edge cell_fall has its own index_1, the rising_edge cell_fall takes its indexes from the template, and a comment and backslash-continued lines are added |
| liberty/truncated.lib | the file ends inside fq_inv_t1's preset cell_rise table |
| liberty/unbalanced_brace.lib | a '}' too many after fq_inv_t1's pin A |
| liberty/bad_count.lib | fq_inv_t1's falling_edge cell_fall has a middle row of two values |
| liberty/not_a_number.lib | fq_inv_t1's negative_unate cell_fall holds the value 0.5ns |
| liberty/no_falling_edge.lib | fq_inv_t1's pin Y has no falling_edge timing group |
| characterise/garbled_wave.txt | the first 60 lines of a characteriser waveform of fq_inv_t1 at tt, with a letter inside a number on line 41 |
| characterise/truncated_wave.txt | the same waveform cut off in the middle of line 41 |
| phases/garbled_wave.txt | the first 60 lines of a phases bench waveform of fq_ss and fq_cs_x1 at tt 25 C, with a letter inside a number on line 41 |
| phases/truncated_wave.txt | the same waveform cut off in the middle of line 41 |
| crosscheck/fq_tt.lib | nothing is wrong; a copy of the tt Liberty that the characteriser wrote, used where a test needs a Liberty with fq_nand3_t2 and no netlists |
| lclayout_nmos_only/fq_inv_t1.spice | nothing is wrong; a copy of fq_inv_t1's netlist, whose X lines lclayout reads as calls of an unknown subcircuit, so both of its placers fail on a cell without devices |
| lclayout_nmos_only/fq_inv_t1_mos.spice | nothing is wrong; the same cell in M lines with the model name nmos, as lclayout reads devices; its default placer fails on the empty pMOS graph |
| static/crossing.spice, static/crossing.columns.toml | nothing is wrong in the netlist; eight nets cross one point, one more than the Metal2 tracks of a row |
| static/dangling.spice, static/dangling.columns.toml | a second inverter whose output reaches nothing |
| static/garbled.columns.toml | the list of columns is not closed |
| static/mixed_gates.columns.toml | a column pairs two devices on different gate nets |
| static/left_out.columns.toml | the SS2 driver of fq_ss is in no column |
| static/twice.columns.toml | one delay stage is in two columns |
| static/interim_ss.spice, static/interim_ss.columns.toml | nothing is wrong; fq_ss as it was with its interim delay chain, renamed, on which the broken plans above are read |
| static/interim_ss.shapes.txt | nothing is wrong; the merged shapes of that cell as the placer drew it before it took single-row columns, one per line |
| static/replica.spice, static/replica.columns.toml | nothing is wrong; a precharged nMOS stack with a detector, with single-row columns for the stack and the detector's long pMOS |
| static/both_empty.columns.toml | a column with both rows empty |
| static/one_name.columns.toml | a column that names one device and no second entry |
| static/number.columns.toml | a column entry that is a number |
| sizing/cycle_ss_m40.txt | nothing is wrong; the output of the sizing deck of the inverter with 0.8/0.5, 0.3/0.13 and 0.5/0.8 um devices and 4 fF on Y at ss -40 C, at levels of 0.08 and 0.45 V |
| sizing/garbled_ss_m40.txt | the same output with a letter inside the value of held_high on line 159 |
| sizing/truncated_ss_m40.txt | the same output cut after line 150, before held_high and the later figures |
| coupling/block.spef.txt, coupling/block.v | nothing is wrong; a name-mapped extraction in OpenRCX's shape of two dynamic nets beside P1, P3 and a kit inverter's output, with escaped names, couplings listed in both nets' sections and one listed only in the aggressor's section |
| coupling/edge.spef.txt, coupling/edge.v | nothing is wrong in the files; two dynamic nets of 1 fF that couple 4.62 % and 4.64 % to CLK, just under and just past the coupling limit |
| coupling/garbled.spef.txt | edge.spef.txt with the value of a *CAP entry left out on line 29 |
| coupling/absent.v | edge.v with a third dynamic gate whose output net is not in edge.spef.txt |
| blocksim/lfsr_tap.v | the LFSR takes tap 11 in place of tap 10, so the ports and every dynamic net mismatch |
| blocksim/loop_input.v | gate_b reads lfsr[6] in place of lfsr[7], so dyn_b mismatches while the ports and dyn_a match |
| blocksim/gate_c_reads_nand.v | gate_c reads dyn_nand in place of dyn_back, so dyn_c mismatches its own input in every cycle |
| blocksta/pass.txt | nothing is wrong; the tt summary as the script printed it |
| blocksta/below_zero.txt | gate_back/A arrives later, so its own non_seq_setup slack is -0.0001 ns |
| blocksta/worst_first.txt | nothing is wrong; gate_back/A's launches are listed in the other order |
| blocksta/worst_last.txt | nothing is wrong; the clk group's setup roles are listed in the other order |
| blocksta/garbled.txt | a letter inside the arrival of gate_back/A on line 50 |
| blocksta/truncated.txt | the summary stops after line 52, with no end line |
| blocksta/no_gate.txt | the gate line of gate_nand/C is left out |
| blocksta/no_group_p4.txt | the lines of path group p4 are left out |
| blocksta/no_group_p2.txt | the lines of path group p2, which holds the only latch setup, are left out |
| blocksta/extra_group.txt | a path group p1 with a latch setup is added |
| blocksta/ss_m40.txt | nothing is wrong; the ss_m40 summary of the routed block, in which gate_back/A has negative slack from P3 rising and from P2 falling |
