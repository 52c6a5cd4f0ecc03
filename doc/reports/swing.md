# Swing of the type 1 and type 3 inverters

fq_inv_t1 and fq_inv_t3 have the same three devices. The precharge device is diode connected from the phase to Y, the control device sits at Y, and one logic device runs from the control device to the phase.

| device | W (um) | L (um) | reason |
|---|---|---|---|
| precharge | 0.4 | 0.3 | 0.5 um and up lowers the held high through the overlap kick when the precharge phase falls |
| control | 0.3 | 0.13 | its channel charge lands on Y when the control phase falls, and it moved the lowest held high more than any other device |
| logic | 0.5 | 0.3 | the narrowest width, in steps of 0.1 um, that keeps the schematic chain free of errors at ss -40 C |

The stated swing is a highest 0 of 0.08 V and a lowest 1 of 0.45 V. It is given once, as the `levels` of the cells in `signoff/fq.toml`, and the bench reads it from there.

## Bench

`flank_quad.swing` drives ngspice, one thread per run and one folder per run. The phases are ideal and nested, as in "flank-quad architecture", section Clocking. Each phase edge is a 50 ps ramp, w is 1.5 ns and both gaps are 0.1 ns, all between 50 % points. Every dynamic net carries a 1 fF wire capacitance plus the gate of its receiver.

- The precharged high is Y once the precharge phase has fully fallen, with A at the highest 0.
- The evaluate time runs from the 50 % fall of the precharge phase, which opens evaluate, to Y falling through the highest 0.
- The chain is type 3, type 1, type 3, type 1 with a type 3 load, at 100 MHz at tt and 50 MHz at ss. Its first input moves like a type 1 output at the stated levels. A fixed-seed sequence of 24 bits gives 96 reads per row, each taken when the reader's evaluate ends. A read is wrong when a 1 lies below the lowest 1 or a 0 above the highest 0. The margin is the least distance of a read from its level.

## Results on the extracted netlists

These figures come from `make swing`, which runs `python -m flank_quad.swing --netlist-dir build/extracted` on the netlists that `signoff extract` wrote from the layouts of the cells as committed with this report. CI runs the same bench and prints its table.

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

The dynamic net from one inverter to the next carries 3.08 fF at tt (1.00 fF wire, 0.66 fF of the driver and 1.42 fF of the receiver's gate), a ratio of wire and driver to receiver of 1.17.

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

The driver's share of the net capacitance, 0.66 fF on the extracted net at tt, matches the 0.7 fF of junctions and overlaps at Y in the hand estimate above. The receiver's gate, 1.42 fF, lies between the 0.5 fF of its overlaps alone and the 2.3 fF of a fully inverted channel with overlaps, as it should for a gate swept from 0.08 V to 0.45 V.

## Misses

| case | figure | against |
|---|---|---|
| extracted chain, ss -40 C | 26 mV margin | 50 mV of chain_margin |
| schematic chain, ss -40 C | 2 mV margin | 50 mV of chain_margin |
| schematic chain, ss 25 C | 51 mV margin, 1 mV clear | 50 mV of chain_margin |

All sources in the decks are B sources on `pwl(time)`. With PWL voltage sources, ngspice 45 sometimes ended a step a rounding error short of a phase edge and stopped with a timestep too small.
