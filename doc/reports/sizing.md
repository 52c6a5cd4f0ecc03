# Sizing of the four-phase gates

## Design

The sizing is one joint choice of every gate type's devices and node capacitance, the two stated levels (the highest 0 and the lowest 1) and the short-slot widths w1 and w3. Each gate type is a schematic template made only of `sg13_lv_nmos` devices. A node capacitor from Y to VSS stands for the extra diffusion on Y that the placer draws as `node_length`.

| template | stands for | logic block | control device | inputs |
|---|---|---|---|---|
| inverter | fq_inv_t1 and fq_inv_t3 | one device | at Y | A dynamic |
| short_inverter | fq_inv_t4, and beside it the LDN gate fq_inv_t2 of fq_reg4 | one device | at the bottom | A dynamic, LD static for the LDN gate |
| nand3 | fq_nand3_t2 | three devices in series | at the bottom | A, B, C dynamic |
| aoi22 | fq_aoi22_t3 | two strips of two devices | at Y | A1 (LD) and A2 (D) static, B1 (LDN) and B2 (the stored bit) dynamic |
| rotator | a fq_rot8_y strip | eight strips of three selects and one data device | at Y | X[7:0] dynamic, S and SN static |

Static inputs swing between 0 V and VDD, and dynamic inputs move between the stated levels as their driver's output does. The rotator template puts the selects next to the control device, so that a strip that is not selected hides its inner nodes from Y. Its slot map is not settled, and the template stands for one arrangement of it.

w1 and w3 are not chosen but follow from the gates. w1 is the longer of the type 4 inverter's evaluate and the type 1 precharge, and for a block that holds the rotator also the rotator's precharge. w3 of fq_reg4 is the longer of the LDN gate's evaluate and the AOI22's precharge, and w3 of a block with fq_nand3_t2 is the longest of the NAND3's evaluate and the type 3 precharges. Both are widths at the phase pins. `fq_ss` adds its decode and driver delays on top of them.

## How a point is run

`python -m flank_quad.sizing` (`make sizing`) writes each template's netlist from its sizes and runs it on ngspice, one thread per run and one folder per run. Each gate drives its real reader. The inverter drives an inverter of its own sizes, and every other template drives the inverter that was drawn when the sweep was set up (0.8/0.5, 0.3/0.13 and 0.5/0.8 um with 4 fF). Y also carries the wiring of the extracted cell of its type, summed by the net it reaches, and the templates without a layout take the wiring of the drawn cell of their top phase and control place.

Every point runs at six corner points with ideal nested phases, a 1.5 ns short slot, 0.1 ns gaps and 50 ps edges, at the rated clock of its process.

| corner point | models | supply | clock |
|---|---|---|---|
| ss at -40, 25 and 125 C | mos_ss | 1.08 V | 50 MHz |
| tt at -40, 25 and 125 C | mos_tt | 1.2 V | 100 MHz |

Two more runs give the hold at tt and at ss at 125 C.

| figure | definition |
|---|---|
| held high | the lowest V(Y) from the fall of the control phase to the end of the reader's evaluate, after a precharge from a 0, in the worst held state of the template |
| highest held low | the highest V(Y) after an evaluate, up to the next precharge, leaving out the reader's own precharge |
| evaluate | from the edge that opens the evaluate to V(Y) at the highest 0, with the control phase held on for a 30 ns window |
| settle | the same, to the highest 0 less 50 mV. A gate with its control device at Y is credited with the step that its falling control phase puts on a low Y, read 10 ps after that edge. A short-slot gate gets no credit, since its node is still falling when its slot ends |
| precharge | for a gate with its control device at Y, from the rise of its top phase until Y reaches the lowest 1 plus 50 mV plus what the held copy loses after its precharge, with the top phase held on |
| hold | from the fall of the top phase until Y falls below the lowest 1 plus the control-phase step, with the control device on and the inputs in each state in which a strip is cut by one off device, at tt and at ss at 125 C |
| half cycle | gap41 plus w1 plus the longest first-half evaluate, and gap23 plus w3 plus the longest second-half evaluate, with the gaps of the extracted fq_cs_x1 (221 and 225 ps at tt, 362 and 369 ps at ss) |

## Rules

A point is judged by these rules together, each as a slack that is positive when the rule holds, in units of its own limit.

- Every held high stays 50 mV above the lowest 1 at every corner point, and every held low of a long-slot gate 50 mV below the highest 0.
- Every template holds 200 ns at 125 C at tt and at ss.
- fq_reg4 fits each half of its rated clock (5 ns at tt, 10 ns at ss) at every corner point: gap41, w1 and the type 1 inverter's settle in the first half, gap23, w3 and the AOI22's settle in the second.

The register slice takes the inverter, the type 4 inverter and the AOI22 whose slacks, sorted from the worst up, are best, so that a rule that binds every set passes the choice on to the next one. The NAND3 is then the one that meets its own rules and gives the highest clock of a block that holds it beside the rotator strip. The rotator strip is judged by the same rules and reported, but it does not choose the levels, since its arrangement is not settled. The level pair is chosen in the same way from the sets of all pairs.

## Search

The grid is fixed and bounded by count, and it is searched in two stages.

| template | precharge W/L (um) | control W/L (um) | logic W/L (um) | node (fF) | points |
|---|---|---|---|---|---|
| inverter | 0.4/0.5, 0.8/0.5 | 0.3/0.13 | 0.3/0.5, 0.5/0.5, 0.3/0.8, 0.5/0.8 | 4, 6, 8 | 24 |
| short_inverter | 0.4/0.3, 0.8/0.5 | 0.96/0.13 | 0.8/0.3, 0.8/0.5, 0.96/0.5 | 0, 2, 4, 8 | 24 |
| nand3 | 0.4/0.3, 0.8/0.5 | 0.96/0.13 | 0.8/0.3, 0.8/0.5, 0.96/0.5 | 0, 4, 8, 12 | 24 |
| aoi22 | 0.8/0.5 | 0.3/0.13 | 0.5/0.5, 0.8/0.5, 0.5/0.8, 0.8/0.8 | 4, 6, 8 | 12 |
| rotator | 0.8/0.5 | 0.3/0.13 | data 0.5/0.5, 0.5/0.8, selects 0.5/0.13, 0.8/0.13 | 4, 8 | 8 |

The first stage runs all 92 points at a highest 0 of 0.07 V and a lowest 1 of 0.47 V. From each template the points that no other point beats in both its worst own slack and its slowest settle go on, at most three spread along that front (two for the rotator), and the second stage runs those 12 points at every pair of a highest 0 of 0.06, 0.07 or 0.08 V and a lowest 1 of 0.45, 0.47 or 0.49 V. A point that the first stage left out cannot be chosen. The inverter with a 0.8/0.5 um precharge device, 0.5/0.8 um logic and 8 fF, for one, held 25 mV more than the chosen one in the first stage but was not on its front.

The highest 0 starts at 0.06 V. A short-slot gate has to pull Y 50 mV below the highest 0 before its slot ends, with no credit for a control step, and at 0.05 V that is 0 V, which Y never reaches. The held-0 coupling budget sets a floor of 0.056 V as well (design review J2). The lowest 1 stops at 0.49 V, since the held highs of the first stage leave little above 0.47 V plus 50 mV.

The sweep without the type 4 inverter took 45 min on six workers (`python -m flank_quad.sizing`, which `make sizing` runs). The type 4 inverter's runs were added afterwards with `--resume`, which reads the runs of unchanged decks from the work folder and runs only the others, and the figures here come from that last run.

## Result

No point meets every rule. The chosen point has a highest 0 of 0.06 V and a lowest 1 of 0.47 V, and the rule that binds is the AOI22's hold at tt and 125 C, 90 ns against 200 ns. At ss only the AOI22 (177 ns) and the rotator strip (175 ns) hold less than 200 ns.

| template | precharge W/L (um) | control W/L (um) | logic W/L (um) | node (fF) |
|---|---|---|---|---|
| inverter (fq_inv_t1, fq_inv_t3) | 0.4/0.5 | 0.3/0.13 | 0.5/0.8 | 8 |
| short_inverter (fq_inv_t4, fq_inv_t2) | 0.4/0.3 | 0.96/0.13 | 0.8/0.3 | 8 |
| nand3 (fq_nand3_t2) | 0.4/0.3 | 0.96/0.13 | 0.8/0.3 | 12 |
| aoi22 (fq_aoi22_t3) | 0.8/0.5 | 0.3/0.13 | 0.8/0.5 | 6 |
| rotator strip | 0.8/0.5 | 0.3/0.13 | data 0.5/0.5, selects 0.5/0.13 | 4 |

| rule at the chosen point | figure | slack |
|---|---|---|
| AOI22 hold, tt 125 C | 90 ns | -55 % |
| inverter hold, tt 125 C | 161 ns | -20 % |
| AOI22 hold, ss 125 C | 177 ns | -12 % |
| inverter held high, ss -40 C | 48 mV above the lowest 1 | -4 % |
| AOI22 held high, ss -40 C | 49 mV | -3 % |
| AOI22 held low, tt -40 C | 49 mV below the highest 0 | -1 % |
| fq_reg4 half cycle, tt -40 C | 5.05 of 5.00 ns | -1 % |
| fq_reg4 half cycle, ss -40 C | 9.42 of 10.00 ns | +6 % |
| type 4 inverter hold, tt 125 C | 224 ns | +12 % |
| NAND3 hold, tt 125 C | 297 ns | +49 % |

The hold at tt is the lever that binds. At 125 C the tt devices leak about twice as much as the ss devices, and the inverter and the AOI22 hold about half as long at tt as at ss. A template holds longer with more node capacitance, but its evaluate slows in proportion, and the register slice's half cycle at tt -40 C is already full. The AOI22 leaks through both strips in states 0101 and 1010 and pays two devices in series on its evaluate. It holds 30 ns at tt 125 C per ns of its settle at tt -40 C, half of the inverter's 60.

### Short slots and half cycles

| corner | w1 (ns) | w3 fq_reg4 (ns) | fq_reg4 halves (ns) | w1 block (ns) | w3 block (ns) | block halves (ns) | block clock (MHz) |
|---|---|---|---|---|---|---|---|
| ss -40 C | 4.72 | 1.42 | 9.42, 7.00 of 10 | 9.98 | 23.01 | 16.73, 28.59 | 17.5 |
| ss 25 C | 2.79 | 0.93 | 6.68, 5.13 of 10 | 3.49 | 12.55 | 8.40, 16.75 | 29.9 |
| ss 125 C | 1.83 | 0.74 | 5.34, 4.21 of 10 | 1.83 | 7.85 | 5.80, 11.37 | 44.0 |
| tt -40 C | 2.12 | 0.23 | 5.05, 3.45 of 5 | 2.12 | 9.45 | 6.14, 12.67 | 39.5 |
| tt 25 C | 1.60 | 0.24 | 4.38, 3.08 of 5 | 1.60 | 6.88 | 4.89, 9.73 | 51.4 |
| tt 125 C | 1.30 | 0.28 | 4.11, 2.98 of 5 | 1.30 | 5.34 | 4.40, 8.16 | 61.3 |

fq_reg4 fits 50 MHz at every ss point and 100 MHz at tt but at -40 C, where its first half is 1 % too long, so its rated clock at tt -40 C is 99 MHz. The plan expected that a block with fq_nand3_t2 does not reach 100 MHz at tt -40 C under the hold row. It reaches 39.5 MHz there, 60 % short, and 17.5 MHz at ss -40 C, 65 % short of 50 MHz. Holding 200 ns at tt and 125 C takes 12 fF on the NAND3, and the three devices in series at the lowest 1 then need 23 ns at ss -40 C. The faster NAND3 points miss the hold. In the second stage 0.96/0.5 um logic with 8 fF holds 141 ns and settles in 9.4 ns at ss -40 C, and in the first stage 0.8/0.3 um with 8 fF held 191 ns and took 16.4 ns. In the block, w1 is set by the rotator strip's precharge at ss -40 C (9.98 ns), since its selected strip precharges three inner nodes with Y.

`benches/short_slots.toml` holds w1, w3 of the NAND3 chain, w3 of fq_reg4 and the highest clock of the swing bench's chain with fq_nand3_t2 (the block without the rotator and the AOI22) at each point, written by this run.

### Hold of every template

| template | worst state | tt 125 C (ns) | ss 125 C (ns) |
|---|---|---|---|
| inverter | 0 | 161 | 297 |
| type 4 inverter | 0 | 224 | > 400 |
| AOI22 | 0101, 1010 | 90 | 177 |
| NAND3 | 011 | 297 | > 400 |
| rotator strip | selected strip cut by its data device | 164 | 175 |

### Rotator strip

No rotator strip of the grid meets its own rules. At ss -40 C its held high is 32 mV below the lowest 1 and its precharge takes 10 ns, because its selected strip's inner nodes precharge with Y through a diode-connected device. A run of the same decks outside the grid, with 0.5/0.3 and 0.5/0.5 um selects at 0.07 V and 0.47 V, held their highs 41 to 97 mV below the lowest 1 at their worst corner point, worse again, since longer selects add capacitance to the same nodes. The strip's arrangement is to be settled before fq_rot8_y is drawn.

## The drawn cells

fq_inv_t1 and fq_inv_t3 take the inverter's devices, and 8 fF is drawn as 3.0 um of node diffusion. fq_nand3_t2 takes the NAND3's devices and 4.5 um of node diffusion for its 12 fF. The node diffusion gives 2.64 fF per um on the extracted fq_inv_t1 and 2.69 fF per um on fq_nand3_t2, from a charge ramp of Y between 0.07 and 0.47 V at tt on netlists extracted with 0 and 3 um.

## Hand check of the evaluate time

The evaluate of the drawn inverter and NAND3 at ss -40 C is estimated as t = C times the integral of dV over I(V) from the highest 0 to Y at the opening edge. I(V) is a DC sweep of the stack with the control device on and the inputs at the lowest 1, and C the charge of a ramp over the same swing with the inputs at the highest 0 and the reader in the phases of the gate's evaluate slot. The estimate must lie within 15 % of the simulated evaluate.

| gate | levels | Y at opening | C | estimate | simulated | result |
|---|---|---|---|---|---|---|
| inverter, 8 fF | 0.06 V, 0.47 V | 0.570 V | 12.43 fF | 4.02 ns | 4.09 ns | pass |
| NAND3, 12 fF | 0.06 V, 0.47 V | 0.704 V | 14.27 fF | 18.38 ns | 19.49 ns | pass |

The check does not hold for every NAND3. At its earlier sizes with no node capacitor, at 0.08 V and 0.45 V, the estimate came out 26 % short with the reader in the slot's phases and 64 % long with them all low. Y then starts the evaluate at 1.03 V, lifted through the reader's gate as P3 rises, and the reader's gate capacitance changes with its phases, which one C over the swing cannot follow. With 12 fF on Y the node capacitor dominates, and the estimate holds.

## What was not run

The hold of the type 2 and type 4 templates with their control device switched off after the slot, the capture flop's input stage (fq_cap4 is not drawn), and the LDN gate's own hold were not run. The sweep's figures are from templates with one reader and the wiring of the drawn cells, not from the extracted cells.
