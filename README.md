# flank-quad

flank-quad is a cell library for IHP SG13G2 built on nMOS four-phase dynamic logic and its Array Cell layout, run at 1.2 V. Its cells are meant for pitch-matched register slices in control logic beside RF and analog blocks, where a quiet supply matters more than area. Each gate is made only of `sg13_lv_nmos` devices and is powered from its own clock phase, so it draws no current from VDD.

Every cell starts from a SPICE netlist in `cells/`, written from the four gate types of the plan or, for the phase cells, from its clocking. Our own `klayout.db` placers draw the layout from that netlist and its slot map or column plan. LEF and CDL are written from the layout and the netlist. Our characteriser runs ngspice on the netlists that `signoff extract` writes and gives Liberty at three corners, and the Verilog models take their path delays from it. The kit's DRC and LVS, extraction and the re-simulation of every view are run by `signoff`.

## Getting started

Two commands do all set-up on a fresh machine. Both make a Python environment in `.venv` from `requirements.txt` first.

| command | what it does |
|---|---|
| `make` | builds every cell, extracts it, characterises it, writes its views, runs the second simulations, the swing bench and the phases bench on the extracted netlists, places and routes the block, simulates and times it, checks its coupling, and runs `signoff run signoff/fq.toml` |
| `make test` | runs the tests |

`.ci/run` runs the same steps in stages and prints the time of each. `make update-views` copies freshly built LEF, CDL, Liberty and Verilog over the committed views after a change that moves them. `make vectors` writes the logic vectors of the dynamic gates into `signoff/fq.toml` again after a change of a gate's inputs or of its arc sequence.

## Tools

The project needs these tools on the PATH and the kit in `$PDK_ROOT/ihp-sg13g2`.

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction, LEF, abutment, logic, Liberty, arcs, planted faults and the specification rows |
| ngspice | characterisation, the second simulations and the swing bench |
| Magic, Netgen, KLayout | called by `signoff` |
| Icarus Verilog | the tests of the Verilog models and the gate-level simulation of the block |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD, Yosys and OpenSTA | the routed block, its extraction and its static timing |
| python3 with venv | the placer, view writers and benches |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and the project is not signed off.

## Cells

| cell | type | function | pins | size | fanout limit |
|---|---|---|---|---|---|
| fq_inv_t1 | type 1 | Y = !A | A, P1, P2, Y, VDD, VSS | 10 sites, 4.80 um by 3.78 um | 1 dynamic input |
| fq_inv_t3 | type 3 | Y = !A | A, P3, P4, Y, VDD, VSS | 10 sites, 4.80 um by 3.78 um | 1 dynamic input |
| fq_nand3_t2 | type 2 | Y = !(A & B & C) | A, B, C, P2, P3, Y, VDD, VSS | 7 sites, 3.36 um by 3.78 um | none stated, its chain fails |
| fq_ss | static CMOS | SS1 = CLK, SS2 = CLK delayed by w | CLK, SS1, SS2, VDD, VSS | 20 sites, 9.60 um by 3.78 um | 60 fF, five fq_cs_x1 |
| fq_cs_x1 | static CMOS | P1 = SS1 & !SS2, P2 = SS1, P3 = !SS1 & SS2, P4 = !SS1 | SS1, SS2, P1, P2, P3, P4, VDD, VSS | 38 sites, 18.24 um by 3.78 um | 100 fF on each phase line |

The fanout limit of a dynamic output comes from its capacitance ratio, the capacitance of the driver's own node and wiring over the gate capacitance of one receiver. The swing bench measures it at 1.96 at tt (2.14 at ss) for one type 1 or type 3 receiver with 1 fF of wiring, where the type 3 and type 1 chain keeps 88 mV at every corner and temperature. With two receivers the ratio halves to 0.98, and the same chain keeps 68 mV at ss -40 C but only 22 mV at tt 25 C, where the slower evaluate leaves its held 0 at 58 mV, so the limit is one dynamic input. These two-receiver figures are from a probe that adds receivers to the chain deck of the swing bench on the extracted cells, not from a committed bench. The static cells' limits are the largest loads of their Liberty tables.

A type 1 gate precharges while P1 is high (t1), evaluates while P2 alone is high (t2) and holds its output through t3 and t4. A type 3 gate does the same with P3 and P4, half a cycle later. The precharge device is diode connected from the phase to Y, and the control device sits at Y, so a held output is cut off from the logic device while its input moves. The precharge device is 0.8 um wide and 0.5 um long, the control device 0.3 by 0.13 um and the logic device 0.5 by 0.8 um, and Y carries 1.5 um of extra diffusion (`node_length`). The driver's own share of a dynamic net is then 5.1 fF at tt, against 0.7 fF before (`make swing`, capacitance table). These sizes come from the sizing sweep (`make sizing`, about an hour on six workers, report "Sizing of the four-phase gates"): the long logic device evaluates a 1 at the lowest 1 several times faster per square than a 0.3 um one, and the node capacitance divides the steps that the falling precharge and control phases couple onto a held 1.

fq_nand3_t2 precharges while P2 is high (t1 and t2) and evaluates while P3 alone is high (t3). Its inputs come from type 1 gates and are stable while its output is held, so its control device sits at the bottom, below the three logic devices. The logic and control devices are 0.8 um wide and the precharge device 0.4 um.

The phase cells are static CMOS. fq_ss buffers CLK into SS1 and delays it into SS2 through an interim chain of four inverters with 0.9 um gates. fq_cs_x1 decodes SS1 and SS2 into P1 to P4. Its non-overlap generator is a pair of NOR gates, each of which waits for the other half's driven phase line to fall, so the gaps follow the real load. P1 is P2 while SS2 is still low, and P3 is P4 while SS2 is still high. Each phase driver has two fingers and is sized for about 40 fF, the estimated load of a four-bit slice. The functions in the table are those of the settled outputs, and the Liberty gives them as combinational cells.

`make phases` runs fq_ss driving fq_cs_x1 on their extracted netlists with 40 fF on each phase line, at tt and ss at -40, 25 and 125 C, and measures the gaps, the slot widths and w. A start-up case starts fq_cs_x1 from every state of its six feedback nodes, with CLK low and high, on the schematic netlists. The signoff bench `benches/phases.spice` measures gap23 and gap41 for the specification rows at each signoff corner.

| figure (extracted, 40 fF per phase) | tt -40 C | tt 25 C | ss -40 C | ss 125 C |
|---|---|---|---|---|
| gap23, P2 falling to P3 or P4 rising | 220 ps | 225 ps | 369 ps | 362 ps |
| gap41, P4 falling to P1 or P2 rising | 216 ps | 221 ps | 362 ps | 355 ps |
| w, SS1 rising to SS2 rising | 1.41 ns | 1.68 ns | 1.86 ns | 2.70 ns |
| t1 and t3 | 1.01 and 0.86 ns | 1.27 and 1.10 ns | 1.20 and 1.00 ns | 2.06 and 1.83 ns |
| t2 and t4 | 3.63 and 3.71 ns | 3.36 and 3.45 ns | 8.19 and 8.27 ns | 7.34 and 7.45 ns |

CLK runs at 100 MHz at tt and 50 MHz at ss. These figures are from `make phases` on the cells of this change, whose static cells carry a Metal2 track on every port, and all 128 start-up runs reached the phase sequence within the first cycle. A run of the start-up case on the extracted cells gave the same. Two figures were taken a second way. The signoff bench gives the same gaps as `make phases` (224.80 ps for gap23 at tt 25 C in both), and w agrees with the fq_ss Liberty at tt, whose CLK to SS2 delay less its CLK to SS1 delay at a 50 ps edge and the pin loads of one fq_cs_x1 (7.2 fF on SS1, 10.4 fF on SS2) is 1.673 ns rising and 1.542 ns falling, against 1.676 and 1.545 ns. The plain delay chain makes w shortest at -40 C, where a dynamic stack is slowest, which is why the plan replaces it with a replica of the slowest short-slot evaluate (`phases:w_interim_chain` in `signoff/pending`). The phase outputs of fq_cs_x1 are its Metal1 wires and horizontal Metal2 tracks, not vertical Metal2 pins like the phase pins of the gates, because the cell's own Metal2 tracks run across it.

The other cells of the plan are listed in `signoff/pending` until they are built.

## Slot maps

Each cell folder holds a slot map, `CELL.slots.toml`, beside the netlist. It describes the cell as an Array Cell. `strips` lists the M strips, and each strip lists its N slots by the input that drives them, from the slot next to Y toward the bottom terminal. An unused slot is an empty string, which compaction deletes. `bridges` lists the bridges between strips.

An optional `node_length`, in um along the row, widens the output's diffusion between the precharge gate and the next gate and draws it up to just below the VDD tie, to give Y more capacitance to the substrate. The NWell is cut back over that diffusion and stays at the kit's height at the cell sides, so the cell still abuts kit cells. The cell grows by that length, rounded up to whole sites.

```toml
strips = [["A", "B", "C"]]
bridges = []
```

The placer checks that the netlist's series path from Y holds the same inputs in the same order, with the control device at the end that the gate type gives it, and then draws the slots in that order. It draws one strip and no bridges yet, so a map with more strips or with a bridge is refused.

## Liberty and timing

Each dynamic gate is a latch in Liberty. The enable is the evaluate condition, the preset is the top phase, and the data input is the gate's function and its own state, because an evaluate can only discharge the output. The Liberty files are in `views/lib`, one per corner.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | typical | 1.2 V | 25 C |
| ss | slow | 1.08 V | 125 C |
| ss_m40 | slow | 1.08 V | -40 C |

At ss the logic is slowest cold, so a block must be timed at ss_m40 as well as at tt and ss. Every table has three input slews by three loads (1, 3 and 8 fF). Delays run to the middle of the output's own swing and slews between 20 % and 80 % of it, since a dynamic output never reaches the supply. Inputs are driven at the stated swing below.

| arc or check | related pin | meaning |
|---|---|---|
| preset | top phase | the precharge raises Y |
| falling_edge | top phase | the top phase falling opens the evaluate (types 1 and 3) |
| rising_edge | control phase | the control phase rising opens the evaluate (types 2 and 4) |
| negative_unate | each input | an input that rises while the gate evaluates |
| setup_falling | control phase | a rising input must come this long before the evaluate closes |
| non_seq_setup | opening edge | a falling input must come this long before the evaluate opens |
| hold | control phase falling (types 1 and 3), top phase rising (types 2 and 4) | the input must stay until then |

A gate cannot recover from an input that falls once its evaluate is open, so a static input has to meet the non_seq_setup to the opening edge, and a type 2 input has to hold until the next precharge. The Verilog models keep a discharged output low until the next precharge, and their path delays are the tt Liberty's entries at the middle slew and load.

The Liberty's internal power counts only what VDD and VSS deliver, which for these gates is the coupling of the phase wiring to the rail. The charge that the phases carry into the dynamic nodes is drawn from the phase drivers and is not in Liberty power.

The method, the figures and the second simulations are in the report "Characterisation of the dynamic gates". `signoff` simulates the arcs again. Constraints, energies and the arcs that the configured vectors do not show are compared with second simulations by `make crosscheck`. One comparison fails and stays in, the A capacitance of fq_inv_t1, whose second simulation is 1.44 times the Liberty figure. It is excused only while that ratio lies between 1.35 and 1.55, and it fails the run if it passes again (`crosscheck:inv_a_capacitance` in `signoff/pending`).

`signoff`'s logic check and our characteriser both run each dynamic gate through the `vectors` of its `[[cell]]` entry in `signoff/fq.toml`. `python -m flank_quad.vectors` writes them. Each list starts with a sequence that shows every arc once, in the order of the clocking, and goes on with one clock cycle for every input combination, in a random order from a fixed seed. In each of those cycles the inputs move while the gate precharges, and the output is judged at the evaluate and through the hold that follows. A test rewrites the lists and fails if the configuration differs from them or if a combination never reaches an evaluate.

At ss the logic check fails fq_nand3_t2 in the three states with two inputs high (011, 110 and 101). `signoff` lengthens each vector to 120 ns to fit the cell's slowest arc, so the hold step is read 348 ns after the precharge ends, with the control device on for 120 ns of that time, and by then the held 1 has fallen to 0.32 to 0.44 V at 125 C (signoff stage of the CI run of this change, read from its logic deck). The specification asks for a 200 ns hold, which the NAND3 does not yet meet either (its hold is part of the joint sizing), so both items stand in `signoff/pending`. Before the combinations were added the vectors evaluated the NAND3 only at 000, 111 and 101, and never held a 1 with two inputs high through a whole hold step.

## Static cells

`flank_quad/static_placer.py` draws the static cells from the netlist and a column plan, `CELL.columns.toml`, which lists the gate columns from left to right, each an nMOS and a pMOS on one gate net. The placer picks the source and drain side of every device so that neighbouring columns share diffusion wherever both rows allow it, and leaves a node between two series devices uncontacted when nothing else reads it. Every gate has a contact between the rows and a vertical Metal1 wire, every contacted diffusion node a vertical Metal1 wire, and each signal net with more than one wire gets one horizontal Metal2 track across the cell. Pins are the Metal1 wires and the Metal2 track of the port nets, and a port on a single Metal1 wire gets a short Metal2 track of its own. The first routed block showed why. The router found no access point on the CLK wire of fq_ss or the SS1 wires of fq_cs_x1, because the cell's tracks at 0.42 um pitch leave no room for a via on a 0.16 um wire, so a port is reached on its own track instead. The wires sit at least one via pitch apart, so any wire can take a via on any track, and the placer fails when a net finds no free track.

```toml
columns = [
  ["XIN_N", "XIN_P"],
  ["XSS1_N", "XSS1_P"],
]
```

The plan of the layout flow was to draw these cells with lclayout. `tech/make_lclayout_tech.py` writes the lclayout technology file `tech/sg13g2_lclayout.py` from the kit's rule deck (`make tech`), a test holds the committed file to a fresh copy, and with it lclayout 0.0.18 draws a CMOS inverter and a NAND2 that the kit's DRC passes. It did not make either phase cell. For fq_ss its default placer found no placement in 1200 s, and its SMT placer routed the cell but failed its own LVS, since it puts two 0.9 um gates one two-site pitch apart with no room for the contact between them. For fq_cs_x1 neither placer placed the 40 devices. So the `klayout.db` placer takes both.

The four-phase gates stay with the slot-map placer too. lclayout's default placer stops on the empty pMOS graph of an nMOS-only netlist, a case kept in `tests/cases/lclayout_nmos_only`. Its SMT placer does place and route fq_inv_t1, but it puts every pin on Metal1, has no slot maps and takes 8 sites where our placer takes 5.

## Routed block

`block/` proves the cells in a real block. `make block` takes it through OpenROAD-flow-scripts on the ihp-sg13g2 platform, with our LEF, Liberty and GDS added to the kit's. A 16-bit LFSR and an output register in kit flops run on CLK, and fq_ss and fq_cs_x1 make the four phases from the same CLK. Two fq_inv_t1 gates read LFSR bits and feed fq_nand3_t2, whose output goes through fq_inv_t3 and a third fq_inv_t1 back to its own third input, so every dynamic net has exactly one reader and that reader is a dynamic gate. No port and no kit cell reads a dynamic net.

| port | direction | use |
|---|---|---|
| clk | input | CLK of the kit flops and of fq_ss |
| rst_n | input | asynchronous reset of the kit flops |
| hold | input | holds the LFSR and the output register |
| random[7:0] | output | the LFSR's upper byte, registered |
| parity | output | the LFSR's parity, registered |

The flow's hooks in `block/` do what the four-phase nets need. The phase nets and the dynamic nets are dont_touch, so the resizer never buffers them, and the dynamic nets carry a non-default rule with twice the minimum spacing on every routing layer. Clock tree synthesis is told to skip the phase nets, since `set_cts_config -skip_nets` of this OpenROAD calls an undefined command and the script calls `cts::set_skip_clock_nets` itself. The phase cells take the middle row and the gates the row above it, fixed before global placement, so the dynamic nets stay within a few cells. Signals route on Metal2 to Metal5, so no phase net runs on the Metal1 rails. In the routed DEF the phase nets touch Metal1 only under their vias onto pins. In the routed block only the gates' own nets (their inputs, outputs and phases) cross the gate row.

| figure (`make block` on this change) | value |
|---|---|
| cells, without fill | 115, of which 7 are ours |
| core | 109.44 um by 105.84 um |
| cell area and utilisation | 2165 um2, 19 % |
| flow time, the block stage of CI on 8 cores | 162 s |

`signoff`'s routed check runs the kit's DRC and LVS on the block's GDS and finds every row cell as now drawn.

### Timing

`block/constraint.sdc` makes each phase line a clock generated at its fq_cs_x1 pin. P1 falls when SS2 rises, so its edges are given as {1 1 3}, a pulse of zero width whose falling edge takes w from the propagated latency through fq_ss, and P3 likewise. `make blocksta` runs OpenSTA on the routed netlist with the flow's parasitics at tt (10 ns), ss and ss_m40 (20 ns). ss_m40 pairs our cold Liberty with the kit's slow 125 C Liberty, since the kit has no slow cold one. Precharge arcs are timed.

OpenSTA 3.1.0 puts the reference edge of a non-sequential check at time 0 of the cycle, wherever the edge lies in the waveform, so for an input launched by a phase edge it measures against the wrong edge. `flank_quad.blocksta` therefore takes the non_seq_setup of every gate input itself. It takes the data from each launching edge and checks it against the first opening edge after it, with the propagated latency of both. OpenSTA's own figure is printed beside it and not used.

| corner | worst setup | worst hold | static input to its opening edge | dynamic input to its opening edge |
|---|---|---|---|---|
| tt | 0.044 ns | 0.285 ns | 2.43 ns | 0.87 ns |
| ss | 0.075 ns | 0.451 ns | 3.53 ns | 1.67 ns |
| ss_m40 | 0.078 ns | 0.451 ns | 2.83 ns | -2.67 ns, listed miss |

These slacks are from the blocksta stage of the CI run of this change.

The worst setup is the latch setup of gate_a, whose static input arrives after P2 opens the latch in Liberty's model and borrows time. The dynamic-input column is gate_back/A every time, which is fq_nand3_t2's output read by fq_inv_t3. At ss -40 C the NAND3 takes 5.03 ns from P3 rising to discharge, and P3 is high for 1.22 ns, so the type 3 gate opens 3.81 ns before its input falls. That is the short-slot failure of the swing bench's NAND3 chain and of finding R11.

That failure stands as a listed miss, bounded by each launching edge that reaches the input with negative slack and a floor under each slack. The floors lie about 5 % below the slacks of the ss_m40 run. A negative slack from any other edge, or one below its floor, fails the run.

| launching edge at gate_back/A, ss_m40 | slack | floor |
|---|---|---|
| P3 rising at gate_nand/P3 | -2.67 ns | -2.80 ns |
| P2 falling at gate_nand/P2, through the NAND3's arc from P2 | -1.64 ns | -1.72 ns |

The runner also expects exactly the path groups clk, p2, p3, p4 and asynchronous, the last holding the reset flops' recovery and removal, and fails a summary that lacks one or has another. P1 opens only the non_seq checks of the type 1 gates, which the runner takes itself, so it has no group of its own.

### Simulation

`make blocksim` simulates the RTL and the routed netlist in Icarus Verilog with our cell models and the kit's, for 200 cycles with `hold` driven from seed 1. The bench reads the ports and the five dynamic nets by name. Each net is compared once a cycle, 9 ns after the rising edge of CLK.

| net | compared with |
|---|---|
| random, parity | the bench's model of the LFSR and the output register |
| dyn_a, dyn_b | the inverse of the LFSR bit that the gate reads, from the same model |
| dyn_c | the inverse of dyn_back as it was read one cycle earlier |
| dyn_nand | the NAND of dyn_a, dyn_b and dyn_c as read in the same cycle |
| dyn_back | the inverse of dyn_nand as read in the same cycle |

The last three gates are held to their own inputs as the simulation sees them, so a gate that misses shows on its own output alone, and the gates it feeds are judged on what they really read. A copy of the block whose gate_c reads dyn_nand in place of dyn_back fails on dyn_c in every cycle (`tests/cases/blocksim`).

Every net but dyn_back agrees in every cycle, in both netlists. dyn_back is a listed miss. In the cell models P3 is high for 1.079 ns and fq_nand3_t2 takes 1.142 ns, so fq_inv_t3 opens its evaluate on a dyn_nand that is still precharged and discharges dyn_back in every cycle. dyn_back therefore reads 0 wherever dyn_nand ends low, which happens in 49 of the 200 cycles at seed 1, in the RTL and the routed netlist alike. The miss is bounded by that count at the bench's seed and cycle count and by its direction, so any other count, or a mismatch that reads 1, fails the run. At another seed or cycle count only the direction is judged.

STA passes the same input at tt by 0.87 ns for two reasons. Its t3 at the pins is 1.24 ns with the block's light phase loads, where the models take their delays at 40 fF, and the Liberty lets the input fall up to 0.86 ns after the opening edge, which the Verilog model does not allow. Both views agree that this input has no margin to spare until w comes from the evaluate replica.

### Coupling

`make coupling` reports, for each dynamic net of the flow's OpenRCX extraction, the share of its capacitance that couples to other signal nets, against the limit of 4.63 %. The limit is the held-1 budget, the 50 mV chain margin over the 1.08 V of ss, which is tighter than the held-0 budget of 0.08 V over 1.2 V (6.67 %).

The check has not measured coupling on the block. The platform's OpenRCX rules give Metal2 to Metal5 coupling only at the minimum spacing of 0.21 um and none from 0.42 um on, so a net at twice the minimum spacing couples nothing by construction, and the capacitance to its neighbours is booked to ground. In the flow's SPEF each of the five dynamic nets has coupling entries to phase lines, LFSR bits or other dynamic nets, and every one of them is exactly 0 fF. The check therefore calls a dynamic net undecided, and fails it, when it has no coupling entry above zero to another signal net. Coupling to a supply does not decide a net either. All five nets of fq_block are undecided, and they stand as a listed miss that names exactly those five nets, excuses only the undecided result and cites `block:coupling_rules` in `signoff/pending`. A listed net that is decided fails as a stale listing, and one above the limit fails as before.

The report "Coupling of the routed block's dynamic nets" works the shares out from the routed geometry. Priced with OpenRCX's own tables, it comes to 0.92 to 1.03 of OpenRCX's totals on the dynamic nets and 0.94 to 1.15 of its coupling on the kit nets, and it shows that dyn_c, which runs 6.1 um beside p1 at 0.76 um, really couples 12 % to 47 % of its wiring capacitance, depending on how much the layers above and below screen it. Against the whole node, with the driver's own 5.1 fF and the 1.4 fF of the receiver's input, that is roughly 2 % to 8 %, on both sides of the limit. An extraction whose coupling reaches past twice the minimum spacing is needed before the check can decide these nets.

## Physical numbers

| item | value |
|---|---|
| site | CoreSite, 0.48 um by 3.78 um |
| rails | Metal1, 0.44 um wide, VDD at the top and VSS at the bottom, shared by abutment |
| bit pitch | one row, 3.78 um |
| signal pins | Metal1, and in the static cells also each port's Metal2 track |
| phase pins | Metal2, vertical, 0.20 um wide, from 0.30 um to 3.48 um, never on a cell side |
| ties | a ptap1 strip under VSS and an ntap1 strip under VDD in every cell |
| NWell | from 1.75 um to the top of the cell, as in the kit's cells, so the cells abut kit cells in every flip; over a node diffusion it starts at 3.39 um, and at both cell sides it keeps 1.75 um |

The slice height, the slice width and the metals and widths of the phase tracks in a slice are fixed once the first slice (`fq_reg4`) is drawn.

## Stated swing

Every dynamic output is held either below the highest 0 or above the lowest 1, and every dynamic input is driven at those same levels, so the levels close on themselves.

| level | value |
|---|---|
| highest 0 | 0.08 V |
| lowest 1 | 0.45 V |

The two values are given once, as the `levels` of each dynamic cell in `signoff/fq.toml`. The logic check, the characteriser and the swing bench all read them there. They were first fixed from `make swing`, the swing bench on the netlists that `signoff extract` writes, whose figures are in the report "Swing of the type 1 and type 3 inverters". In that run no held low of the type 3 and type 1 chain rose above 4 mV at tt or ss at -40, 25 or 125 C, and the lowest held high was 0.476 V, at ss and -40 C.

We set the highest 0 to 0.08 V rather than the first target of 0.12 V because of the hold row. With the input of a held node at 0.12 V, a probe on the extracted fq_inv_t1 at ss and 125 C held its 1 for only 107 ns, and at 0.08 V for 258 ns, against the 200 ns of the row. The price is a smaller tolerance to coupling from full-swing neighbours, which the routed block has to respect.

With the sizes of the sizing sweep the extracted type 3 and type 1 chain keeps 88 mV at every point, its lowest held high being 0.547 V at ss and -40 C and its highest held low -8 mV (`make swing` on the cells of this change), where the earlier sizes kept 26 mV. We set the levels again from that run and kept them. Raising the lowest 1 toward the chain's 0.547 V, less the 50 mV margin, would speed up every evaluate at the stated level, but the chain with fq_nand3_t2 in t3 still fails at five of its six points, and its inputs sit closest to the lowest 1, so the levels wait until the short slot is settled. A probe on the extracted fq_inv_t1 at ss and 125 C, with its input at 0.08 V, the control phase high, a type 3 receiver and 1 fF of wiring, held its 1 above 0.45 V for 258 ns after precharge and above 0.468 V, which counts the 18 mV step of the falling control phase, for about 233 ns. The earlier sizes held 202 ns to 0.45 V in the same probe, and their control-phase step was 46 mV. The lowest CLK frequency and the Verilog maximum period wait for the hold bench.

## Planted faults

Three faults are planted by `signoff` in a copy of the project, each a patch in `tests/faults`. Each must be caught by the check named.

| fault | patch | caught by |
|---|---|---|
| a type 1 gate fed P2 in place of P1 | type1_fed_p2.patch | logic |
| the precharge device's only contact removed | precharge_contact.patch | lvs |
| the P4 middle stage of fq_cs_x1 fed from ss1_inverted, so P4 no longer waits for P2 to fall | cs_gap.patch | the gap23 row |

## Open items

`signoff/pending` lists every check that cannot pass yet and every cell, study and fault of the plan that is not built yet, each with its reason. CI prints it. The library is not released while it holds a row.

## Repository layout

| path | contents |
|---|---|
| cells/ | one folder per cell with its netlist and, for the four-phase gates, its slot map |
| tech/ | the lclayout technology file and its generator |
| flank_quad/ | the placer, the view writers, the characteriser, its second simulations and the benches |
| views/ | committed LEF, CDL, Liberty and Verilog, checked against freshly built copies |
| benches/ | SPICE decks of probes and hand calculations |
| block/ | the routed block: its RTL, constraints, flow configuration, flow hooks and gate-level bench |
| signoff/ | `fq.toml`, the locked `fq.limits.toml` and `pending` |
| tests/ | pytest tests, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (the planted faults) |
| doc/ | the design review table and short reports |
