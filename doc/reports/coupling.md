# Coupling of the routed block's dynamic nets

## Design

fq_block is a 16-bit LFSR in kit flops that feeds a loop of five four-phase gates, with fq_ss and fq_cs_x1 making the phases. The five dynamic nets dyn_a, dyn_b, dyn_c, dyn_nand and dyn_back carry a non-default rule of twice the minimum spacing on every layer, except on the tapered stubs at the pins. The coupling-share check (`flank_quad.coupling`) reads the OpenRCX SPEF of the routed block and divides each dynamic net's coupling to signal nets by its total capacitance. It finds 0.00 % on all five nets, with totals of 0.71 to 1.37 fF. These are wire figures only, since the SPEF has no pin capacitance.

We compared one of these shares with a hand calculation from the routed geometry, and took a kit net with real coupling as a second case, so that the comparison is not one of two zeros.

The check has therefore not measured coupling on the block. It calls a dynamic net undecided, and fails it, when the net has no coupling entry to another signal net. Coupling to a supply and entries of exactly 0 fF do not count, since they tell us nothing about the neighbours. In the flow's SPEF each of the five nets has entries to p1, p2, p3, lfsr bits or other dynamic nets, every one of them exactly 0, and none to a supply. All five nets of fq_block are therefore undecided, and they stand as a listed miss that cites the pending row `block:coupling_rules`. The miss is bounded. It names exactly these five nets of fq_block and excuses only the undecided result, so a listed net above the limit still fails, and a listed net that gains real coupling fails as a stale listing until the list is narrowed.

## Why OpenRCX gives no coupling

The zero comes from the extraction rules, not from a lack of neighbours. In the platform's OpenRCX rules (`platforms/ihp-sg13g2/rcx_patterns.rules`), the coupling column of Metal2 to Metal5 at 0.2 um width is nonzero only in the 0.21 um row. It is 0 from the 0.42 um row on, and OpenRCX reads a straight line between rows, so coupling fades from about 0.12 fF/um at 0.21 um to nothing at 0.42 um. Metal1 has no coupling at any spacing, and the diagonal tables of Metal1 to Metal5 are zero. A wire crossing above or below only chooses the OVER or UNDER table, whose figures go to ground. With twice the minimum spacing, the dynamic nets' wires keep at least 0.42 um from other nets, so their coupling is 0 by construction. Only a tapered stub at a pin may come closer, and the one such place in this block is taken up below.

OpenRCX does find the neighbours. Its debug listing for dyn_c (`-debug_net_id`) gives p1 at 0.76 um over 1.46 um, p1 and dyn_back at 1.24 um over 4.6 and 5.0 um, and further wires out to 4 um, which is why the SPEF has coupling entries for dyn_c with a value of exactly 0. The capacitance to those neighbours is not lost. The fringe column grows as a neighbour comes closer, from 0.039 fF/um with no neighbour to 0.084 fF/um at 0.42 um on Metal3, so the sidewall capacitance sits in the total and is merely called ground.

Three extractions of the same odb with other settings bear this out. Each ran OpenRCX on the routed odb with the platform's rules, `extract_parasitics -coupling_threshold 0.0001`, and one setting changed, and their SPEFs were not kept.

| extraction | dynamic nets' share |
|---|---|
| `-cc_model 40 -context_depth 10` instead of 10 and 5 | 0.00 % on all five, totals within 5 % |
| `-coupling_threshold` of 0.1 fF (the flow's default) or 1 fF instead of 0.0001 fF | SPEF identical apart from its date, so `make coupling` reads the flow's own `6_final.spef` |
| the kit's `libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules` | 20 % to 47 %, every net above the limit |

The magic-derived rules give coupling at every spacing, but their figures are no better guide. At 0.21 um on Metal3 they give 0.45 fF/um, against 0.12 fF/um in the platform rules and 0.09 to 0.11 fF/um from the field solution below.

## Hand calculation

`benches/coupling_hand.py` takes the routed segments from the odb with their ends extended, as OpenRCX measures them, and leaves out via pads and RECT patches, which OpenRCX's listing also leaves out. It cuts each side of each segment into stretches with one nearest wire of any other net on the same layer within ten tracks, and one context of wires below and above within five layers. For each stretch it reads the RCX table of that layer and context at that spacing, as OpenRCX does. That gives the total, and the coupling as the table sees it.

For the coupling as it physically is, the same stretches are priced two more ways. The plain estimate is the parallel plate of the two sidewalls, ε t / s with the relative permittivity 3.9 of silicon dioxide and t from the tech LEF. The field estimate comes from a finite-difference solution of the cross-section of two 0.2 um Metal3 wires. With full ground planes at the top of Metal2 and the bottom of Metal4 it gives the least coupling, and with the substrate alone it gives the most, so the two runs bracket the real context. The Metal3 cross-section stands for all layers. Wires crossing on the next layer add the plate of their overlap. These estimates are taken as shares of the RCX table's total, since that total holds every sidewall's capacitance. As a check on the total itself, the tech LEF's area and edge capacitance give 1.350 fF for dyn_c.

dyn_c has the most wire of the dynamic nets, 14.6 um on Metal2 to Metal4. The kit net is net38, the one of the most strongly coupled pair in the SPEF (net38 and net4, 1.446 fF) to which that pair is the larger part of its coupling.

| net | figures from | total (fF) | coupled (fF) | share |
|---|---|---|---|---|
| dyn_c | OpenRCX SPEF | 1.366 | 0.000 | 0.00 % |
| dyn_c | hand, RCX table | 1.358 | 0.000 | 0.00 % |
| dyn_c | hand, parallel plate | 1.358 | 0.236 | 17.4 % |
| dyn_c | field, screened to open | 1.358 | 0.158 to 0.633 | 11.7 % to 46.6 % |
| net38 | OpenRCX SPEF | 7.252 | 1.759 | 24.3 % |
| net38 | hand, RCX table | 7.137 | 1.835 | 25.7 % |
| net38 | hand, parallel plate | 7.137 | 2.120 | 29.7 % |
| net38 | field, screened to open | 7.137 | 2.457 to 4.568 | 34.4 % to 64.0 % |

| victim | neighbour | spacing (um) | run (um) | OpenRCX (fF) | RCX table (fF) | parallel plate (fF) | field (fF) |
|---|---|---|---|---|---|---|---|
| net38 | net4 | 0.28 | 26.3 | 1.446 | 1.516 | 1.144 | 1.481 to 2.149 |
| dyn_c | p1 | 0.76 | 6.1 | 0.000 | 0.000 | 0.088 | 0.068 to 0.241 |
| dyn_c | dyn_back | 1.24 | 5.0 | 0.000 | 0.000 | 0.063 | 0.040 to 0.182 |

The run and spacing of each neighbour are summed over both sides, with the nearest spacing shown. Over all 120 routed signal nets, the hand calculation with the RCX table gives between 0.92 and 1.34 of OpenRCX's total (median 0.98) and, on the 76 nets with at least 0.1 fF of coupling, between 0.94 and 1.15 of its coupling (median 1.01). The five dynamic nets lie between 0.92 and 1.03 in total. So the check reads the SPEF correctly, with no factor of 2 anywhere, and OpenRCX applies its tables as written. The only coupling that the hand calculation finds on a dynamic net and OpenRCX does not is 0.010 fF from dyn_a to dyn_b, where a tapered Metal2 stub of dyn_b turns toward dyn_a at 0.33 um. OpenRCX measures dyn_b's vertical stub there at 0.43 um instead.

The check's 0.00 % is therefore right for the rules and wrong for the wires. dyn_c runs 6.1 um beside the phase line p1 at 0.76 um and 5.0 um beside dyn_back at 1.24 um, and the coupling that the platform rules put in ground is 12 % to 47 % of its wire capacitance. The same blind spot lowers net38's coupling, whose neighbours at 0.5 to 0.8 um (25.5 um of clknet_0_clk_regs at 0.515 um among them) count for nothing in OpenRCX. The share of the whole node is several times smaller than these wire shares, because the driver and receiver add several fF that the SPEF leaves out (report "Swing of the type 1 and type 3 inverters", capacitance table). No three-dimensional field solution was run.

## Run

The figures come from the routed block in `build/block/results/ihp-sg13g2/fq_block/base/` (the `6_final.odb` whose MD5 begins with 073e3bb5) and an OpenRCX SPEF of it at a coupling threshold of 0.0001 fF, which is the same as the flow's `6_final.spef` apart from its date.

```
FQ_ODB=build/block/results/ihp-sg13g2/fq_block/base/6_final.odb FQ_SPEF=build/block/results/ihp-sg13g2/fq_block/base/6_final.spef \
  openroad -python -no_splash -exit benches/coupling_hand.py
```

The bench reads the platform's rules from `$FLOW_HOME`.

The bench prints each segment, each side's stretches with their neighbour, table and figures, the crossings, and the summary over every net.
