# Sizing of the four-phase gates

## Design

Every four-phase gate of the library is one of two templates, each made only of `sg13_lv_nmos` devices, k + 2 of them for k inputs. The inverter template is the gate of types 1 and 3, which differ only in their phases. Its precharge device is diode connected from the top phase to Y, its control device sits at Y and its logic device runs from the control device to the top phase. The NAND3 template is the type 2 gate, with the precharge device, three logic devices in series from Y and the control device at the bottom. A node capacitor from Y to VSS is the third variable. How the layout gives Y that capacitance is decided later, so it is given here in fF.

| template | device | earlier sizes, W/L (um) | swept |
|---|---|---|---|
| inverter (types 1 and 3) | precharge | 0.4/0.3 | W 0.4, 0.8 by L 0.3, 0.5 |
| | control | 0.3/0.13 | W 0.3, 0.6, L 0.13 |
| | logic | 0.5/0.3 | W 0.3, 0.5, 1.0 by L 0.3, 0.5, 0.8 |
| NAND3 (type 2) | precharge | 0.4/0.3 | as the inverter |
| | logic, three in series | 0.8/0.3 | W 0.8, 1.2, 1.6 by L 0.3, 0.5 |
| | control | 0.8/0.13 | W 0.8, 1.6, L 0.13 |
| both | node capacitor | none | 0, 1, 2 and 4 fF |

The earlier sizes are those of the cells when the sweep was set up, with which the extracted type 3 and type 1 chain keeps 26 mV at ss -40 C. The module's tables call them the present sizes. The grid is the full product of these values, 288 inverter points and 192 NAND3 points, each run at five corner points.

## How a point is run

`flank_quad.sizing` writes the two gate netlists of each point from its sizes and runs them on ngspice, one thread per run, one folder per run and a fixed number of workers. The gate under test drives its real receiver. A type 1 inverter drives a type 3 inverter of the same sizes, node capacitor included, and the NAND3 drives a type 3 inverter at the earlier sizes. The nested phases are those of the swing bench, with a short slot of 1.5 ns, gaps of 0.1 ns and 50 ps edges, at the corner's clock. The inputs are driven at the stated levels of `signoff/fq.toml` and move as their driver's output would. An input rises to the lowest 1 when its driver precharges and, for a 0, falls back to the highest 0 when its driver's evaluate opens.

Y also carries the wiring of the extracted cell. The capacitors of every Y piece in the extracted netlist are summed by the net at their other end and kept on that net, so the share that couples to a phase still moves with the phase. The extracted fq_inv_t1 has 0.172 fF on Y, of which 0.117 fF is to P1, and fq_nand3_t2 has 0.161 fF, of which 0.112 fF is to P2.

| corner point | models | supply | temperature | clock | long slot |
|---|---|---|---|---|---|
| ss -40 C | mos_ss | 1.08 V | -40 C | 50 MHz | 8.4 ns |
| ss 25 C | mos_ss | 1.08 V | 25 C | 50 MHz | 8.4 ns |
| ss 125 C | mos_ss | 1.08 V | 125 C | 50 MHz | 8.4 ns |
| tt 25 C | mos_tt | 1.2 V | 25 C | 100 MHz | 3.4 ns |
| ff -40 C | mos_ff | 1.32 V | -40 C | 100 MHz | 3.4 ns |

The fast point uses the kit's mos_ff section at 1.32 V, the supply of the kit's fast standard-cell Liberty at -40 C.

Types 1 and 3 see the same ideal phases half a cycle apart, so the inverter is swept as a type 1 gate only. The earlier sizes were also run as a type 3 gate driving a type 1 gate, and every figure agreed with the type 1 run within 0.1 mV and 1 ps.

### Figures

| figure | definition |
|---|---|
| precharged high | V(Y) once the precharge phase has fully fallen, inputs at the highest 0 |
| held high | the lowest V(Y) from the control phase fully fallen to the end of the reader's evaluate, inputs at the highest 0 |
| highest held low | the highest V(Y) from the start of the falling control phase to the next precharge, after an evaluate at the lowest 1 |
| evaluate time | from the 50 % point of the edge that opens the evaluate to V(Y) at the highest 0, inputs at the lowest 1 |
| hold | at ss 125 C only, the time from the 50 % fall of the precharge phase until V(Y) falls below the lowest 1 plus the control-phase step, with the control phase held high |
| capacitance ratio | the charge that Y takes from the highest 0 to the lowest 1, with the gate holding and its receiver evaluating, over the receiver's own share of it |
| width | the sites that the slot-map placer gives the gate's netlist, with no extra node diffusion |
| chain margin | the least, over the five corner points, of held high less the lowest 1 and of the highest 0 less the highest held low |

Each figure is taken after the worse of the two previous bits. A held high is precharged from a 0, since the previous cycle evaluated, and an evaluate starts from a held 1, which precharges higher. For the NAND3 the held high is also taken with A and B at the lowest 1 and C at the highest 0, the state in which n1 and n2 share charge with Y, and the lower of the two is kept. That state gave the lower held high at every NAND3 point. The hold of the NAND3 is the shortest of the states 000, 011, 101 and 110. State 011 was the shortest at every point, since A is then the only device off, with all of Y across it.

The control-phase step is measured on a second copy whose control phase falls 200 ns after the precharge ends, at the hold row, and is read 0.5 ns after that edge against the copy that stays on. It is taken there because it grows as the node droops.

A held low is lifted while the reader precharges, by up to 0.25 V with the earlier sizes, because the reader's top phase rises under the reader's logic device. That device has its source high then and cannot conduct, so the reader's precharge slot is left out of the highest held low, up to the end of the falling edge that opens the reader's evaluate. The results file gives the lifted level as well.

## Rule

The best point of a template has the largest chain margin among the points that meet all of these:

- it holds for at least 200 ns at ss 125 C,
- it evaluates within its slot at every corner point, the long slot for the inverter and the 1.5 ns short slot for the NAND3,
- its highest held low stays 50 mV or more below the highest 0 at every corner point,
- the placer draws it.

A tie goes to the narrower gate, then to the faster evaluate at ss -40 C. A point meets the chain_margin row when its chain margin is 50 mV or more.

The placer draws one strip with the NWell above it, so no device can be wider than 0.96 um. The inverters with 1.0 um logic devices and every NAND3 with a 1.2 or 1.6 um device are refused. Their figures are in the results file, with their width in sites, but they cannot be the best point.

## Types 1 and 3

The best inverter has a precharge device of 0.8/0.5 um, the control device of 0.3/0.13 um, a logic device of 0.5/0.8 um and 4 fF on Y. It keeps a chain margin of 88 mV, so the 50 mV of the chain_margin row is reached at ss -40 C. Seventeen grid points meet the row and the rule, all of them with 4 fF on Y.

| figure | earlier sizes | earlier sizes with 4 fF | best point |
|---|---|---|---|
| precharge, control, logic W/L (um) | 0.4/0.3, 0.3/0.13, 0.5/0.3 | 0.4/0.3, 0.3/0.13, 0.5/0.3 | 0.8/0.5, 0.3/0.13, 0.5/0.8 |
| node capacitor | none | 4 fF | 4 fF |
| precharged high, ss -40 C | 0.468 V | 0.540 V | 0.566 V |
| held high, ss -40 C | 0.362 V | 0.500 V | 0.540 V |
| held high less the lowest 1, ss -40 C | -88 mV | 50 mV | 90 mV |
| highest 0 less the highest held low, ss -40 C | 111 mV | 90 mV | 89 mV |
| chain margin | -88 mV | 50 mV | 88 mV |
| evaluate, ss -40 C (long slot 8.4 ns) | 2.01 ns | 5.52 ns | 3.78 ns |
| evaluate, tt 25 C (long slot 3.4 ns) | 0.57 ns | 1.35 ns | 2.07 ns |
| evaluate, ff -40 C (long slot 3.4 ns) | 0.46 ns | 1.05 ns | 1.59 ns |
| hold, ss 125 C | 44 ns | 288 ns | 210 ns |
| control-phase step in the hold | 105 mV | 32 mV | 22 mV |
| Y at ss -40 C | 1.78 fF | 5.73 fF | 7.07 fF |
| receiver gate at ss -40 C | 0.90 fF | 0.86 fF | 1.82 fF |
| capacitance ratio | 1.98 | 6.65 | 3.88 |
| width | 5 sites | 5 sites | 7 sites |
| misses | hold, held high at three ss points | none | none |

The held highs at the other corner points of the best point are 0.574 V at ss 25 C, 0.617 V at ss 125 C, 0.725 V at tt and 0.844 V at ff, and its highest held low is -8 to -12 mV everywhere.

Node capacitance is what the earlier sizes lack. Without it, Y is 1.8 fF, and the two falling phase edges take 149 and 103 mV from the held high, because their overlap and channel charge land on a small node. With 4 fF they take 56 and 31 mV, which alone brings the earlier sizes to 50 mV, as well as the hold to 288 ns. The extra capacitance slows the evaluate roughly in proportion, from 2.0 to 5.5 ns at ss -40 C, still inside the 8.4 ns slot.

The devices then add up to another 38 mV. Lengthening the precharge device to 0.5 um raises the precharged high by 14 to 25 mV, and widening it alone does nothing. A longer logic device is stronger per square at a 0.45 V gate (the reverse short-channel effect in "flank-quad architecture", section "Voltage levels and sizing"), so 0.5/0.8 um evaluates faster than 0.5/0.3 um into twice the receiver gate, and that gate adds to the node that takes the control device's charge. The cost is leakage at 125 C, which brings the hold down from 288 to about 200 ns. A 0.6 um control device loses 18 to 62 mV of held high against 0.3 um in every combination, through its own channel charge.

The best point holds only 10 ns longer than the row. Where a larger hold is worth some margin, the front below has 0.4/0.5 um precharge, 0.3/0.5 um logic and 4 fF at 69 mV and 280 ns in six sites.

## Type 2

No NAND3 point meets the rule, so there is no best point for type 2. Not one of the 192 points evaluates within the 1.5 ns short slot at ss -40 C, and only one does at ss 25 C. A held 1 is not the problem. The earlier sizes with 4 fF hold 0.575 V at ss -40 C, 125 mV above the lowest 1. The chain margin of every point is lost to an evaluate that has not finished when its slot closes, which leaves the highest held low at 0.28 to 0.78 V.

| figure | earlier sizes | earlier sizes with 4 fF | fastest drawn point | fastest point |
|---|---|---|---|---|
| precharge, control, logic W/L (um) | 0.4/0.3, 0.8/0.13, 0.8/0.3 | 0.4/0.3, 0.8/0.13, 0.8/0.3 | 0.4/0.3, 0.8/0.13, 0.8/0.5 | 0.4/0.3, 1.6/0.13, 1.6/0.5 |
| node capacitor | none | 4 fF | none | none |
| precharged high, ss -40 C | 0.548 V | 0.602 V | 0.547 V | 0.564 V |
| held high, ss -40 C, state 110 | 0.486 V | 0.575 V | 0.473 V | 0.468 V |
| evaluate, ss -40 C | 6.21 ns | 13.49 ns | 3.42 ns | 2.05 ns |
| evaluate, ss 125 C | 1.62 ns | 3.34 ns | 1.84 ns | 1.29 ns |
| evaluate, tt 25 C | 1.49 ns | 3.15 ns | 1.50 ns | 1.02 ns |
| highest held low, ss -40 C | 0.737 V | 0.684 V | 0.546 V | 0.281 V |
| hold, ss 125 C, state 011 | 120 ns | 242 ns | 78 ns | 42 ns |
| capacitance ratio | 2.50 | 6.94 | 2.50 | 3.35 |
| width | 7 sites | 7 sites | 8 sites | 8 sites, refused |

Sizing cannot close this. A NAND3 trades its hold against its cold evaluate at a nearly fixed ratio. Over the whole grid the hold at ss 125 C is at most 24 times the evaluate at ss -40 C, while 200 ns of hold and an evaluate of 1.5 ns need 133 times. The inverter reaches 76 at most, since a series stack of three pays on the evaluate side only. The four drawn points that hold for 200 ns all take 13.5 to 14.5 ns to evaluate at ss -40 C, which is more than the 10 ns half cycle at 50 MHz.

The levers that the sweep leaves for type 2 are therefore the short slot and the levels, and after them the topology. The short slot w would have to be at least 3.4 ns at ss -40 C for the fastest drawn point, and that point holds 78 ns. The levels move the ratio itself. The best inverter holds 0.540 V at ss -40 C, so the lowest 1 could rise by about 40 mV and keep the chain's 50 mV, and the probes in "flank-quad architecture", section "Voltage levels and sizing", found a 1 at 0.50 V instead of 0.45 V to evaluate 2.9 times faster. The sweep did not vary the levels. A shorter stack is the remaining choice.

## Front

A point is on the front when no other point has at least its chain margin, hold and cold evaluate and no more sites, and is better in one of them. These are the inverter points on the front among those that meet the rule and reach 50 mV. The results file holds the front of all drawn points for both templates.

| precharge W/L (um) | logic W/L (um) | node (fF) | held high ss -40 C (V) | chain margin (mV) | evaluate ss -40 C (ns) | evaluate tt 25 C (ns) | hold ss 125 C (ns) | ratio | sites |
|---|---|---|---|---|---|---|---|---|---|
| 0.8/0.5 | 0.5/0.8 | 4 | 0.540 | 88 | 3.78 | 2.07 | 210 | 3.88 | 7 |
| 0.8/0.5 | 0.5/0.5 | 4 | 0.530 | 80 | 3.69 | 1.50 | 200 | 5.30 | 6 |
| 0.8/0.5 | 0.3/0.8 | 4 | 0.529 | 77 | 5.80 | 2.73 | 265 | 5.81 | 7 |
| 0.4/0.5 | 0.3/0.8 | 4 | 0.523 | 73 | 5.53 | 2.63 | 268 | 5.45 | 7 |
| 0.8/0.3 | 0.5/0.8 | 4 | 0.521 | 71 | 3.60 | 2.02 | 222 | 3.88 | 6 |
| 0.8/0.5 | 0.3/0.5 | 4 | 0.521 | 71 | 5.98 | 2.06 | 261 | 8.19 | 6 |
| 0.4/0.5 | 0.3/0.5 | 4 | 0.519 | 69 | 5.72 | 1.98 | 280 | 7.66 | 6 |
| 0.8/0.3 | 0.5/0.5 | 4 | 0.512 | 61 | 3.53 | 1.47 | 213 | 5.30 | 6 |
| 0.8/0.3 | 0.3/0.8 | 4 | 0.510 | 60 | 5.54 | 2.67 | 291 | 5.81 | 6 |
| 0.4/0.3 | 0.3/0.8 | 4 | 0.505 | 55 | 5.29 | 2.57 | 284 | 5.46 | 6 |
| 0.8/0.3 | 0.3/0.5 | 4 | 0.502 | 52 | 5.73 | 2.01 | 291 | 8.20 | 6 |
| 0.4/0.3 | 0.3/0.5 | 4 | 0.501 | 51 | 5.49 | 1.94 | 297 | 7.66 | 6 |
| 0.8/0.3 | 0.5/0.3 | 4 | 0.501 | 51 | 5.76 | 1.40 | 284 | 7.11 | 5 |
| 0.4/0.3 | 0.5/0.3 | 4 | 0.500 | 50 | 5.52 | 1.35 | 288 | 6.65 | 5 |

Every one of them has the 0.3/0.13 um control device.

## The drawn cells

fq_inv_t1 and fq_inv_t3 take the best point's devices, 0.8/0.5 um precharge, 0.3/0.13 um control and 0.5/0.8 um logic. Its 4 fF of node capacitance is drawn as 1.5 um of extra diffusion on Y (`node_length` in the slot map), with the NWell cut back over it, which makes each cell 10 sites wide. The sweep's width column does not count that diffusion. On the extracted cells the swing bench's type 3 and type 1 chain keeps 88 mV at tt and ss at -40, 25 and 125 C, with a lowest held high of 0.547 V at ss -40 C (CI run of commit 85bbf84, `make swing`). The driver's own share of the net there is 5.09 fF at tt, against 0.67 fF at the earlier sizes.

fq_nand3_t2 keeps its sizes, since no point of the grid works. A trial with 0.96/0.5 um logic devices and a 0.96/0.13 um control device, outside the grid, evaluated faster in the swing chain but let a held 1 at ss and 125 C fall to 0.449 V within the 120 ns step of the logic check, and was dropped.

## Second looks

The evaluate time of each earlier-size gate at ss -40 C was estimated as t = C times the integral of dV / I(V) from the highest 0 to Y at the opening edge. I(V) is a DC sweep of the stack at the same corner, control device on and inputs at the lowest 1. C is the charge that a ramp over the same swing puts on Y, with the control device on, the inputs at the highest 0 and the receiver holding, divided by that swing. The module runs both decks after the sweep.

| gate | Y at the opening edge | C | I at mid-swing | estimate | sweep |
|---|---|---|---|---|---|
| inverter, earlier sizes | 0.473 V | 2.80 fF | 0.583 uA | 1.94 ns | 2.01 ns |
| NAND3, earlier sizes | 0.878 V | 2.70 fF | 0.320 uA | 6.87 ns | 6.21 ns |

The inverter agrees within 4 %. The NAND3 estimate is 11 % long. Its C is an average over a swing that starts at 0.88 V, and much of it sits near the top, where the reader's channel is formed and the stack current is largest, so the average overstates C in the slow end of the swing. A test runs the same check on the inverter and holds the two within 15 %. The module judges every estimate in the same way and fails the run when it lies more than 15 % from the sweep, when C is not positive, or when Y at the opening edge is not above the highest 0, in which case no stack deck is built. The table above comes from the sweep that was run before the module judged its estimates.

The swing bench of "Swing of the type 1 and type 3 inverters" (section "Schematic run and the sizing sweep") keeps a lowest held high of 0.452 V at ss -40 C on the schematic cells at the earlier sizes with 1 fF of wire per net. The sweep's earlier sizes with 1 fF give 0.436 V. The sweep is lower by 16 mV because it takes the lowest level over the whole hold, after a precharge from a 0, where the chain reads each node at the end of its reader's evaluate, and because its wiring couples 0.117 fF of Y to the falling P1.

## Run

```
python -m flank_quad.sizing --extracted build/sizing_extracted --workers 6
```

The sweep was run on the schematic with the wiring capacitance of build/extracted. `build/sizing_extracted` holds the three netlists of build/extracted as `signoff extract signoff/fq.toml` wrote them for the cells at the earlier sizes, because the cells were resized and extracted again while the sweep ran. Without `--extracted` the module reads `build/extracted` and stops with a message when a netlist there is missing. `--family` and `--grid present` limit a run to one template or to the earlier sizes at each node capacitance.

The run made 2888 ngspice runs in 60 minutes on six workers, on a machine shared with other simulations, and wrote `build/sizing/sizing.md` and `build/sizing/sizing.csv`. Every run ended without an error.

## Misses

| case | figure | against |
|---|---|---|
| NAND3, every point | evaluate at ss -40 C of 2.05 ns or more | 1.5 ns short slot |
| NAND3, every point | chain margin below 0 mV | 50 mV of chain_margin |
| NAND3, drawn points that hold 200 ns | evaluate at ss -40 C of 13.5 ns or more | 1.5 ns short slot and a 10 ns half cycle |
| inverter, earlier sizes | chain margin of -88 mV, hold of 44 ns | 50 mV, 200 ns |
| inverter, best point | hold of 210 ns, 10 ns clear | 200 ns |
