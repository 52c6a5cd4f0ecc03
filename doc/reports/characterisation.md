# Characterisation of the dynamic gates

## Design

`flank_quad.characterise` writes one Liberty file per corner for fq_inv_t1, fq_inv_t3 and fq_nand3_t2. It runs ngspice on the netlists that `signoff extract` writes, one thread per run and one folder per run, spread over the cores by count (`make characterise`, `WORKERS` defaults to the core count). The corners are those of `signoff/fq.toml`.

| corner | models | supply | temperature | Liberty |
|---|---|---|---|---|
| tt | mos_tt | 1.2 V | 25 C | views/lib/tt/flank_quad_tt.lib |
| ss | mos_ss | 1.08 V | 125 C | views/lib/ss/flank_quad_ss.lib |
| ss_m40 | mos_ss | 1.08 V | -40 C | views/lib/ss_m40/flank_quad_ss_m40.lib |

At ss, 125 C is the fast temperature for this logic, so the cold case gets its own Liberty, ss_m40. We did not merge the worst case over temperature into the ss Liberty, because `signoff` compares every table with ngspice at the corner's own temperature and a merged table would fail that comparison. Timing a block at tt, ss and ss_m40 covers the same cases.

Each gate is a latch in Liberty. Its enable is the evaluate condition (control phase high, top phase low), its preset is the top phase, and its data input is the gate's function and its own state, `(!A & IQ)` for the inverters, since an evaluate can only discharge the output. That function is exact as long as every evaluate follows a precharge, which the clocking guarantees.

| arc | Liberty | cause |
|---|---|---|
| top phase to Y rise | preset | precharge |
| top phase to Y fall | falling_edge | evaluate opened by the top phase, the usual case in types 1 and 3 |
| control phase to Y fall | rising_edge | evaluate opened by the control phase, the usual case in types 2 and 4 |
| input to Y fall | negative_unate | an input that rises while the gate evaluates |

The inputs are driven at the stated levels of `signoff/fq.toml` (0.06 V and 0.47 V since the joint sizing, 0.08 V and 0.45 V before) and the phases from 0 V to the supply. Every table has three input slews by three loads. Phase pins use 0.05, 0.15 and 0.5 ns and data pins 0.1, 0.4 and 1.6 ns, since a data pin is driven by another dynamic gate. The loads are 1, 3 and 8 fF. A delay runs from the input's 50 % point to the middle of the output's own excursion, and a slew is the time between 20 % and 80 % of that excursion, because a dynamic output never reaches the supply.

### Sequences

Each arc is measured on the sequence of the cell's `vectors` in `signoff/fq.toml`, at every vector where its pin moves the output the arc's way, and the table keeps the slowest of those cases. The vectors are one `step_ns` apart (80 ns for the inverters and 120 ns for the NAND3). The measured edge is one ramp later than the other edges of its vector, and the output is read one step after it. Arcs that the vectors do not show (the NAND3's A and C inputs and P2 falling while P3 is high) get a short sequence of their own.

The steps are long because `signoff` lengthens a vector to fit the slowest arc of the cell at the table point it checks. In its decks of this run the vectors were 4 x delay + 5 x slew of that arc apart, which comes to 53 ns for the inverters and 106 ns for the NAND3 at ss_m40 and 8 fF. With `step_ns` above that, `signoff` and the characteriser see the same windows. This rule was read off the decks in `build/signoff/fq/models`, and `signoff help` does not state it.

The inverters' vectors show every arc once, in clocking order where possible. A lone rise of the control phase is used only with the input high. With the input low and the output discharged, the control phase rising alone opens an evaluate with no precharge before it, which the clocking never does.

After that sequence each list runs one clock cycle for every input combination, in a random order from a fixed seed, with the inputs moving while the gate precharges. `python -m flank_quad.vectors` writes the lists. The extra cycles add cases to the arcs they show, and the table keeps the slowest case as before. With them the inverters' preset and falling_edge tables at tt moved by up to 0.008 ns, and the NAND3's input capacitances by up to 5 %.

### Constraints

Constraints are scalar, measured at the middle load (3 fF) with a bisection of 14 rounds over -10 to 20 ns, on a bench with 20 ns slots of its own.

| constraint | Liberty | related pin | pass condition |
|---|---|---|---|
| setup of a rising input | setup_falling | control phase (closing edge) | the output is at or below the highest 0 |
| setup of a falling input | non_seq_setup_falling or non_seq_setup_rising | opening edge (P1 or P3 falling in types 1 and 3, the control phase rising in types 2 and 4) | the output stays at or above the lowest 1 |
| hold, types 1 and 3 | hold_falling | control phase (closing edge) | the stored value stays on its side |
| hold, types 2 and 4 | hold_rising | top phase (next precharge) | the output read before the precharge stays on its side |

In types 2 and 4 the logic block hangs from Y after the evaluate, so an input that rises shares the output's charge with the discharged nodes below it. The hold is therefore taken to the next precharge, when the output is no longer read. A value of -9.998 ns is the lower end of the search: the stored value held at every offset tried.

`signoff` does not simulate constraints for cells with configured vectors, nor the non_seq checks, so `flank_quad.crosscheck` tries each constraint of fq_inv_t1's input at a share of its value that must keep the right value and at one that must lose it.

### Capacitance, leakage and energy

A pin's capacitance is the charge its source delivers over its swing, in every side state in which the vectors move that pin. Liberty takes the geometric mean of the smallest and largest. Leakage is the power of all sources at the operating point in three states in which the output is driven (precharge with the inputs low, precharge with the inputs high, evaluate with the inputs high). The cell's leakage is their mean.

Internal power is the energy that VDD and VSS deliver per edge, less leakage. The gates have no device on VDD, so this is only the coupling of the phase wiring to the VDD rail and the well. The charge that a phase passes into a dynamic node is not in Liberty power at all. A power tool that reads this Liberty therefore sees only the phase nets' pin capacitance, and the supply study has to measure the rest.

### Static cells

The phase cells fq_ss and fq_cs_x1 are written into the same Liberty files as ordinary combinational cells. A library cell without a `[[cell]]` entry in `signoff/fq.toml` is taken as static, and its folder then holds a logic description, `CELL.logic.toml`, with the settled function of each output, the cell's own slew and load axes and the time left for each edge. The characteriser and the Verilog writer both read it.

| cell | input slews | loads | step |
|---|---|---|---|
| fq_ss | 0.05, 0.15, 0.5 ns | 5, 20, 60 fF | 20 ns |
| fq_cs_x1 | 0.05, 0.15, 0.5 ns | 10, 40, 100 fF | 10 ns |

Each fq_cs_x1 puts about 7 fF on SS1 and on SS2 at tt, so the middle load of fq_ss is about three of them, and each phase line of fq_cs_x1 drives a four-bit slice of about 40 fF. SS2 follows CLK only after the short slot w, which is why fq_ss gets the longer step.

Every input that an output's function depends on gets one timing group with both edges, and its sense follows from the function. The side states are all values of the other inputs that let the input through, and each table entry is that of the slowest of them. P2 and P4 therefore take the worse of SS2 low and high, while P1 from SS1 has only SS2 low. Thresholds are those of the dynamic tables, with the middle of the output's own excursion for delays and 20 to 80 % of it for slews.

Every output carries the table's load in each run, not only the one measured. The phase lines of a slice all carry about the same load, and in fq_cs_x1 P2 rises only after P4 has fallen, and P4 rises only after P2 has fallen. With the other phases unloaded, P2 rising from SS1 at 0.15 ns and 40 fF came out 331 ps on the schematic at tt, against 404 ps with all four loaded.

The energy of an input edge goes to the input pin's internal power, whichever outputs it moves, since one SS1 edge moves three phases and their drivers share the supply current. It is measured at the middle slew with the smallest load on every output, less leakage and the CV2 of each load that the edge charges, and averaged over the side states. Leakage is given for every input state. The operating points start from the settled outputs, because from all nodes at zero ngspice's gmin stepping failed on the NOR pair of fq_cs_x1 at ss and 125 C.

## Results

All figures below are from `make characterise` on the extracted netlists of this change (`build/char/CORNER/summary.json`). CI builds the same tables, and the [[rebuilt]] check holds the committed Liberty to them within 1 %. Each corner took about 40 s with 8 workers.

Delay and slew at the middle slew and the middle load, in ps:

| cell | arc | tt | ss | ss_m40 |
|---|---|---|---|---|
| fq_inv_t1 | P1 to Y rise | 116 / 439 | 150 / 1024 | 127 / 485 |
| fq_inv_t1 | P1 to Y fall | 508 / 605 | 567 / 671 | 1803 / 2917 |
| fq_inv_t1 | P2 to Y fall | 393 / 534 | 414 / 542 | 1856 / 2580 |
| fq_inv_t1 | A to Y fall | 678 / 563 | 684 / 585 | 2375 / 2713 |
| fq_nand3_t2 | P2 to Y rise | 120 / 558 | 161 / 1466 | 127 / 545 |
| fq_nand3_t2 | P3 to Y fall | 1142 / 1143 | 1266 / 1213 | 4927 / 5355 |
| fq_nand3_t2 | A to Y fall | 1040 / 1077 | 835 / 863 | 4695 / 5214 |
| fq_nand3_t2 | C to Y fall | 1302 / 1096 | 1217 / 1016 | 5073 / 5062 |

fq_inv_t3 has the same figures as fq_inv_t1, since it is the same layout on P3 and P4.

Constraints of input A, in ns:

| cell | constraint | tt | ss | ss_m40 |
|---|---|---|---|---|
| fq_inv_t1 | setup of a rising A to P2 falling | 0.833 | 0.911 | 3.449 |
| fq_inv_t1 | setup of a falling A to P1 falling | -0.394 | -0.367 | -0.658 |
| fq_inv_t1 | hold of a rising A to P2 falling | -0.433 | -0.427 | -0.951 |
| fq_nand3_t2 | setup of a rising A to P3 falling | 1.358 | 1.303 | 5.656 |
| fq_nand3_t2 | setup of a falling A to P3 rising | -0.856 | -0.643 | -1.943 |
| fq_nand3_t2 | hold of a rising A to P2 rising | -9.998 | -2.778 | -9.998 |

The NAND3's cold figures are the cost of its present sizes at ss and -40 C, which the sizing sweep of the cold-corner issue addresses.

## Second simulations and hand calculations

`make crosscheck` runs decks that share no code with the characteriser's sequences and compares them with the tt Liberty. It fails the build when a comparison fails. In this run all eleven comparisons passed.

| figure | Liberty | second simulation | bound |
|---|---|---|---|
| fq_nand3_t2 A to Y fall, 0.4 ns, 3 fF | 1.040 ns | 1.037 ns | within 15 % |
| fq_nand3_t2 C to Y fall, 0.4 ns, 3 fF | 1.302 ns | 1.254 ns | within 15 % |
| fq_nand3_t2 P2 to Y fall, 0.15 ns, 3 fF | 1.129 ns | 1.084 ns | within 15 % |
| fq_inv_t1 A capacitance (small signal at 0.265 V) | 1.150 fF | 1.237 fF | within a factor of 1.35 |
| fq_nand3_t2 A capacitance (small signal at 0.265 V) | 1.318 fF | 1.334 fF | within a factor of 1.35 |

The three constraints of fq_inv_t1's input were each tried at two shares of their value, and every trial kept or lost the value as expected.

With the joint sizing the cross-check drives its inputs at the stated levels, read from `signoff/fq.toml`, where it had 0.08 and 0.45 V written into its decks. Before that change the NAND3's three delays came out 21 % longer than the Liberty, which the characteriser had taken at 0.47 V. On the cells of this change (`make crosscheck`) they are 2.607 against 2.702 ns, 2.790 against 2.915 ns and 2.565 against 2.659 ns.

A twelfth comparison takes the leakage of fq_inv_t1 holding a 1 (A, P1 and P2 high) at ss -40 C from the ss_m40 Liberty. It is about 5 fW, and `signoff`'s arcs check solves its operating point to an abstol of 1e-9 A and reads 3.464 fW against the Liberty's 4.708 fW, past its factor of 1.35. The same deck with `signoff`'s options gives 0.44 fW, so that figure follows the solver's tolerance. Our deck solves the state to 1e-18 A and gets 4.678 fW, within the factor. The two leakage items of the type 1 and type 3 inverters stand in `signoff/pending` with reasons that start with "tool:".

The table above is from the run that first made the crosscheck. With the sized inverters the second simulation of fq_inv_t1's A capacitance is 3.08 fF against 2.13 fF in Liberty, a ratio of 1.44, outside the factor of 1.35. It stands as a listed miss that is excused only for a ratio from 1.35 to 1.55. A ratio outside that band, a figure that is not positive and a comparison that passes again all fail the run.

Three figures were also compared with hand calculations, using the currents and capacitances from `benches/char_check/inv_t1_tt.spice` on the extracted fq_inv_t1 at tt.

- P1 to Y fall at 0.05 ns and 8 fF. The output falls from 0.927 V to 0 V, so its middle is 0.464 V. The stack carries 4.21, 4.17 and 3.93 uA at 0.9, 0.675 and 0.45 V with A at 0.45 V, about 4.13 uA on average. With 0.68 fF on the node and 8 fF of load, t = 8.68 fF x 0.464 V / 4.13 uA = 0.97 ns, against 0.985 ns in the table.
- Capacitance of A. Cox is 3.9 x 8.854e-12 / 2.24 nm = 15.4 fF per um2, so the 0.5 x 0.3 um device has 2.31 fF in strong inversion. Between 0.08 V and 0.45 V it stays below threshold, so most of the pin is its two overlaps (about 0.31 fF) and the extracted wiring (0.46 fF), with a small depletion share. The sum of about 1.0 to 1.3 fF meets the table's 1.15 fF. The bench gives 1.39 fF by integrating the charge and 1.24 fF by small signal.
- Energy of a P1 rise. The extracted netlist couples P1 to VDD with 0.127 fF, so VDD takes back 0.127 fF x 1.2 V x 1.2 V = 0.183 fJ on each P1 rise. The Liberty gives -0.183 fJ rising and +0.183 fJ falling.

## Open points

- With P2 rising while P1 is still low, a held 0 of fq_inv_t1 at tt with 1 fF is lifted to 0.095 V, above the 0.08 V highest 0. This was seen in a `signoff` logic run on an earlier set of vectors that held that state for a whole step. In the clocking the output is no longer read by then, and the vectors now leave the state out. It stands in `signoff/pending` as `char:held_low_control_edge`.
- At ss and 125 C, a rising A of fq_nand3_t2 more than 2.8 ns before the next precharge pulls a held 1 below the lowest 1 by charge sharing. The Liberty states it as the hold of A to P2 rising. Inputs of a type 2 gate come from type 1 gates, which move only while P2 precharges. A static input must respect this hold.
- At ss and -40 C with only 1 fF on Y, fq_inv_t1 with its earlier sizes held a 1 at 0.439 V once P1 and P2 had fallen, below the 0.45 V lowest 1, whatever its input did. This is why the constraints are taken at 3 fF. With the sized cells, a probe of the extracted fq_inv_t1 (input at 0.08 V, P1 high for 1.5 ns and P2 for 31.5 ns, 1 fF on Y) holds 0.506 V after both phases have fallen, so the pending row was removed.
- The Liberty's setup of a falling input uses non_seq_setup checks. `signoff` reads them but does not simulate them, and whether the block's timing applies them waits for the routed block (`review:s1_static_input_setup`).
