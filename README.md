# flank-quad

flank-quad is a cell library for IHP SG13G2 built on nMOS four-phase dynamic logic and its Array Cell layout, run at 1.2 V. Its cells are meant for pitch-matched register slices in control logic beside RF and analog blocks, where a quiet supply matters more than area. Each gate is made only of `sg13_lv_nmos` devices and is powered from its own clock phase, so it draws no current from VDD.

Every cell starts from a SPICE netlist in `cells/`, written from its gate type. Our own `klayout.db` placer draws the layout from that netlist, and the views (LEF, CDL, Verilog) are written from the layout and the netlist. The kit's DRC and LVS, extraction and the re-simulation of every view are run by `signoff`.

## Getting started

Two commands do all set-up on a fresh machine. Both make a Python environment in `.venv` from `requirements.txt` first.

| command | what it does |
|---|---|
| `make` | builds every cell and its views, extracts them, runs the swing bench on the extracted netlists and runs `signoff run signoff/fq.toml` |
| `make test` | runs the tests |

`.ci/run` runs the same steps in stages and prints the time of each.

## Tools

The project needs these tools on the PATH and the kit in `$PDK_ROOT/ihp-sg13g2`.

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction, LEF, abutment, logic and the specification rows |
| ngspice | the swing bench and, later, characterisation |
| Magic, Netgen, KLayout | called by `signoff` |
| Icarus Verilog | the tests of the Verilog models |
| python3 with venv | the placer, view writers and benches |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and the project is not signed off.

## Cells

| cell | type | function | pins | size |
|---|---|---|---|---|
| fq_inv_t1 | type 1 | Y = !A | A, P1, P2, Y, VDD, VSS | 5 sites, 2.40 um by 3.78 um |
| fq_inv_t3 | type 3 | Y = !A | A, P3, P4, Y, VDD, VSS | 5 sites, 2.40 um by 3.78 um |

A type 1 gate precharges while P1 is high (t1), evaluates while P2 alone is high (t2) and holds its output through t3 and t4. A type 3 gate does the same with P3 and P4, half a cycle later. The precharge device is diode connected from the phase to Y, and the control device sits at Y, so a held output is cut off from the logic device while its input moves. All devices are 0.3 um long.

The other cells of the plan are listed in `signoff/pending` until they are built.

## Physical numbers

| item | value |
|---|---|
| site | CoreSite, 0.48 um by 3.78 um |
| rails | Metal1, 0.44 um wide, VDD at the top and VSS at the bottom, shared by abutment |
| bit pitch | one row, 3.78 um |
| signal pins | Metal1 |
| phase pins | Metal2, vertical, 0.20 um wide, from 0.30 um to 3.48 um, never on a cell side |
| ties | a ptap1 strip under VSS and an ntap1 strip under VDD in every cell |
| NWell | from 1.75 um to the top of the cell, as in the kit's cells, so the cells abut kit cells in every flip |

The slice height, the slice width and the metals and widths of the phase tracks in a slice are fixed once the first slice (`fq_reg4`) is drawn.

## Stated swing

Every dynamic output is held either below the highest 0 or above the lowest 1, and every dynamic input is driven at those same levels, so the levels close on themselves.

| level | value |
|---|---|
| highest 0 | 0.08 V |
| lowest 1 | 0.45 V |

The two values are given once, as the `levels` of each dynamic cell in `signoff/fq.toml`. The logic check and the swing bench both read them there. They were fixed from `make swing`, the swing bench on the netlists that `signoff extract` writes, whose figures are in the report "Swing of the type 1 and type 3 inverters". In that run no held low of the type 3 and type 1 chain rose above 4 mV at tt or ss at -40, 25 or 125 C, and the lowest held high was 0.476 V, at ss and -40 C.

We set the highest 0 to 0.08 V rather than the first target of 0.12 V because of the hold row. With the input of a held node at 0.12 V, a probe on the extracted fq_inv_t1 at ss and 125 C held its 1 for only 107 ns, and at 0.08 V for 258 ns, against the 200 ns of the row. The price is a smaller tolerance to coupling from full-swing neighbours, which the routed block has to respect.

The chain misses the 50 mV margin of the specification at ss and -40 C, where it keeps 26 mV. The lowest CLK frequency and the Verilog maximum period wait for the hold bench.

## Open items

`signoff/pending` lists every check that cannot pass yet and every cell, study and fault of the plan that is not built yet, each with its reason. CI prints it. The library is not released while it holds a row.

## Repository layout

| path | contents |
|---|---|
| cells/ | one folder per cell with its netlist |
| flank_quad/ | the placer, the view writers and the benches |
| views/ | committed LEF, CDL and Verilog, checked against freshly built copies |
| signoff/ | `fq.toml`, the locked `fq.limits.toml` and `pending` |
| tests/ | pytest tests, `cases/` (inputs written here) and `fixtures/` (files taken from elsewhere) |
| doc/ | the design review table and short reports |
