# Probes of the second review

Four further cases were raised against the plan. We ran one short ngspice probe for each on the extracted fq_inv_t1, with the extracted fq_inv_t3 as its reader where the reader matters. The extracted netlists are the ones that `make extract` writes to `build/extracted`, with all three devices of each cell at W = 0.5 um and L = 0.3 um. The figures below hold for those sizes only.

## Running the decks

Every deck is a plain ngspice deck in `benches/probes` that prints its figures as `name = value`. The decks include the extracted netlists by a path relative to the deck, so the run folder can be anywhere. Each deck ran in its own folder, one thread per run and at most two runs at a time, with this command from the work tree root.

```
repo=$PWD; deck=falling_input_tt
mkdir -p build/probes/$deck && cd build/probes/$deck
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b $repo/benches/probes/$deck.spice
```

| deck | case | corner | run time |
|---|---|---|---|
| falling_input_tt.spice | 1 | tt 1.2 V 25 C | 1.5 s |
| evaluate_temperature_ss.spice | 2 | ss 1.08 V at 125, 25 and -40 C | 1.7 s |
| evaluate_temperature_tt.spice | 2 | tt 1.2 V 25 C | under 1 s |
| coupling_tt.spice | 3 | tt 1.2 V 25 C | 3 s |
| coupling_ss.spice | 3 | ss 1.08 V 125 C | 4 s |
| hold_edge_ss.spice | 4 | ss 1.08 V 125 C | 5 s |

The phases are linear ramps of 50 ps between 0 V and the corner's supply, and every time below is a 50 % point. The short slot w is 1.5 ns and each gap is 0.1 ns. Where a full cycle is run, the clock is 100 MHz at tt and 50 MHz at ss, as in the chain bench. Every probe starts from power-up, so the first precharge is the one measured.

## Case 1, a static input that falls during evaluate

Four copies of fq_inv_t1 share the phases, each with 3 fF on Y and an fq_inv_t3 reader with 1 fF on its output. Two copies are references, with A held at the highest 0 (a stored 1) and at the lowest 1 (a stored 0). In the other two, A is high through t1 and falls in 50 ps centred 0.3 ns after P1 falls. The weak input falls from 0.45 V to 0.12 V, and the full one from 1.2 V to 0 V as a kit flip-flop output would.

| A | Y end of t1 | Y end of t2 | lowest Y in t3, t4 | Y end of t4 | reader output end of t4 | Y after next t1 |
|---|---|---|---|---|---|---|
| 0.12 V held | 0.811 V | 0.750 V | 0.695 V | 0.732 V | 0.000 V | 0.840 V |
| 0.45 V held | 0.811 V | 0.000 V | -0.196 V | -0.110 V | 0.694 V | 0.811 V |
| 0.45 V falling to 0.12 V | 0.811 V | 0.590 V | 0.511 V | 0.549 V | 0.000 V | 0.816 V |
| 1.2 V falling to 0 V | 0.829 V | -0.070 V | -0.329 V | -0.197 V | 0.697 V | 0.811 V |

The case held with the full-swing input. Y is discharged while A is high, ends t2 at -0.07 V, stays at 0 through t3 and t4, and is restored only by the next precharge. The reader therefore sees a 0 and its output rises to 0.70 V, while a latch model with A low at the end of the enable says Y is 1. With the input at the stated levels the failure does not show at tt. Y stays a valid 1, but it loses 160 mV by the end of t2 and its lowest level in t3 and t4 drops from 0.695 V to 0.511 V, 61 mV above the lowest 1. The weak case was not run at ss.

## Case 2, ss Liberty made at the fast temperature

A single fq_inv_t1 with 3 fF on Y is precharged in t1 with A at 0.45 V, and P2 stays high. The evaluate time runs from the 50 % fall of P1 to Y reaching 0.12 V. The ss deck repeats the run at three temperatures.

| corner | temperature | precharged Y | evaluate time |
|---|---|---|---|
| ss 1.08 V | 125 C | 0.728 V | 0.975 ns |
| ss 1.08 V | 25 C | 0.663 V | 1.864 ns |
| ss 1.08 V | -40 C | 0.622 V | 4.011 ns |
| tt 1.2 V | 25 C | 0.828 V | 0.961 ns |

The case held. At ss the evaluate takes 4.11 times as long at -40 C as at 125 C, and 1.91 times as long at 25 C. At 125 C the ss corner is as fast as tt at 25 C, so Liberty made at ss 125 C would state about a quarter of the slowest evaluate. All three ss figures still fit the 8.4 ns of t2 at 50 MHz.

## Case 3, floating dynamic nets coupled to full-swing neighbours

Each copy of fq_inv_t1 carries 3.5 fF of wire and an fq_inv_t3 reader with 1 fF on its output. An ideal aggressor swings the corner's full supply (1.2 V at tt, 1.08 V at ss) in 50 ps, centred 0.5 ns into t3, and reaches Y through Cc. A held 0 has A at 0.45 V and a rising aggressor, and a held 1 has A at 0.12 V and a falling aggressor. A copy without Cc is the reference. The step that 1 fF makes on Y gives the node capacitance without Cc, 5.5 fF for a held 0 and 4.7 fF for a held 1 at both corners. The coupling share below is Cc over that capacitance plus Cc.

The peak of a held 0 and the lowest level of a held 1 are taken from just before the aggressor edge to the end of t4, and the settled value at the end of t4. For a held 1 the lowest level is the value at the end of t4 within 1 mV, so only one column is given.

| Cc | share, held 0 | share, held 1 | tt held 0 peak | tt held 0 end of t4 | tt held 1 lowest | ss held 0 peak | ss held 0 end of t4 | ss held 1 lowest |
|---|---|---|---|---|---|---|---|---|
| none | 0 | 0 | -0.029 V | -0.105 V | 0.735 V | -0.020 V | -0.079 V | 0.626 V |
| 0.25 fF | 0.043 | 0.051 | 0.022 V | -0.052 V | 0.692 V | 0.027 V | -0.038 V | 0.586 V |
| 0.5 fF | 0.083 | 0.097 | 0.069 V | -0.002 V | 0.652 V | 0.069 V | 0.006 V | 0.549 V |
| 1.0 fF | 0.153 | 0.177 | 0.153 V | 0.087 V | 0.579 V | 0.145 V | 0.085 V | 0.482 V |
| 1.5 fF | 0.213 | 0.243 | 0.227 V | 0.164 V | 0.515 V | 0.211 V | 0.153 V | 0.422 V |
| 2.0 fF | 0.265 | 0.300 | 0.291 V | 0.229 V | 0.458 V | 0.268 V | 0.209 V | 0.369 V |

The largest coupling that keeps each level, interpolated linearly between sweep points, is as follows.

| level | tt | ss |
|---|---|---|
| held 0 peak under 0.12 V | 0.80 fF, share 0.126 | 0.83 fF, share 0.131 |
| held 0 at the end of t4 under 0.12 V | 1.22 fF, share 0.180 | 1.26 fF, share 0.185 |
| held 1 above 0.45 V | more than 2.0 fF, share above 0.30 | 1.27 fF, share 0.211 |

The case held. At both corners a held 0 rises above the 0.12 V highest 0 once a full-swing neighbour carries about 13 % of the node capacitance, and at ss a held 1 falls below the 0.45 V lowest 1 at about 21 %. The held 0 starts 20 to 30 mV below VSS, because the P2 falling edge pulls it down, and the aggressor lifts it from there. Whether real routes reach these couplings cannot be shown until the routed block exists.

## Case 4, a hold test that omits the control-phase edge

Copies of fq_inv_t1 with 4 fF on Y, about 5 fF with the cell's own capacitance, are precharged in t1 and then hold a 1 at ss 125 C with A at the 0.12 V highest 0 and P1 low. In the reference copy P2 stays high, which is the hold condition of the plan. In six further copies P2 falls 20 to 120 ns after P1. The step is Y 0.5 ns after the P2 edge against the reference copy at the same moment. Y is precharged to 0.719 V, and with P2 high it falls to 0.45 V in 134.0 ns after P1 falls.

| P2 falls after P1 | Y with P2 high | Y after the edge | step |
|---|---|---|---|
| 20 ns | 0.617 V | 0.554 V | 63 mV |
| 40 ns | 0.585 V | 0.518 V | 67 mV |
| 60 ns | 0.554 V | 0.482 V | 72 mV |
| 80 ns | 0.524 V | 0.447 V | 77 mV |
| 100 ns | 0.496 V | 0.412 V | 83 mV |
| 120 ns | 0.468 V | 0.379 V | 89 mV |

The step grows as the node droops. Once it is included, P2 must fall no later than 78 ns after P1 for Y to stay at or above 0.45 V, interpolated between the 60 ns and 80 ns copies. That is the hold time with the step, against 134 ns without it. After an early edge the node leaks far more slowly, because the control device cuts the logic device off from Y. With the edge at 20 ns Y reaches 0.45 V after 543 ns, and with the edge at 40 ns after 386 ns.

The deck also runs one cycle at the lowest clock the P2-high hold gives, with equal CLK high and low times. The period is 135.6 ns, P2 falls 66 ns after P1, and Y ends t4 at 0.458 V, 8 mV above the lowest 1.

The case held. The P2 falling edge takes 63 to 89 mV from a held 1, and a hold test with P2 high never sees it. With equal CLK high and low times the lowest clock from that test survives by 8 mV, only because the node leaks slowly once P2 is low. When P2 stays high for more than about 78 ns of the window, as with a long CLK high time or a clock stopped high, Y ends below 0.45 V while the P2-high test still passes it up to 134 ns.

## Summary

| case | deck | verdict | key figure |
|---|---|---|---|
| 1, static input falling in t2 | falling_input_tt.spice | held for a full-swing input, not shown at 0.45 V | Y at -0.07 V at the end of t2 and the reader reads 0, while a latch model says 1 |
| 2, ss Liberty at the fast temperature | evaluate_temperature_ss.spice, evaluate_temperature_tt.spice | held | evaluate 4.11 times as long at ss -40 C as at ss 125 C |
| 3, coupling onto floating nets | coupling_tt.spice, coupling_ss.spice | held | a held 0 fails at a coupling share of about 0.13 at both corners |
| 4, hold test without the P2 edge | hold_edge_ss.spice | held | step of 63 to 89 mV, hold with the step 78 ns against 134 ns |

Two side effects showed up that the plan does not state. The P2 falling edge pulls a held 0 below VSS, by 0.2 V with 3 fF on Y and by 0.33 V when a full-swing input has fallen as well. The reader's own P3 edges move a held type 1 output by 0.15 to 0.24 V, about as much as an aggressor of 1 fF. At tt P3 rising lifts a held 1 from 0.70 V to 0.94 V and P3 falling brings it back to 0.73 V, and at ss P3 falling takes it from 0.77 V to 0.63 V.

## Run again with the final sizes

After these probes the cells were resized (precharge 0.4 / 0.3 um, control 0.3 / 0.13 um, logic 0.5 / 0.3 um) and the highest 0 was set to 0.08 V. The six decks were run again unchanged on the new extracted netlists, with the same command. The hold deck was also run with its input source at 0.10, 0.08 and 0.06 V in place of 0.12 V, with nothing else changed.

| case | figure | W 0.5 / L 0.3 | final sizes |
|---|---|---|---|
| 1 | Y at the end of t2, input falling from 0.45 V | 0.590 V | 0.560 V |
| 1 | reader output at the end of t4, full-swing input falling | 0.697 V | 0.651 V |
| 2 | evaluate at ss, 125 C, 25 C and -40 C | 0.975, 1.864, 4.011 ns | 0.758, 1.424, 3.013 ns |
| 2 | cold over hot | 4.11 | 3.98 |
| 3 | node capacitance, held 0 and held 1 | 5.5, 4.7 fF | 6.7, 5.4 fF |
| 3 | held 0 at the end of t4, no coupling, tt | -0.105 V | 0.009 V |
| 3 | largest coupling share with a held 0 under 0.08 V at the end of t4 | not run | 0.048 at tt, 0.055 at ss |
| 3 | largest coupling share with a held 1 above 0.45 V | above 0.30 at tt, 0.21 at ss | above 0.27 at tt, 0.18 at ss |
| 4 | hold with P2 high, input at 0.12 V | 134 ns | 107 ns |
| 4 | step at the P2 falling edge | 63 to 89 mV | 35 to 37 mV |
| 4 | hold with P2 high, input at 0.10, 0.08 and 0.06 V | not run | 168, 258, 390 ns |
| 4 | Y at the end of t4 at the lowest clock from the 0.08 V hold, equal high and low | not run | 0.495 V |

All four verdicts stand. The smaller control device halves the step of case 4, and with it the held 0 no longer goes below VSS, which is why a held 0 now tolerates less coupling. With the input at 0.08 V and the 36 mV step counted, Y reaches 0.486 V about 205 ns after P1 falls, read off the reference copy's decay of 0.76 mV per ns between the 100 ns and 120 ns edges. That is the hold time with the control-phase edge included, just above the 200 ns of the hold row. The hold bench that will judge the row is not built yet.
