# Swing of the type 1 and type 3 inverters

## Chain with fq_nand3_t2 on the real phases

The chain with fq_nand3_t2 now runs on fq_ss driving fq_cs_x1, instantiated from the extracted netlists with REF at the lowest 1, at the block clock that the phases bench gives each point (`benches/block_clocks.toml`). Each phase line carries the 40 fF stand-in of the phases bench and the chain's own gates. Every read is taken at the simulated fall of its reader's control phase in the same run, and the run is split into decks of at most 600 ns, each with one unread bit ahead, since a whole sequence at ss -40 C would outlast the runner's guard. The figures come from `make swing` on the cells of this change with the 24 bits of the shift chain. CI now runs 8 bits of this chain, since it takes about ten times as long on the real phase cells.

| corner | temp (C) | clock (MHz) | t1 (ns) | t2 (ns) | t3 (ns) | t4 (ns) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 33 | 2.69 | 12.07 | 11.91 | 2.77 | 144 | 9 | 0.602 | 0.123 | -63 |
| tt | 25 | 42 | 2.04 | 9.46 | 8.79 | 2.64 | 144 | 9 | 0.608 | 0.120 | -60 |
| tt | 125 | 50 | 1.60 | 7.98 | 6.84 | 2.67 | 144 | 9 | 0.552 | 0.125 | -65 |
| ss | -40 | 15 | 6.27 | 26.39 | 27.82 | 4.73 | 144 | 9 | 0.520 | 0.124 | -64 |
| ss | 25 | 24 | 3.77 | 16.39 | 15.80 | 4.25 | 144 | 5 | 0.531 | 0.078 | -18 |
| ss | 125 | 36 | 2.38 | 10.85 | 9.73 | 3.39 | 144 | 9 | 0.512 | 0.139 | -79 |

The NAND3 itself now has its slot, and its reads are right at every point. Every wrong read is on y1, the first fq_inv_t3, as before. Its P3 is as long as the NAND3's t3, so it precharges far higher than after the sweep's 1.5 ns, and its held 0 is still at 78 to 139 mV when a t4 of 2.6 to 4.7 ns ends. The block clock gives t4 the sweep's type 3 evaluate, which does not hold for a type 3 gate after a long P3, so the miss stays in `signoff/pending` (`swing:nand3_chain`). The fix is a block clock taken with the evaluate after a long precharge, or a type 3 gate sized for it. fq_block's gate_back is the same case, and its Liberty and Verilog, which were characterised after a short precharge, do not see it.

A run of the same chain on the schematic netlists, at the clocks 35, 45, 50, 15, 27 and 40 MHz of a test copy of the clocks file, read 24 wrong values of 144 at every point, all on the NAND3's A input. There a held 1 of about 0.76 V falls to about 0.40 V while the NAND3 evaluates, which the extracted node capacitance prevents. A run on ideal phases at tt 25 C gave the same 0.400 V, so it is the schematic cells and not the bench.

## Results at the joint sizing

The joint sizing sweep (report "Sizing of the four-phase gates") gave fq_inv_t1 and fq_inv_t3 a 0.4/0.5 um precharge device, a 0.3/0.13 um control device, a 0.5/0.8 um logic device and 3.0 um of node diffusion, and fq_nand3_t2 a 0.4/0.3 um precharge device, 0.8/0.3 um logic devices, a 0.96/0.13 um control device and 4.5 um of node diffusion. The levels are a highest 0 of 0.06 V and a lowest 1 of 0.47 V. The bench now runs P1 and P3 with the widths that the sweep names for each point, read from `benches/short_slots.toml`. The shift chain runs at the rated clock with w1 and the P3 width of a block without fq_nand3_t2, and the chain with fq_nand3_t2 at the highest clock that the sweep gives that chain, with its longer w3. The phases are still ideal, with 0.1 ns gaps. These figures come from `make swing` on the netlists that `signoff extract` wrote from the layouts of this change.

| corner | temp (C) | chain | clock (MHz) | w1 (ns) | w3 (ns) | t2 (ns) | t4 (ns) |
|---|---|---|---|---|---|---|---|
| tt | -40 | inverters | 100 | 2.12 | 0.31 | 2.78 | 4.59 |
| tt | -40 | nand3 | 40.3 | 2.12 | 9.45 | 10.18 | 2.86 |
| tt | 25 | inverters | 100 | 1.61 | 0.33 | 3.29 | 4.57 |
| tt | 25 | nand3 | 51.7 | 1.61 | 6.88 | 7.97 | 2.69 |
| tt | 125 | inverters | 100 | 1.30 | 0.38 | 3.60 | 4.52 |
| tt | 125 | nand3 | 61.2 | 1.30 | 5.34 | 6.77 | 2.72 |
| ss | -40 | inverters | 50 | 4.73 | 1.47 | 5.18 | 8.43 |
| ss | -40 | nand3 | 18 | 4.73 | 23.01 | 22.95 | 4.66 |
| ss | 25 | inverters | 50 | 2.79 | 1.11 | 7.12 | 8.79 |
| ss | 25 | nand3 | 30.3 | 2.79 | 12.55 | 13.62 | 3.85 |
| ss | 125 | inverters | 50 | 1.83 | 0.94 | 8.07 | 8.96 |
| ss | 125 | nand3 | 43.9 | 1.83 | 7.85 | 9.46 | 3.44 |

| chain | corner | temp (C) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) | wrong reads by node |
|---|---|---|---|---|---|---|---|---|
| inverters | tt | -40 | 96 | 0 | 0.494 | -0.009 | 24 | none |
| inverters | tt | 25 | 96 | 0 | 0.490 | -0.010 | 20 | none |
| inverters | tt | 125 | 96 | 0 | 0.482 | -0.011 | 12 | none |
| inverters | ss | -40 | 96 | 0 | 0.517 | -0.007 | 47 | none |
| inverters | ss | 25 | 96 | 0 | 0.513 | -0.008 | 43 | none |
| inverters | ss | 125 | 96 | 0 | 0.506 | -0.008 | 36 | none |
| nand3 | tt | -40 | 144 | 0 | 0.597 | 0.057 | 3 | none |
| nand3 | tt | 25 | 144 | 5 | 0.604 | 0.065 | -5 | y1 5 |
| nand3 | tt | 125 | 144 | 5 | 0.591 | 0.074 | -14 | y1 5 |
| nand3 | ss | -40 | 144 | 9 | 0.514 | 0.095 | -35 | y1 9 |
| nand3 | ss | 25 | 144 | 9 | 0.522 | 0.090 | -30 | y1 9 |
| nand3 | ss | 125 | 144 | 9 | 0.522 | 0.092 | -32 | y1 9 |

The shift chain reads no wrong value at any point but keeps 12 to 47 mV of the 50 mV asked, the held highs of the type 3 gates setting it. At tt they precharge for only 0.31 to 0.38 ns, the slot in which the sweep's template reaches the lowest 1 plus 50 mV after its losses, and the extracted chain holds 26 to 38 mV less than that. The NAND3's own reads are right at every point. Every wrong read of its chain is on y1, the first fq_inv_t3, whose 0 stays at 65 to 95 mV at the end of t4. Its P3 is as long as the NAND3's w3, so it precharges far higher than after the 1.5 ns of the sweep's deck, and its evaluate then outlasts a t4 of 2.7 to 4.7 ns. The sweep times every evaluate from a 1.5 ns precharge and cannot see that, and both misses stand in `signoff/pending` (`fq:spec:chain_margin`, `swing:nand3_chain`).

| net | corner | wire (fF) | driver (fF) | receiver gate (fF) | total (fF) | (wire + driver) / receiver |
|---|---|---|---|---|---|---|
| fq_inv_t1 Y to fq_inv_t3 A | tt | 1.00 | 8.64 | 3.12 | 12.76 | 3.09 |
| fq_inv_t1 Y to fq_inv_t3 A | ss | 1.00 | 9.82 | 3.13 | 13.95 | 3.46 |

The sections below give the figures of the earlier cells and levels, as they were measured before the joint sizing, and the bench as it was then, with one 1.5 ns short slot for both P1 and P3.

## The earlier cells

fq_inv_t1 and fq_inv_t3 have the same three devices. The precharge device is diode connected from the phase to Y, the control device sits at Y, and one logic device runs from the control device to the phase.

| device | W (um) | L (um) | reason |
|---|---|---|---|
| precharge | 0.4 | 0.3 | 0.5 um and up lowers the held high through the overlap kick when the precharge phase falls |
| control | 0.3 | 0.13 | its channel charge lands on Y when the control phase falls, and it moved the lowest held high more than any other device |
| logic | 0.5 | 0.3 | the narrowest width, in steps of 0.1 um, that keeps the schematic chain free of errors at ss -40 C |

The stated swing is a highest 0 of 0.08 V and a lowest 1 of 0.45 V. It is given once, as the `levels` of the cells in `signoff/fq.toml`, and the bench reads it from there.

The bench also runs the type 2 gate fq_nand3_t2, so that the short slot t3 is tried on extracted cells. Its precharge device is 0.4/0.3 um, its three logic devices are 0.8/0.3 um and its control device at the bottom is 0.8/0.13 um. The NAND3 has a chain of its own, described in the section "Chain with fq_nand3_t2", and the inverter chain is kept as it was.

## Bench

`flank_quad.swing` drives ngspice, one thread per run and one folder per run. The phases are ideal and nested, as in "flank-quad architecture", section Clocking. Each phase edge is a 50 ps ramp, w is 1.5 ns and both gaps are 0.1 ns, all between 50 % points. Every dynamic net carries a 1 fF wire capacitance plus the gate of its receiver.

- The precharged high is Y once the precharge phase has fully fallen, with A at the highest 0.
- The evaluate time runs from the 50 % fall of the precharge phase, which opens evaluate, to Y falling through the highest 0.
- The chain is type 3, type 1, type 3, type 1 with a type 3 load, at 100 MHz at tt and 50 MHz at ss. Its first input moves like a type 1 output at the stated levels. A fixed-seed sequence of 24 bits gives 96 reads per row, each taken when the reader's evaluate ends. A read is wrong when a 1 lies below the lowest 1 or a 0 above the highest 0. The margin is the least distance of a read from its level.
- The evaluate time of fq_nand3_t2 runs from the 50 % rise of P3, which opens its evaluate, to Y falling through the highest 0. P2 first precharges Y for t1 and t2 at the chain clock, and P3 and P4 then stay high, so that an evaluate longer than t3 still ends inside the run. It is taken at all six chain points, once with A, B and C at the lowest 1 and once with A at the lowest held high that the chain with fq_nand3_t2 delivered to a NAND3 input at that point.

The bench builds every chain from the type sequencing of the architecture (a type 1 gate drives types 2 and 3, a type 2 gate drives type 3, a type 3 gate drives types 4 and 1) and refuses a chain that breaks it. Before a chain runs, each of its reads is checked against the phases alone. The reader must stop evaluating at the read, and the driver must not have precharged or evaluated again since it formed the bit.

## Results with the first sized cells

The sizing sweep (report "Sizing of the four-phase gates") gave fq_inv_t1 and fq_inv_t3 a 0.8/0.5 um precharge device, a 0.3/0.13 um control device, a 0.5/0.8 um logic device and 1.5 um of extra diffusion on Y. These figures come from `python -m flank_quad.swing --netlist-dir build/extracted --out build/swing/swing.md --workers 4` on the netlists that `signoff extract` wrote from the layouts committed with the sized cells. fq_nand3_t2 keeps its sizes.

| corner | VDD (V) | temp (C) | clock (MHz) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) | wrong reads by node |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 100 | 96 | 0 | 0.699 | -0.008 | 88 | none |
| tt | 1.2 | 25 | 100 | 96 | 0 | 0.731 | -0.009 | 89 | none |
| tt | 1.2 | 125 | 100 | 96 | 0 | 0.765 | -0.008 | 88 | none |
| ss | 1.08 | -40 | 50 | 96 | 0 | 0.547 | -0.008 | 88 | none |
| ss | 1.08 | 25 | 50 | 96 | 0 | 0.580 | -0.009 | 89 | none |
| ss | 1.08 | 125 | 50 | 96 | 0 | 0.623 | -0.009 | 89 | none |

| corner | VDD (V) | temp (C) | clock (MHz) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) | wrong reads by node |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 100 | 144 | 51 | 0.186 | 0.639 | -559 | y3 9, y4 9, y5 9, y6 24 |
| tt | 1.2 | 25 | 100 | 144 | 24 | 0.640 | 0.160 | -80 | y3 9, y6 15 |
| tt | 1.2 | 125 | 100 | 144 | 0 | 0.626 | 0.017 | 63 | none |
| ss | 1.08 | -40 | 50 | 144 | 51 | -0.011 | 0.523 | -461 | y3 9, y4 9, y5 9, y6 24 |
| ss | 1.08 | 25 | 50 | 144 | 51 | -0.010 | 0.560 | -480 | y3 9, y4 9, y5 9, y6 24 |
| ss | 1.08 | 125 | 50 | 144 | 24 | 0.560 | 0.156 | -76 | y3 9, y6 15 |

| net | corner | wire (fF) | driver (fF) | receiver gate (fF) | total (fF) | (wire + driver) / receiver |
|---|---|---|---|---|---|---|
| fq_inv_t1 Y to fq_inv_t3 A | tt | 1.00 | 5.09 | 3.11 | 9.20 | 1.96 |
| fq_inv_t3 Y to fq_inv_t1 A | tt | 1.00 | 5.09 | 3.11 | 9.20 | 1.96 |
| fq_inv_t1 Y to fq_inv_t3 A | ss | 1.00 | 5.72 | 3.14 | 9.85 | 2.14 |
| fq_inv_t3 Y to fq_inv_t1 A | ss | 1.00 | 5.72 | 3.14 | 9.85 | 2.14 |

The type 3 and type 1 chain now keeps 88 mV at every point, against 26 mV at ss -40 C before. The driver's own share of the net grew from 0.67 fF to 5.09 fF at tt, mostly the node diffusion, and the ratio of wire and driver to receiver from 1.20 to 1.96. The chain with fq_nand3_t2 reads no wrong value only at tt 125 C. Elsewhere the NAND3 output is not discharged within the 1.5 ns short slot, since the NAND3 evaluates a 1 at the lowest 1 in 2.0 ns at tt 125 C up to 11 ns at ss -40 C, and the larger logic gate of the sized inverter that reads it slows it further.

The sections below give the figures of the earlier sizes, as they were measured before the sweep.

## Results on the extracted netlists with the earlier sizes

These figures come from `python -m flank_quad.swing --netlist-dir build/extracted --out build/swing/swing.md --workers 2`, the command of `make swing` with two workers, on the netlists that `signoff extract` wrote from the layouts of the dynamic cells as committed with this report. CI runs the same bench through `make swing` and prints its tables.

| cell | corner | temp (C) | precharged high (V) | evaluate, A = 0.45 V (ns) | long slot (ns) |
|---|---|---|---|---|---|
| fq_inv_t1, fq_inv_t3 | tt 1.2 V | 25 | 0.730 | 0.734 | 3.40 |
| fq_inv_t1, fq_inv_t3 | ss 1.08 V | 125 | 0.636 | 0.750 | 8.40 |

| corner | temp (C) | clock (MHz) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 100 | 96 | 0 | 0.643 | 0.004 | 76 |
| tt | 25 | 100 | 96 | 0 | 0.683 | 0.003 | 77 |
| tt | 125 | 100 | 96 | 0 | 0.733 | -0.003 | 83 |
| ss | -40 | 50 | 96 | 0 | 0.476 | -0.012 | 26 |
| ss | 25 | 50 | 96 | 0 | 0.521 | -0.007 | 71 |
| ss | 125 | 50 | 96 | 0 | 0.586 | -0.008 | 88 |

The chain reads no wrong value at any corner or temperature. Its margin at ss -40 C is 26 mV, below the 50 mV of the chain_margin row of the specification. That row judges the four-type chain on the real phases, which is not built yet, but on this evidence the cold ss rows will miss with the present sizes. The levels close on themselves: an input at 0.45 V gives held highs of at least 0.476 V after four gates.

The dynamic net from one inverter to the next carries 3.05 fF at tt (1.00 fF wire, 0.67 fF of the driver and 1.39 fF of the receiver's gate), a ratio of wire and driver to receiver of 1.20. This report quoted 3.08 fF and a ratio of 1.17 from an earlier run, 0.03 fF more than the present one.

## Chain with fq_nand3_t2

A type 2 gate evaluates in the short slot t3, which the inverter chain never uses. The second chain takes fq_nand3_t2 in on A.

| position | gate | type | evaluates in | its output is read when |
|---|---|---|---|---|
| source | bench source | moves like type 1 | t2 | P4 falls |
| 1 | fq_inv_t3 | 3 | t4 | P2 falls |
| 2 | fq_inv_t1 | 1 | t2 | P3 falls |
| 3 | fq_nand3_t2 | 2 | t3 | P4 falls |
| 4 | fq_inv_t3 | 3 | t4 | P2 falls |
| 5 | fq_inv_t1 | 1 | t2 | P3 falls |
| 6 | fq_nand3_t2 | 2 | t3 | P4 falls |
| 7 | fq_inv_t3 | 3 | t4 | not read, a load only |

The source moves like a type 1 output, as in the inverter chain, so a type 3 gate takes it first. From there the chain is type 1, type 2, type 3, repeated, and the data passes through a NAND3 once per cycle. Each NAND3 input is read when P3 falls, where the NAND3 stops evaluating, and each NAND3 output when P4 falls, where the type 3 gate after it stops. The same 24 bits give 144 reads per row.

B and C of each NAND3 stand for type 1 outputs that hold a 1. They are driven from one source at the lowest 1, 0.45 V, the weakest 1 that a type 1 output may hold. That source is stiff, so the loss that a floating B or C takes by coupling when the stack under it falls is not in this chain. A probe in "flank-quad architecture", section Voltage levels and sizing, saw that loss fail the gate at its bottom input.

| corner | temp (C) | clock (MHz) | reads | errors | lowest held high (V) | highest held low (V) | margin (mV) | wrong reads by node |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 100 | 144 | 0 | 0.461 | 0.066 | 11 | none |
| tt | 25 | 100 | 144 | 24 | 0.442 | 0.006 | -8 | y2 9, y5 15 |
| tt | 125 | 100 | 144 | 24 | 0.408 | 0.001 | -42 | y2 9, y5 15 |
| ss | -40 | 50 | 144 | 75 | -0.019 | 0.398 | -469 | y2 9, y3 9, y4 9, y5 24, y6 24 |
| ss | 25 | 50 | 144 | 57 | 0.323 | 0.205 | -127 | y2 9, y3 9, y4 9, y5 15, y6 15 |
| ss | 125 | 50 | 144 | 24 | 0.410 | 0.013 | -40 | y2 9, y5 15 |

| corner | temp (C) | evaluate, A B C = 0.45 V (ns) | lowest held high at a NAND3 input (V) | evaluate at that A (ns) | t3 (ns) |
|---|---|---|---|---|---|
| tt 1.2 V | -40 | 2.894 | 0.461 | 2.747 | 1.50 |
| tt 1.2 V | 25 | 1.922 | 0.442 | 1.982 | 1.50 |
| tt 1.2 V | 125 | 1.389 | 0.408 | 1.576 | 1.50 |
| ss 1.08 V | -40 | 8.031 | 0.392 | 17.945 | 1.50 |
| ss 1.08 V | 25 | 3.747 | 0.407 | 5.111 | 1.50 |
| ss 1.08 V | 125 | 2.041 | 0.410 | 2.376 | 1.50 |

Only the row at tt -40 C reads no wrong value, and its margin is 11 mV, set by a NAND3 input at 0.461 V and a NAND3 output at 0.066 V.

At tt 25 C, tt 125 C and ss 125 C the wrong reads are all at the NAND3 inputs. Every 1 that reaches y2 or y5 (9 and 15 of the 24 bits) lies below the lowest 1 when P3 falls, down to 0.408 V, while the NAND3 still discharges its output and nothing wrong reaches y3 or y6. A probe on a copy of the chain deck at tt 125 C found a held 1 on y2 at 0.791 V at the end of t2, 0.687 V once P1 and P2 had fallen and 0.409 V at the end of t3. At tt -40 C the same steps gave 0.677 V, 0.579 V and 0.461 V. Most of the loss therefore comes in t3, while the NAND3 evaluates. Its Y and stack nodes fall under the floating A and pull it down through the gate capacitance, and the faster the evaluate, the further A falls by the read. The type 3 reader of the inverter chain reads at the end of t4 instead, after the edges of its own P3 have lifted the node, and the NAND3 gets no such lift.

At ss 25 C and ss -40 C the NAND3 also fails to discharge its output within t3. Every 0 expected at a NAND3 output is wrong, at up to 0.205 V at ss 25 C and 0.381 V at ss -40 C, and the wrong values at y3 run on through y4 to y6. At ss -40 C the gate fails outright in the 1.5 ns short slot of the ideal phases. The lowest held high of -0.019 V and the margin of -469 mV in that row belong to a 1 at y4 that a wrong 1 at y3 had already discharged.

With A, B and C at the lowest 1 the NAND3 evaluates within t3 only at tt 125 C (1.389 ns). It needs 2.894 ns at tt -40 C and 8.031 ns at ss -40 C, and 17.9 ns at ss -40 C with A at the 0.392 V that the chain delivered. The chain at tt -40 C still reads right 0s at y3 and y6 because they are read at the end of t4, after the type 3 reader's P3 edges and channel have pulled them down. The same probe at tt -40 C found y3 at 0.400 V when P3 fell, and the bench read it at 0.064 V when P4 fell. The single-cell evaluate time is therefore the stricter of the two figures.

## Why the highest 0 is 0.08 V

The first target was 0.12 V. The hold row of the specification asks a precharged node to stay above the lowest 1 for 200 ns at 125 C, with the control device on and the input at the highest 0. A probe on the extracted fq_inv_t1 at ss and 125 C with 4 fF on Y (the hold deck of "Probes of the second review", with only the input level changed) took 107 ns with the input at 0.12 V, 168 ns at 0.10 V, 258 ns at 0.08 V and 390 ns at 0.06 V. Every held low of the chain stays at or below 4 mV, so a highest 0 of 0.08 V still leaves 76 mV of margin on the lows while the hold time clears 200 ns. The hold bench itself is not built yet.

## Schematic run and the sizing sweep

The same bench on the schematic netlists (`python -m flank_quad.swing --netlist-dir cells`) gives a precharged high of 0.747 V at tt and 0.651 V at ss, an evaluate time of 0.761 ns at tt and 0.780 ns at ss with A at 0.45 V, and a lowest held high of 0.452 V at ss -40 C, only 2 mV above the lowest 1. The parasitics of the layout raise the held highs, which is why the extracted chain does better.

The sizes were chosen by running copies of the schematic netlists with other sizes through the chain at a highest 0 of 0.12 V. The script of that sweep was not kept, so the table is a record of that run and is not rebuilt.

| precharge W | control W / L | logic W | tt -40 C | ss -40 C (errors) | ss 25 C | receiver gate (fF) |
|---|---|---|---|---|---|---|
| 0.5 | 0.5 / 0.3 | 0.5 | 0.567 | 0.400 (48) | 0.451 | 1.14 |
| 0.4 | 0.5 / 0.13 | 0.5 | 0.583 | 0.412 (48) | 0.462 | 1.13 |
| 0.4 | 0.3 / 0.3 | 0.5 | 0.615 | 0.443 (15) | 0.491 | 1.13 |
| 0.4 | 0.3 / 0.13 | 0.3 | 0.599 | 0.434 (48) | 0.484 | 0.70 |
| 0.4 | 0.3 / 0.13 | 0.4 | 0.613 | 0.444 (19) | 0.493 | 0.92 |
| 0.3 | 0.3 / 0.13 | 0.5 | 0.629 | 0.452 (0) | 0.500 | 1.13 |
| 0.4 | 0.3 / 0.13 | 0.5 | 0.624 | 0.452 (0) | 0.501 | 1.13 |
| 0.5 | 0.3 / 0.13 | 0.5 | 0.617 | 0.450 (5) | 0.500 | 1.13 |
| 0.4 | 0.3 / 0.13 | 0.7 | 0.638 | 0.464 (0) | 0.511 | 1.57 |
| 0.4 | 0.3 / 0.13 | 0.9 | 0.645 | 0.471 (0) | 0.517 | 2.01 |

A wider logic device raises the held high a little, because its gate adds to the node over which the control device's charge is shared, but it lowers the capacitance ratio that finding R10 of "Design review of the architecture" asks us to keep high. We keep 0.5 um.

A held high ends 80 to 90 mV below its precharged high. At tt 25 C a held y2 ends t1 at 0.82 V and drops to 0.745 V as P1 falls, through the overlap of the precharge device. The fall of P2 takes another 59 mV, the control device's channel charge. While the reader's phase P3 rises and falls in t3, the node rides up by 0.38 V and comes back 77 mV higher. In t4 the reader's channel fills in and the node loses 88 mV by the read. That last step is the gate-channel coupling of finding R10.

## Hand check of the evaluate time

We check the schematic evaluate of fq_inv_t1 at tt 25 C with A at 0.45 V, 0.761 ns, as t = C dV / I.

The current comes from a DC run of the cell at tt 25 C with P1 at 0 V, P2 at 1.2 V, A at 0.45 V and Y swept. The stack current is 2.9 uA at 0.12 V, 3.9 uA at 0.43 V and 4.2 uA at 0.75 V, because the logic device is saturated at 0.45 V. We take the 3.9 uA at mid-swing.

The capacitance comes from the kit's model parameters: an oxide of 2.24 nm (15.4 fF/um², taken as 12 fF/um² in inversion), an overlap of about 0.5 fF per um of width and a bottom junction of about 1 fF/um² on a diffusion 0.34 um long.

| part of Y during evaluate | estimate (fF) |
|---|---|
| wire | 1.0 |
| own junctions and overlaps at Y (precharge source, control drain) | 0.7 |
| n1 (control channel, control source, logic drain, logic overlap) | 1.0 |
| receiver gate, inverted over about 60 % of the swing, plus overlaps | 1.6 |
| total | 4.3 |

With dV = 0.747 V - 0.08 V = 0.667 V, t = 4.3 fF x 0.667 V / 3.9 uA = 0.74 ns, against 0.761 ns from the bench. They agree within 3 %, so a factor of 2 in the bench or its load would show at once. The mid-swing current slightly overstates the current near 0.08 V, which is why the estimate comes out a little short.

## Second look at the other figures

The precharged high was compared with a second simulation, the case 1 deck of "Probes of the second review", which was written apart from the bench. Its reference copy of the extracted fq_inv_t1, with A held at the highest 0 and 3 fF on Y, ends t2 at 0.745 V at tt, after P1 has fallen. The bench gives 0.730 V for the same moment with 1 fF on Y. The heavier load of the probe takes a smaller share of the kick when P1 falls, which accounts for the 15 mV.

The driver's share of the net capacitance, 0.67 fF on the extracted net at tt, matches the 0.7 fF of junctions and overlaps at Y in the hand estimate above. The receiver's gate, 1.39 fF, lies between the 0.5 fF of its overlaps alone and the 2.3 fF of a fully inverted channel with overlaps, as it should for a gate swept from 0.08 V to 0.45 V.

## Misses

| case | figure | against |
|---|---|---|
| extracted chain, ss -40 C, earlier sizes | 26 mV margin | 50 mV of chain_margin |
| schematic chain, ss -40 C | 2 mV margin | 50 mV of chain_margin |
| schematic chain, ss 25 C | 51 mV margin, 1 mV clear | 50 mV of chain_margin |
| extracted chain with fq_nand3_t2, tt -40 C | 11 mV margin | 50 mV of chain_margin |
| extracted chain with fq_nand3_t2, tt 25 C, tt 125 C, ss 125 C | 24 wrong reads of 144, all at the NAND3 inputs | no wrong read, as in chain_errors |
| extracted chain with fq_nand3_t2, ss 25 C | 57 wrong reads of 144, the NAND3 output not discharged | no wrong read, as in chain_errors |
| extracted chain with fq_nand3_t2, ss -40 C | 75 wrong reads of 144, the NAND3 fails in t3 | no wrong read, as in chain_errors |
| fq_nand3_t2 evaluate with A, B and C at 0.45 V | longer than t3 at five of the six points, 8.031 ns at ss -40 C | 1.5 ns of t3 |
| extracted chain with fq_nand3_t2 and the sized inverters | 24 to 51 wrong reads of 144 at every point but tt 125 C | no wrong read, as in chain_errors |

All sources in the decks are B sources on `pwl(time)`. With PWL voltage sources, ngspice 45 sometimes ended a step a rounding error short of a phase edge and stopped with a timestep too small.
