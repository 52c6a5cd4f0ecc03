# flank-quad

flank-quad is a cell library for IHP SG13G2 built on nMOS four-phase dynamic logic and its Array Cell layout, run at 1.2 V. Its cells are meant for pitch-matched register slices in control logic beside RF and analog blocks, where a quiet supply matters more than area. Each gate is made only of `sg13_lv_nmos` devices and is powered from its own clock phase, so it draws no current from VDD.

Every cell starts from a SPICE netlist in `cells/`, written from the four gate types of the plan or, for the phase cells, from its clocking. Our own `klayout.db` placers draw the layout from that netlist and its slot map or column plan. LEF and CDL are written from the layout and the netlist. Our characteriser runs ngspice on the netlists that `signoff extract` writes and gives Liberty at three corners, and the Verilog models take their path delays from it. The kit's DRC and LVS, extraction and the re-simulation of every view are run by `signoff`.

## Getting started

Two commands do all set-up on a fresh machine. Both make a Python environment in `.venv` from `requirements.txt` first.

| command | what it does |
|---|---|
| `make` | builds every cell, extracts it, characterises it, writes its views, runs the second simulations, the swing bench and the phases bench on the extracted netlists, places and routes the block, simulates and times it, checks its coupling, and runs `signoff run signoff/fq.toml` |
| `make test` | runs the tests |

`.ci/run` runs the same steps in stages and prints the time of each. `make update-views` copies freshly built LEF, CDL, Liberty and Verilog over the committed views after a change that moves them. `make vectors` writes the logic vectors of the dynamic gates into `signoff/fq.toml` again after a change of a gate's inputs or of its arc sequence. `make hold` writes the hold bench again after a change of a dynamic cell, its levels or the short slots, and a test fails while the committed bench differs. `make sizing` runs the joint sizing sweep, about an hour on six workers, and writes `benches/short_slots.toml`; it stays out of CI.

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
| fq_inv_t1 | type 1 | Y = !A | A, P1, P2, Y, VDD, VSS | 13 sites, 6.24 um by 3.78 um | 1 dynamic input |
| fq_inv_t3 | type 3 | Y = !A | A, P3, P4, Y, VDD, VSS | 13 sites, 6.24 um by 3.78 um | 1 dynamic input |
| fq_nand3_t2 | type 2 | Y = !(A & B & C) | A, B, C, P2, P3, Y, VDD, VSS | 17 sites, 8.16 um by 3.78 um | none stated, its chain fails |
| fq_ss | static CMOS | SS1 = CLK, SS2 = CLK rising after w1 and falling after w3 | CLK, REF, SS1, SS2, VDD, VSS | 65 sites, 31.20 um by 3.78 um | 60 fF, five fq_cs_x1 |
| fq_cs_x1 | static CMOS | P1 = SS1 & !SS2, P2 = SS1, P3 = !SS1 & SS2, P4 = !SS1 | SS1, SS2, P1, P2, P3, P4, VDD, VSS | 38 sites, 18.24 um by 3.78 um | 100 fF on each phase line |

The fanout limit of a dynamic output comes from its capacitance ratio, the capacitance of the driver's own node and wiring over the gate capacitance of one receiver. The swing bench measures it at 3.09 at tt (3.46 at ss) for one type 1 or type 3 receiver with 1 fF of wiring (`make swing` on the cells of this change). The limit of one dynamic input comes from a probe at the earlier sizes, which added receivers to the chain deck of the swing bench on the extracted cells: with two receivers the chain kept only 22 mV at tt 25 C. It has not been run again at the present sizes. The static cells' limits are the largest loads of their Liberty tables.

A type 1 gate precharges while P1 is high (t1), evaluates while P2 alone is high (t2) and holds its output through t3 and t4. A type 3 gate does the same with P3 and P4, half a cycle later. The precharge device is diode connected from the phase to Y, and the control device sits at Y, so a held output is cut off from the logic device while its input moves. The precharge device is 0.4 um wide and 0.5 um long, the control device 0.3 by 0.13 um and the logic device 0.5 by 0.8 um, and Y carries 3.0 um of extra diffusion (`node_length`), about 8 fF. The driver's own share of a dynamic net is then 8.6 fF at tt (`make swing`, capacitance table). These sizes come from the joint sizing sweep (`make sizing`, report "Sizing of the four-phase gates"), which chooses every gate type's devices and node capacitance together with the two levels and the short slots. The node capacitance buys hold and divides the steps that the falling phases couple onto a held 1, and the long logic device evaluates a 1 at the lowest 1 faster per square than a short one.

fq_nand3_t2 precharges while P2 is high (t1 and t2) and evaluates while P3 alone is high (t3). Its inputs come from type 1 gates and are stable while its output is held, so its control device sits at the bottom, below the three logic devices. The logic devices are 0.8 by 0.3 um, the control device 0.96 by 0.13 um and the precharge device 0.4 by 0.3 um, and Y carries 4.5 um of extra diffusion, about 12 fF, which it needs to hold 200 ns at tt and 125 C. It then takes 23 ns to evaluate at ss -40 C at the lowest 1, so a block that holds it runs at 18 MHz there (see Short slots).

The phase cells are static CMOS. fq_ss buffers CLK into SS1 and makes SS2 from two replicas, described in the next section. fq_cs_x1 decodes SS1 and SS2 into P1 to P4. Its non-overlap generator is a pair of NOR gates, each of which waits for the other half's driven phase line to fall, so the gaps follow the real load. P1 is P2 while SS2 is still low, and P3 is P4 while SS2 is still high. Each phase driver has two fingers and is sized for about 40 fF, the estimated load of a four-bit slice. The functions in the table are those of the settled outputs, and the Liberty gives them as combinational cells.

### Synchronous-signal source

SS2 rises when the slowest work of t1 could be done and falls when the slowest work of t3 could be done, so fq_ss times each edge of SS2 with a replica of the gate that its slot serves. The rising edge of CLK starts a replica of the type 4 inverter's evaluate, which is the slowest t1 work at every point of the joint sizing, three to seven times the type 1 precharge. The falling edge starts a replica of the fq_nand3_t2 stack. Each replica copies the gate's logic devices and control device, with the same widths and lengths, and holds their gates at the lowest 1 on the REF pin. Its node is precharged to VDD by a pMOS while the replica waits, and a detector with a wide nMOS and a narrow pMOS reads it well down its discharge, as the gate's settle runs down to 10 mV. A latch of two NOR gates keeps SS2 between the edges, so SS2 settles within one CLK edge and its width whenever CLK starts, stops or slows.

| part | devices |
|---|---|
| first replica (w1) | logic 0.8/0.3 um, control 0.96/0.13 um, node load 0.65 um long, detector pMOS 0.3/0.13 um |
| third replica (w3) | logic 3 x 0.8/0.3 um, control 0.96/0.13 um, node load 0.85 um long, detector pMOS 0.3/1.0 um |
| start delay | five inverters, four of them loaded with 1.0 um long gates |

`flank_quad/source.py` writes the netlist and the column plan from `cells/fq_ss/fq_ss.source.toml`, which names the gate that the third replica copies. The row cell copies fq_nand3_t2 and so serves any gate of the library. `fq_reg4` will build its own source from the same generator with its LDN inverter, its only t3 gate, so that the slice's clock is not spent on a NAND3 it does not hold. The first replica follows the sizes of the sweep's type 4 template until fq_inv_t4 is drawn.

The decode of fq_cs_x1 takes time from both slots. P1 rises about eight gate delays after SS1 but falls three after SS2, and a plain replica left t1 0.5 ns (tt) to 0.8 ns (ss) short of its own delay in a schematic run. That loss is static CMOS, so it is made up by a CMOS delay of about the same length in front of both replicas, rather than by a larger replica, which would track it the wrong way. The node loads then set the margin over the real gate. It covers the replica's own detector and the difference between a node precharged to VDD and one at its precharged level, and it is stated as the factor below.

REF takes the lowest 1 from outside the cell, 0.47 V as stated in `signoff/fq.toml`. It must be driven from a low-impedance source held at 0.47 V, as it is in every bench. Each CLK edge couples charge from the replicas onto REF, and w1 and w3 follow its level closely, since the replica stacks run near threshold. Its tolerance and its largest source impedance are not characterised, and an ngspice run of fq_block's dynamic loop on the extracted cells failed at the tt block clock with REF fed through 1 Mohm or held 20 mV low. A block beside an analog block can take REF from that block's reference only where the reference is such a source. On average fq_ss draws only gate leakage from REF, 3 to 11 pA over two cycles at the six points (an ngspice run of the extracted fq_ss and fq_cs_x1 at a 10 MHz CLK), but that is not what the source has to supply at an edge. The Liberty gives REF its small-signal capacitance, 8.0 fF at tt, the geometric mean of its capacitance with CLK high and with CLK low. A reference inside the cell was not chosen. A divider from VDD would put the gates 47 mV below the lowest 1 at ss, which slows a stack at -40 C about threefold, and a threshold-referenced one would track the logic device's threshold rather than the fixed level.

`make phases` runs fq_ss driving fq_cs_x1 on their extracted netlists with 40 fF on each phase line, at tt and ss at -40, 25 and 125 C, first at a 10 MHz CLK and then at the block clock of each point. The factors are t1 and t3 at the phase pins over the t1 work and the t3 work of the sizing sweep (`benches/short_slots.toml`).

| point | gap41 | gap23 | w1 | w3 | t1 | t3 | t1 factor | t3 factor |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 216 ps | 220 ps | 3.13 ns | 12.42 ns | 2.73 ns | 11.96 ns | 1.28 | 1.27 |
| tt 25 C | 220 ps | 225 ps | 2.49 ns | 9.30 ns | 2.08 ns | 8.84 ns | 1.29 | 1.28 |
| tt 125 C | 224 ps | 229 ps | 2.06 ns | 7.36 ns | 1.64 ns | 6.89 ns | 1.26 | 1.29 |
| ss -40 C | 362 ps | 369 ps | 7.02 ns | 28.65 ns | 6.35 ns | 27.88 ns | 1.34 | 1.21 |
| ss 25 C | 363 ps | 370 ps | 4.52 ns | 16.64 ns | 3.84 ns | 15.87 ns | 1.38 | 1.26 |
| ss 125 C | 355 ps | 362 ps | 3.11 ns | 10.55 ns | 2.44 ns | 9.80 ns | 1.33 | 1.25 |

w1 runs from SS1 rising to SS2 rising and w3 between their falls. Both factors move by less than 10 % over the six points, where the interim delay chain that the replicas replace made w shortest at -40 C, where a dynamic stack is slowest. The factors cover no device mismatch between a replica and the gate it stands for, since no statistical run has been made (`phases:replica_mismatch` in `signoff/pending`).

The bench then finds the block clock of each point, the highest clock, at most the rated one, at which a block with fq_nand3_t2 fits both halves at a 50 % CLK duty. The first half holds gap41, t1 and the slowest type 1 evaluate, the second gap23, t3 and the slowest type 3 evaluate, both the inverter's settle of the sizing sweep. A run at that clock, rounded down to a whole MHz, must give t1 and t3 their works and t2 and t4 the evaluate, and where the decode leaves t4 short, the point runs again a little slower. `benches/block_clocks.toml` holds the clocks that these runs passed, and `make phases` fails when a committed clock is above what a fresh run reaches.

| point | t1 work | t3 work | evaluate | block clock | t2 there | t4 there |
|---|---|---|---|---|---|---|
| tt -40 C | 2.12 ns | 9.45 ns | 2.70 ns | 33 MHz | 12.06 ns | 2.78 ns |
| tt 25 C | 1.61 ns | 6.88 ns | 2.55 ns | 42 MHz | 9.46 ns | 2.65 ns |
| tt 125 C | 1.30 ns | 5.35 ns | 2.59 ns | 50 MHz | 7.98 ns | 2.68 ns |
| ss -40 C | 4.73 ns | 23.01 ns | 4.33 ns | 15 MHz | 26.39 ns | 4.75 ns |
| ss 25 C | 2.79 ns | 12.55 ns | 3.54 ns | 24 MHz | 16.38 ns | 4.26 ns |
| ss 125 C | 1.83 ns | 7.85 ns | 3.15 ns | 36 MHz | 10.85 ns | 3.40 ns |

The rated clocks are 100 MHz at tt and 50 MHz at ss. The second half binds everywhere, and the first half has time to spare, so a CLK with a longer low time would let the same block run faster. The block's type 3 gate after a P3 this long is slower than the sweep's evaluate, which the swing bench shows (`swing:nand3_chain` in `signoff/pending`), so these clocks are upper bounds until that is settled.

The start-up case starts the pair from each state of the slot latch and replica nodes of fq_ss (`xsource.slot_low`, `slot_high`, `first_node`, `third_node`) with CLK low and high, 32 runs on the schematic netlists at tt 25 C and 33 MHz, and each must reach the phase sequence within three cycles. `make phases-startup` adds every state of fq_cs_x1's six feedback nodes, 158 runs in all. It takes about three CPU hours and stays out of CI.

The signoff bench `benches/phases.spice` is written by `python -m flank_quad.phases --deck` from `signoff/fq.toml`, so that REF takes the stated lowest 1, and it measures gap23 and gap41 at a 10 MHz CLK, which keeps w3 inside CLK low at every corner. Two kinds of figure were taken a second way. w1 and w3 agree with the fq_ss Liberty at tt, whose CLK to SS2 delays less its CLK to SS1 delay at a 0.15 ns slew and 20 fF come to 2.483 ns rising and 9.350 ns falling, against 2.489 and 9.300 ns from the bench at a 50 ps edge and one fq_cs_x1. A separate ngspice deck of the schematic pair, with its own measures and a 2 ps step, gave t1 within 3 ps and t3 within 15 ps of the bench at all six points (11.277 against 11.273 ns for t3 at tt -40 C). The phase outputs of fq_cs_x1 are its Metal1 wires and horizontal Metal2 tracks, not vertical Metal2 pins like the phase pins of the gates, because the cell's own Metal2 tracks run across it.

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

With the 12 fF of the joint sizing, fq_nand3_t2 also passes the logic check at ss in the three states with two inputs high (011, 110 and 101), which it failed with its earlier sizes. `signoff` lengthens each of its vectors to 120 ns to fit the cell's slowest arc, so a held 1 there is read 348 ns after its precharge, with the control device on for 120 ns of that time, and the earlier NAND3 had fallen to 0.32 to 0.44 V by then at 125 C.

## Static cells

`flank_quad/static_placer.py` draws the static cells from the netlist and a column plan, `CELL.columns.toml`, which lists the gate columns from left to right, each an nMOS and a pMOS on one gate net. A column may leave one row empty (`""`), as the replica stacks of fq_ss do, whose nMOS devices have no pMOS partner. An empty row joins any neighbour, so an nMOS stack of single-row columns shares diffusion like full columns, and the gate poly of such a column runs only over its own row up to the gate contact. Where a shared diffusion slot is wider than a long gate's device, the placer spaces the gate further from the slot, so that the slot's diffusion keeps its distance to the bare poly (rule Gat.d). The placer picks the source and drain side of every device so that neighbouring columns share diffusion wherever both rows allow it, and leaves a node between two series devices uncontacted when nothing else reads it. Every gate has a contact between the rows and a vertical Metal1 wire, every contacted diffusion node a vertical Metal1 wire, and each signal net with more than one wire gets one horizontal Metal2 track across the cell. A port's pin is its Metal2 track alone, and a port on a single Metal1 wire gets a short Metal2 track of its own. The first routed block showed why a port needs a track. The router found no access point on the CLK wire of fq_ss or the SS1 wires of fq_cs_x1, because the cell's tracks at 0.42 um pitch leave no room for a via on a 0.16 um wire. The block routed with the replica fq_ss showed why the Metal1 wires are no pins. The router dropped a Via1 onto an SS2 wire 5 nm from the cell's own via to the SS2 track, and the two merged into a via of no legal size, which the kit's DRC of the routed block failed (V1.a, M2.c1). The wires sit at least one via pitch apart, so any wire can take a via on any track, and the placer fails when a net finds no free track.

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
| reference | input, analog | the lowest 1 for the replicas of fq_ss, 0.47 V from a low-impedance source (see Synchronous-signal source) |
| random[7:0] | output | the LFSR's upper byte, registered |
| parity | output | the LFSR's parity, registered |

The flow's hooks in `block/` do what the four-phase nets need. The phase nets and the dynamic nets are dont_touch, so the resizer never buffers them, and the dynamic nets carry a non-default rule with twice the minimum spacing on every routing layer. Clock tree synthesis is told to skip the phase nets, since `set_cts_config -skip_nets` of this OpenROAD calls an undefined command and the script calls `cts::set_skip_clock_nets` itself. The phase cells take the middle row and the gates the row above it, fixed before global placement, so the dynamic nets stay within a few cells. Signals route on Metal2 to Metal5, so no phase net runs on the Metal1 rails. In the routed DEF the phase nets touch Metal1 only under their vias onto pins. In the routed block only the gates' own nets (their inputs, outputs and phases) cross the gate row.

| figure (`make block` on this change) | value |
|---|---|
| cells, without fill | 115, of which 7 are ours |
| core | 109.44 um by 105.84 um |
| cell area and utilisation | 2286 um2, 20 % |
| flow time, `make block` with eight workers | 142 s |

`signoff`'s routed check runs the kit's DRC and LVS on the block's GDS and finds every row cell as now drawn.

### Timing

`block/constraint.sdc` makes each phase line a clock generated at its fq_cs_x1 pin. P1 falls when SS2 rises, so its edges are given as {1 1 3}, a pulse of zero width whose falling edge takes w1 from the propagated latency through fq_ss, and P3 likewise with w3. A block with fq_nand3_t2 does not reach the rated clock (see Short slots), so it is timed and simulated at the block clock that the phases bench writes into `benches/block_clocks.toml` for each corner's point. The flow itself times the block at the clock of tt 25 C.

| corner | rated clock | block clock |
|---|---|---|
| tt, 25 C | 100 MHz | 42 MHz, 23.81 ns |
| ss, 125 C | 50 MHz | 36 MHz, 27.78 ns |
| ss_m40, -40 C | 50 MHz | 15 MHz, 66.67 ns |

`make blocksta` runs OpenSTA on the routed netlist with the flow's parasitics at those three corners. ss_m40 pairs our cold Liberty with the kit's slow 125 C Liberty, since the kit has no slow cold one. Precharge arcs are timed.

OpenSTA 3.1.0 puts the reference edge of a non-sequential check at time 0 of the cycle, wherever the edge lies in the waveform, so for an input launched by a phase edge it measures against the wrong edge. `flank_quad.blocksta` therefore takes the non_seq_setup of every gate input itself. It takes the data from each launching edge and checks it against the first opening edge after it, with the propagated latency of both. OpenSTA's own figure is printed beside it and not used.

| corner | worst setup | worst hold | static input to its opening edge | dynamic input to its opening edge |
|---|---|---|---|---|
| tt | 0.055 ns | 0.289 ns | 3.34 ns | 4.94 ns |
| ss | 0.095 ns | 0.458 ns | 4.06 ns | 6.02 ns |
| ss_m40 | 0.099 ns | 0.458 ns | 7.95 ns | 10.21 ns |

These slacks are from `make blocksta` on the block routed with the cells of this change.

The worst setup is the latch setup of gate_a, whose static input arrives after P2 opens the latch in Liberty's model and borrows time. The worst dynamic input is gate_c/A, which fq_inv_t3 feeds back from the second half. gate_back/A, the NAND3's output read by fq_inv_t3, which failed at every corner while fq_ss had an interim delay chain, now has 7.08 ns at tt, 7.67 ns at ss and 18.87 ns at ss_m40, since P3 stays high for as long as the replica of fq_nand3_t2 takes. No listed miss stands, and any negative slack fails the run.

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

Every net agrees in every cycle, in the RTL and in the routed netlist, at the block clock of tt 25 C (23.81 ns), with the loop read 1 ns before each rising edge of CLK (`make blocksim` on this change). No listed miss stands. At 100 MHz the same RTL reads dyn_back wrong, since the NAND3 then has no time to discharge within P3, and a test keeps that case.

The Verilog models of the dynamic gates let an input fall up to the Liberty's tolerance after the edge that opens the evaluate, as their Liberty does. The model waits that long, 0.99 ns for the tt inverters and 1.83 ns for the tt NAND3, before an input that is high discharges the output, so the simulation and the timing judge a late-falling input the same way. The tolerance was characterised on the circuit, with the output left above the lowest 1.

### Coupling

`make coupling` reports, for each dynamic net of the flow's OpenRCX extraction, the share of its capacitance that couples to other signal nets, against the limit of 4.63 %. The limit is the held-1 budget, the 50 mV chain margin over the 1.08 V of ss, which is tighter than the held-0 budget of 0.06 V over 1.2 V (5.00 %). Below a highest 0 of 0.056 V the held-0 budget would bind. While the block's extraction cannot see coupling past 0.42 um, a highest 0 that low is a risk the check cannot judge.

The platform's OpenRCX rules give Metal2 to Metal5 coupling only at the minimum spacing of 0.21 um and none from 0.42 um on, so a net at twice the minimum spacing couples nothing by construction, and the capacitance to its neighbours is booked to ground. The check therefore calls a dynamic net undecided, and fails it, when it has no coupling entry above zero to another signal net. Coupling to a supply does not decide a net either. In the block routed with the cells of this change, dyn_b and dyn_c have small entries to each other and are within the limit, the worst being dyn_c at 1.13 % (`make coupling`). dyn_a, dyn_nand and dyn_back have only entries of exactly 0 fF, so they stand as a listed miss that names exactly those three nets, excuses only the undecided result and cites `block:coupling_rules` in `signoff/pending`. A listed net that is decided fails as a stale listing, and one above the limit fails as before.

The report "Coupling of the routed block's dynamic nets" works the shares out from the routed geometry. Priced with OpenRCX's own tables, it comes to 0.92 to 1.03 of OpenRCX's totals on the dynamic nets and 0.94 to 1.15 of its coupling on the kit nets, and it shows that dyn_c, which in the block as routed then ran 6.1 um beside p1 at 0.76 um, really couples 12 % to 47 % of its wiring capacitance, depending on how much the layers above and below screen it. Against the whole node, with the driver's own 5.1 fF and the 1.4 fF of the receiver's input, that is roughly 2 % to 8 %, on both sides of the limit. An extraction whose coupling reaches past twice the minimum spacing is needed before the check can decide these nets.

## Physical numbers

| item | value |
|---|---|
| site | CoreSite, 0.48 um by 3.78 um |
| rails | Metal1, 0.44 um wide, VDD at the top and VSS at the bottom, shared by abutment |
| bit pitch | one row, 3.78 um |
| signal pins | Metal1 in the four-phase gates, each port's Metal2 track in the static cells |
| phase pins | Metal2, vertical, 0.20 um wide, from 0.30 um to 3.48 um, never on a cell side |
| ties | a ptap1 strip under VSS and an ntap1 strip under VDD in every cell |
| NWell | from 1.75 um to the top of the cell, as in the kit's cells, so the cells abut kit cells in every flip; over a node diffusion it starts at 3.39 um, and at both cell sides it keeps 1.75 um |

The slice height, the slice width and the metals and widths of the phase tracks in a slice are fixed once the first slice (`fq_reg4`) is drawn.

## Stated swing

Every dynamic output is held either below the highest 0 or above the lowest 1, and every dynamic input is driven at those same levels, so the levels close on themselves.

| level | value |
|---|---|
| highest 0 | 0.06 V |
| lowest 1 | 0.47 V |

The two values are given once, as the `levels` of each dynamic cell in `signoff/fq.toml`. The logic check, the characteriser, the cross-check, the hold bench and the swing bench all read them there. The joint sizing sweep chose them together with the sizes (report "Sizing of the four-phase gates"), from highest 0s of 0.06, 0.07 and 0.08 V and lowest 1s of 0.45, 0.47 and 0.49 V. A lower highest 0 buys hold, since a held input leaks less, and a higher lowest 1 buys evaluate speed but leaves a held 1 less room. The highest 0 stops at 0.06 V because a short-slot gate must pull its node 50 mV below it before its slot closes, and because the held-0 coupling budget binds below 0.056 V.

On the extracted cells the swing bench's type 3 and type 1 chain reads no wrong value at the six points, with a lowest held high of 0.482 V at tt and 125 C and a highest held low of -7 mV, but it keeps only 12 to 47 mV of the 50 mV margin (`make swing` on the cells of this change). The levels are therefore a listed miss of the joint sizing, `sizing:joint_point` in `signoff/pending`, along with the hold at tt.

## Short slots

The sweep also names the short slots that the gates need, at the phase pins, for each corner and temperature. `benches/short_slots.toml` holds them, written by `make sizing`, with the inverters' evaluate, and the swing, hold and phases benches read them there.

| point | w1 (ns) | w3, block with fq_nand3_t2 (ns) | w3, block without it (ns) | highest clock of the NAND3 chain (MHz) |
|---|---|---|---|---|
| tt -40 C | 2.12 | 9.45 | 0.31 | 40.3 |
| tt 25 C | 1.61 | 6.88 | 0.33 | 51.7 |
| tt 125 C | 1.30 | 5.34 | 0.38 | 61.2 |
| ss -40 C | 4.73 | 23.01 | 1.47 | 18.0 |
| ss 25 C | 2.79 | 12.55 | 1.11 | 30.3 |
| ss 125 C | 1.83 | 7.85 | 0.94 | 43.9 |

These are the works. fq_ss gives each slot its work times the factor in the section Synchronous-signal source, 1.21 to 1.38, and the phases bench judges both halves with them. On the sweep's works the register slice, whose only t3 gate is the LDN inverter, fits its rated clock at every point but tt -40 C, where its first half needs 5.05 of 5 ns. With t1 as long as fq_ss's first replica gives, its first half at ss -40 C would need 11.0 of 10 ns, so `fq_reg4`'s own source needs a first replica with less margin (`fq:spec:fmax_ss`). A block that holds fq_nand3_t2 does not reach the rated clock at any point, and the block clocks are in the section Synchronous-signal source.

## Hold

The signoff bench `hold` (`benches/hold.spice`, written by `make hold` from the cell netlists and `signoff/fq.toml`) runs the specification's hold row on every dynamic cell. It finds each cell's precharge device, control device and logic block from its netlist, and every input state in which one off logic device keeps Y from the bottom terminal, which is A = 0 for the inverters and 011, 101 and 110 for fq_nand3_t2. Each cell is precharged once and then holds Y with its control device on, off inputs at the highest 0, on inputs at the lowest 1 and one reader on Y. A second copy drops the control phase 200 ns after the precharge, and the step that this couples onto Y is added to the lowest 1. The figure is the shortest hold over the cells.

| cell | tt, 125 C | ss, 125 C |
|---|---|---|
| fq_inv_t1, fq_inv_t3 | 151.9 ns | 285.6 ns |
| fq_nand3_t2, state 011 | 268.4 ns | 790.0 ns |
| fq_nand3_t2, control device off after the longest w3 | at least 1000 ns | at least 1000 ns |

These figures are from `signoff sim signoff/fq.toml hold` on the cells of this change. The row passes at ss and misses at tt on the inverters, which stands in `signoff/pending` (`fq:spec:hold`). The third figure passes nothing and shows how much a type 2 gate gains once its control device turns off after its slot. `make hold-check` compares the inverters' figure at ss with C times the integral of dV over I(V) from the threshold to Y's start: 284.6 ns against 285.6 ns, within its 5 % tolerance. The lowest CLK frequency and the Verilog maximum period wait for the row to be met.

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
| cells/ | one folder per cell with its netlist and, for the four-phase gates, its slot map; fq_ss also holds the source plan from which its netlist and column plan are written |
| tech/ | the lclayout technology file and its generator |
| flank_quad/ | the placer, the view writers, the characteriser, its second simulations and the benches |
| views/ | committed LEF, CDL, Liberty and Verilog, checked against freshly built copies |
| benches/ | the signoff benches, the short slots of the sizing sweep, the block clocks of the phases bench, and SPICE decks of probes and hand calculations |
| block/ | the routed block: its RTL, constraints, flow configuration, flow hooks and gate-level bench |
| signoff/ | `fq.toml`, the locked `fq.limits.toml` and `pending` |
| tests/ | pytest tests, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (the planted faults) |
| doc/ | the design review table and short reports |
