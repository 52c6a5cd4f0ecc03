* phases: written by python -m flank_quad.phases --deck benches/phases.spice from signoff/fq.toml, do not edit

* fq_ss driving fq_cs_x1, gap23 and gap41 of CLK cycle 4. CLK runs at 10 MHz at every corner,
* since the gaps hardly depend on the period and CLK low must outlast w3, which the replica
* of fq_nand3_t2 in fq_ss makes longest at ss -40 C. Its first 50 % rise is at 1.025 ns, so cycle 4
* starts at 301.025 ns and its CLK falls at 351.025 ns. REF is held at the lowest 1.

* supply, REF and CLK
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 49.95n 100n)

* phase cells
Vref ref 0 0.47
Xsource clk ref ss1 ss2 vdd 0 fq_ss
Xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 fq_cs_x1

* stand-in load of each phase line until fq_reg4 is drawn
Cp1 p1 0 40f
Cp2 p2 0 40f
Cp3 p3 0 40f
Cp4 p4 0 40f

* Newton from the zero guess fails on this pair at some corners, and so does the gmin stepping that
* follows it. A guess of the CLK-low state on the top nets, the slot latch and the replica nodes lets
* the operating point through.
.nodeset v(ss1)=0 v(ss2)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(xsource.slot_low)={vdd} v(xsource.slot_high)=0 v(xsource.first_node)={vdd} v(xsource.third_node)={vdd}

.control
tran 1p 401n 250.025n 5p
let half = v(vdd)[0] / 2

* gap41
* P4 rose after the CLK fall of cycle 3. P1 and P2 are searched from that rise, so an overlap comes out negative.
meas tran p4_rise when v(p4)=$&half rise=1 td=251.025n
meas tran p4_fall when v(p4)=$&half fall=1 td=$&p4_rise
meas tran p1_rise when v(p1)=$&half rise=1 td=$&p4_rise
meas tran p2_rise when v(p2)=$&half rise=1 td=$&p4_rise
let first = p1_rise
if p2_rise < p1_rise
  let first = p2_rise
end
let gap41_ps = (first - p4_fall) * 1e12
print gap41_ps

* gap23
meas tran p2_fall when v(p2)=$&half fall=1 td=$&p2_rise
meas tran p3_rise when v(p3)=$&half rise=1 td=$&p2_rise
meas tran p4_next when v(p4)=$&half rise=1 td=$&p2_rise
let first = p3_rise
if p4_next < p3_rise
  let first = p4_next
end
let gap23_ps = (first - p2_fall) * 1e12
print gap23_ps
.endc
.end
