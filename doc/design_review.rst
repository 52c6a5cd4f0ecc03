Design review
=============

The plan in "flank-quad architecture" was reviewed in two passes. Their
findings R1 to R15 are given in "Design review of the architecture", with R1
to R10 in its first table and R11 to R15 in its section "Second pass on the
revised plan". A second reading of the plan and the specification raised four
more cases, which we enter here as S1 to S4.

What is built
-------------

Five cells exist so far. fq_inv_t1 and fq_inv_t3 are the type 1 and type 3
inverters, with the control device at the output, and fq_nand3_t2 is the
type 2 NAND3, with its control device at the bottom. fq_ss and fq_cs_x1 are
the static phase cells, with an interim delay chain for w in fq_ss. All five
are drawn and pass the kit's DRC and LVS. Their logic, Liberty and arcs at
tt, ss and ss_m40 (ss at -40 C) are checked by ``signoff`` on the extracted
netlists. The swing bench (``flank_quad.swing``) measures the precharged
high, the evaluate times and a type 3 and type 1 shift chain on ideal nested
phases at -40, 25 and 125 C. The phases bench (``flank_quad.phases`` and the
signoff bench ``phases``) runs the extracted phase cells with 40 fF standing
in for each phase line. The routed block in ``block/`` places and routes
all five cells beside kit logic, and its timing, gate-level simulation and
coupling are checked. The signoff bench ``hold`` holds every dynamic cell
in each of its hold states at tt and ss at 125 C, and the joint sizing sweep
(``flank_quad.sizing``) chooses the sizes, levels and short slots of every
gate type, the Array Cells among them, before they are drawn. Nothing else
is covered yet. Where a finding rests on a
part that is not built, its row says open and gives the key of the pending
list that stands for that part.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 20 24 28

   * - id
     - finding
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R1
     - The short slots cannot hold the type 2 and type 4 evaluates, and a
       fixed w from a delay chain tracks the wrong way.
     - high
     - With 0.13 um devices and a 0.40 V lowest 1, fq_nand3_t2 needed 6 to
       23 ns in t3, while t2 and t4 shrank to about 0.5 ns at ss and 50 MHz.
     - Nested phases, the control device at the output, 0.3 um devices and a
       lowest 1 of 0.45 V. The slot budget is worked at both corners, and the
       macro Liberty states minimum pulse widths.
     - The swing bench times the long-slot evaluates of types 1 and 3. The
       short slots are open, ``fq:spec:chain_errors``,
       ``fq:spec:chain_margin``, ``fq:spec:fmax_tt`` and
       ``fq:spec:fmax_ss``.
   * - R2
     - Inputs that rise during the valid slots share charge onto a held AC
       output.
     - high
     - D and LD move after the rising edge while M floats, and M falls from
       0.48 V to about 0.29 V at ss in a hand calculation.
     - The control device sits at the output in types 1 and 3, so a held Y is
       cut off from its logic block while the inputs move.
     - The control device is already at Y in the netlists of both built cells
       (types 1 and 3). Their logic vectors move A while Y is held, and the
       swing chain moves each input during its gate's valid slots. The AC and
       the register are open, ``plan:cell:fq_aoi22_t3``,
       ``fq:spec:chain_errors`` and ``plan:cell:fq_reg4``.
   * - R3
     - The signed-off ss corner is at 125 C, the fastest temperature for this
       logic, and ss was never checked colder.
     - high
     - With 0.13 um devices at ss, a 0.45 V input evaluates in 1.4 ns at
       125 C and does not discharge at all at -40 C.
     - The chain rows run at -40, 25 and 125 C at both corners, and the
       measured limits go into the README and the datasheets.
     - The swing bench runs the type 3 and type 1 chain at all three
       temperatures at tt and ss on ideal phases. The rows are open,
       ``fq:spec:chain_errors`` and ``fq:spec:chain_margin``.
   * - R4
     - A dynamic node must hold for about T minus w, not T/2, and it leaks
       worst with the control device on.
     - high
     - At ff and 125 C with a 0.5 us hold, a stored 1 at 1.5 MHz must hold
       about 660 ns and is lost. The lowest frequency was off by a factor of
       two.
     - The window runs from the end of precharge to the end of the last
       reader's evaluate and is measured with the control device on and the
       inputs at the highest 0, at 125 C.
     - Open, ``fq:spec:hold``.
   * - R5
     - A stopped or gated CLK loses the stored bits while the Verilog model
       keeps them.
     - medium
     - CLK held low for 10 us at ss and 125 C lets a held M decay, and the bit
       turns to 1 for good.
     - A maximum CLK period is stated, and the Verilog model turns the state
       to x beyond it. The hold bench gets a stopped-clock case.
     - Open, ``plan:study:hold``.
   * - R6
     - The supply reference was not the equivalent of the slice.
     - medium
     - The first fq_reg4 added its own capture flops on CLK, so its peak
       current tied the reference's by construction.
     - The capture flop is clocked by P1 and reads M, which gives the
       one-cycle latency of four mux2 with four dfrbp. That pair is the
       reference.
     - Open, ``fq:spec:peak``.
   * - R7
     - The through figure reads zero by construction.
     - medium
     - With capacitance-only extraction the top and bottom terminals are one
       node, so no loop current can be seen.
     - The gate cells are extracted with resistance, the devices are found by
       their terminal nets, and the bench is proved on a copy whose bottom
       terminal is tied to VSS.
     - The built cells are already extracted with resistance. The bench and
       its proof case are open, ``fq:spec:through``.
   * - R8
     - The capture bit does not fit the first 10-site bit pitch.
     - high
     - The kit's smallest flop is 27 sites wide, so bits placed side by side
       cannot line up.
     - One bit per row at a 3.78 um pitch, a slice width of whole sites and
       a control row for fq_ss, fq_cs_x1 and the LD inverter.
     - Open, ``plan:cell:fq_reg4``.
   * - R9
     - Characterisation alone overruns 60 minutes on 2 cores.
     - high
     - 30 data pins with 3 by 3 setup and hold tables at two corners come to
       about 26,000 ngspice runs.
     - Scalar setup and hold for dynamic gates and blocks, runs spread by
       count, and each CI stage's time printed.
     - Each stage's time is printed by the CI script. Scalar constraints
       come with Liberty and are open, ``plan:view:liberty``.
   * - R10
     - Gate-channel coupling divides the overdrive of a floating dynamic input
       when its receiver's source falls.
     - high
     - The bottom input of a type 2 NAND3 fell from 0.6 V to 0.2 V as P2
       fell, and the gate failed until its input node carried about 3 fF.
     - The ratio of each dynamic node's capacitance to its receivers' gates is
       stated as a fanout limit in the datasheets.
     - Partly done. fq_inv_t1 and fq_inv_t3 carry 1.5 um of node diffusion
       on Y, and the README states a fanout limit of one dynamic input from
       the measured ratio (1.96 at tt). The chain through fq_nand3_t2 still
       fails, ``swing:nand3_chain``, and the datasheets are open,
       ``plan:view:datasheets``.
   * - R11
     - A delay chain for w is shortest at -40 C, where a dynamic stack at the
       lowest 1 is slowest, and t1 and t3 at the pins are shorter than w.
     - high
     - The chain probe left 40 mV at ss 25 C and 0 mV at ss -40 C above the
       lowest 1, and fq_nand3_t2 failed in t3 at ss -40 C. A slower CLK does
       not lengthen t1 or t3.
     - w is taken from a replica of the slowest short-slot evaluate, t1 and t3
       are budgeted at the phase pins, and the fmax rows run at all three
       temperatures.
     - fq_ss times w1 from a replica of the type 4 evaluate and w3 from a
       replica of fq_nand3_t2, and the phases bench finds t1 1.26 to 1.38
       and t3 1.21 to 1.29 times the works at the six points. Open,
       ``phases:replica_mismatch``, ``fq:spec:chain_errors`` and
       ``fq:spec:fmax_ss``.
   * - R12
     - The gaps measured only the trailing phases, so an overlap of P2 and P4
       could pass, and so could the planted gap fault.
     - high
     - P2 rising 0.1 ns before P4 falls still read gap41 = +100 ps, because
       P1 rises after P2. In fq_reg4 the early LDN precharge drains about
       0.12 V from a held M.
     - Each gap is measured from the falling phase to the first of the two
       phases of the other half to rise.
     - Done for the stand-in load. The signoff bench ``phases`` measures both
       gaps this way on the extracted phase cells, and the planted fault
       cs_gap (P4 no longer waits for P2 to fall) fails gap23. The far end of
       the fq_reg4 tracks stays open, ``plan:study:phases``.
   * - R13
     - A hold row of 1000 ns at 125 C cannot be met under its own worst case.
     - medium
     - With the control device on and the input at the 0.12 V highest 0, a
       4 fF node loses its 0.10 V of headroom in 0.15 to 0.7 us at ss and
       125 C.
     - The row is set to 200 ns, and the measured figure sets the lowest CLK
       frequency and the Verilog maximum period.
     - The specification row stands at 200 ns, and the signoff bench
       ``hold`` runs it at tt and ss at 125 C. At the joint sizing's highest
       0 of 0.06 V the inverters hold 285.6 ns at ss but 151.9 ns at tt, so
       the row stays open, ``fq:spec:hold``.
   * - R14
     - Capturing M on the rising edge of P1 left a setup window of one gap and
       put the flop edges on top of the phase-line charge.
     - medium
     - An AOI22 that ends its evaluate in the last 0.4 ns of t4 is latched
       high while the bit keeps its old value. The kit's flop alone needs 0.19
       to 0.57 ns of setup at ss.
     - Capture on the falling edge of P1, which gives a setup window of about
       w and a hold margin of t2. The reference's CLK goes through a kit
       buffer on the same VDD.
     - Open, ``plan:cell:fq_cap4``, ``fq:spec:fmax_ss`` and
       ``fq:spec:peak``.
   * - R15
     - In types 2 and 4 the node behind a control device at Y would not be
       precharged, since an nMOS input at the lowest 1 passes only about
       0.1 V.
     - medium
     - A held 1 in fq_nand3_t2 loses 45 to 60 mV at evaluate, which eats the
       50 mV margin row.
     - The control device sits at the bottom in types 2 and 4, whose inputs
       are stable while the output is held. Types 1 and 3 keep it at Y.
     - The control device is at Y in the netlists of types 1 and 3 and at
       the bottom in fq_nand3_t2, and the placer refuses any other place for
       a gate of that type. The margin of a chain through fq_nand3_t2 is
       open, ``fq:spec:chain_margin``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 34 22 16

   * - id
     - case
     - rule for the parts not built
     - covered by
     - probe
   * - S1
     - The latch timing model accepts a static input that falls during
       evaluate. A dynamic gate cannot recover from that, because a
       discharged output stays low until the next precharge.
     - Static inputs are stable from before evaluate opens until the output
       is no longer read, and their setup is taken to the opening edge. The
       Verilog models keep a discharged output low until the next precharge.
     - The Verilog models keep a discharged output low, and so does the
       Liberty latch, whose data input is the gate's function and its own
       state. The Liberty gives each input a non_seq_setup to the opening
       edge for a falling input and a hold to the closing edge. In the
       routed block the static inputs meet it by 2.43 ns at tt, 3.53 ns at ss
       and 2.83 ns at ss_m40 (``make blocksta``), checked against the real
       P1 falling edge, which the block's phase clocks take through fq_ss.
     - Case 1 of "Probes of the second review". It held for a full-swing
       input falling early in t2, where the reader reads 0 while a latch
       model gives 1. With the input at the stated levels it did not show
       at tt.
   * - S2
     - The ss Liberty is made at 125 C, the fast temperature for this logic,
       so timing closure never sees -40 C.
     - For the dynamic gates and fq_reg4, each corner's Liberty takes the
       worst late delay, setup, hold and minimum pulse width over -40, 25 and
       125 C, and keeps the earliest clock-to-Q for hold.
     - Each corner's Liberty is made at its own temperature, since
       ``signoff`` compares its tables with ngspice at that temperature. The
       cold case is a third Liberty, ss_m40, at ss and -40 C. The block's
       timing runs it, paired with the kit's slow 125 C Liberty since the
       kit has none cold, and it finds the one failing input of the block,
       the fq_nand3_t2 output read by fq_inv_t3 (-2.67 ns).
     - Case 2. It held. At ss the evaluate takes 3.98 times as long at
       -40 C as at 125 C.
   * - S3
     - Floating dynamic nets routed beside full-swing nets have no coupling
       limit.
     - Dynamic nets are spaced or shielded in the routed block, and no route
       passes over a dynamic node inside a cell. Aggressor coupling is limited
       as a share of the total node capacitance and checked on the extracted
       routed block.
     - The routed block gives its dynamic nets twice the minimum spacing
       and fixes the gates in one row beside the phase cells. On its OpenRCX
       extraction every coupling entry of the five dynamic nets is 0 fF,
       because the platform's rules give no coupling from 0.42 um on, so
       the coupling-share check finds all five undecided and carries them as
       a listed miss against the limit of 4.63 %. From the routed
       geometry dyn_c couples roughly 2 % to 8 % of its whole node, so S3
       stays open, ``review:s3_dynamic_coupling`` and
       ``block:coupling_rules``. Routes over a dynamic node inside a cell
       are not blocked.
     - Case 3. It held. A held 0 rises past the 0.08 V highest 0 at the
       end of t4 once a full-swing neighbour carries about 5 % of the node
       capacitance.
   * - S4
     - The lowest clock comes from a hold test that leaves out the falling
       edge of the control phase, and nothing is run at that clock.
     - The hold measurement includes the control-phase edge. Before the
       lowest clock is published, the chain and the fq_reg4 vectors run at it
       at 125 C at both extremes of the duty cycle.
     - The signoff bench ``hold`` counts the step of the falling control
       phase in every hold it measures. Nothing is yet run at a lowest
       clock, which waits for the hold row, ``review:s4_lowest_clock``.
     - Case 4. It held. The P2 falling edge takes 35 to 37 mV from a held
       1. With the input at 0.08 V the node holds 258 ns with P2 high and
       about 205 ns with the edge counted.

Review of the joint sizing change
---------------------------------

The section "Review of the joint sizing change" of "Design review of the
architecture" raised three faults in the change that sizes every gate type
together with the levels and the short slots. We enter them as J1 to J3.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30

   * - id
     - finding
     - what is built
     - covered by
   * - J1
     - Timing both edges of SS2 with the NAND3 replica gives t1 the NAND3's
       width, and the first half of the cycle can then no longer hold the
       slowest type 1 evaluate.
     - The sizing sweep keeps the two short slots apart. w1 is the longer of
       the type 4 inverter's evaluate and the type 1 precharge, and w3 the
       NAND3's evaluate for a block that holds it, or the LDN inverter's
       for fq_reg4. Each half of the rated clock is judged with its own
       gap, slot and long-slot gate. At the chosen point fq_reg4 needs
       9.42 of the 10 ns half at ss -40 C and 5.05 of the 5 ns half at tt
       -40 C, while a block with fq_nand3_t2 reaches 17.5 MHz at ss -40 C
       and 39.5 MHz at tt -40 C (report "Sizing of the four-phase gates").
       The swing bench runs P1 and P3 with these separate widths. fq_ss
       now takes w1 and w3 from the two replicas, and the phases bench
       judges each half of the block clock with the slots they give.
     - ``test_half_cycle_just_past_the_rated_clock_fails`` and
       ``test_short_slots_are_the_longest_work_of_each_slot`` in
       ``tests/test_sizing.py``, the Timing tests of
       ``tests/test_swing.py``, and ``make swing``. The phases bench
       budget per half and the fmax row wait for the replicas and fq_reg4.
   * - J2
     - The sweep can buy hold with a highest 0 below the coupling floor.
     - The highest 0 is swept from 0.06 V, since a short-slot gate must
       pull Y 50 mV below it within its slot with no help from the control
       step. The coupling check takes its limit from the stated levels, the
       smaller of the held-0 and held-1 budgets. At the chosen 0.06 V the
       held-1 budget of 4.63 % still binds.
     - ``test_highest_0_just_under_the_coupling_floor_makes_the_held_0_budget_bind``
       in ``tests/test_coupling.py``. The block's extraction still sees no
       coupling past 0.42 um, ``block:coupling_rules``.
   * - J3
     - The hold bench and the sweep covered only the inverters and the
       NAND3, while an Array Cell leaks through every strip cut by a single
       off device.
     - The signoff bench ``hold`` finds every hold state from each cell's
       netlist and holds each dynamic cell in all of them. The sweep carries
       templates of fq_aoi22_t3 and of a fq_rot8_y strip with their static
       inputs at the rails. The AOI22 template binds the whole sizing: it
       holds 90 ns at tt and 125 C in states 0101 and 1010, 55 % short of
       the row.
     - ``tests/test_hold.py``, the hold-state tests of
       ``tests/test_sizing.py``, and the hold row in CI, which stands in
       ``fq:spec:hold``. fq_reg4 and the chain at the lowest clock are open,
       ``review:s4_lowest_clock``.

Checked and found sound
-----------------------

The points below are the reviewers' reading in both passes of "Design review
of the architecture", made by reading and hand calculation. None of them is a
test of ours.

- Each of the four planted faults turns a passing check into a failing one.
  R2 had put the rotator's select fault at risk, and moving the control
  device to the output removed that risk.
- After the revision, the "type 1 fed P2" and "precharge contact removed"
  faults still fail as expected.
- The type sequencing of the register slice is right, and every "may drive"
  entry is read inside its driver's valid slots.
- The capture flop's hold margin holds in both passes.
- fq_cs_x1 decodes the phases correctly in steady state.
- The (6x6)+2 AC was not shown to fail in two rows, where it takes about
  6 um of the 6.7 um between the rails.
