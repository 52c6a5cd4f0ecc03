* Held fq_inv_t1 output coupled to a full-swing aggressor, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include ../../build/extracted/fq_inv_t1.spice
.include ../../build/extracted/fq_inv_t3.spice
.temp 125

* Phases at 50 MHz
* P1 and P2 rise at 1.0 ns, P1 falls at 2.5 ns, P2 at 10.9 ns, P3 and P4
* rise at 11.0 ns, P3 falls at 12.5 ns and P4 at 20.9 ns (50 % points).
Vdd vdd 0 1.08
Vp1 p1 0 pulse(0 1.08 0.975n 50p 50p 1.45n 20n)
Vp2 p2 0 pulse(0 1.08 0.975n 50p 50p 9.85n 20n)
Vp3 p3 0 pulse(0 1.08 10.975n 50p 50p 1.45n 20n)
Vp4 p4 0 pulse(0 1.08 10.975n 50p 50p 9.85n 20n)

* Inputs and aggressors
* The aggressors swing the full 1.08 V in 50 ps centred 0.5 ns into t3,
* while Y floats.
Va0 a0 0 0.45
Va1 a1 0 0.12
Vrise rise 0 pwl(0 0 11.475n 0 11.525n 1.08)
Vfall fall 0 pwl(0 1.08 11.475n 1.08 11.525n 0)

* Held 0
* Each copy carries 3.5 fF of wire and a type 3 reader, about 6 fF in all.
Xg0_base a0 p1 p2 y0_base vdd 0 fq_inv_t1
Xg0_c025 a0 p1 p2 y0_c025 vdd 0 fq_inv_t1
Xg0_c05 a0 p1 p2 y0_c05 vdd 0 fq_inv_t1
Xg0_c10 a0 p1 p2 y0_c10 vdd 0 fq_inv_t1
Xg0_c15 a0 p1 p2 y0_c15 vdd 0 fq_inv_t1
Xg0_c20 a0 p1 p2 y0_c20 vdd 0 fq_inv_t1
Cw0_base y0_base 0 3.5f
Cw0_c025 y0_c025 0 3.5f
Cw0_c05 y0_c05 0 3.5f
Cw0_c10 y0_c10 0 3.5f
Cw0_c15 y0_c15 0 3.5f
Cw0_c20 y0_c20 0 3.5f
Cc0_c025 y0_c025 rise 0.25f
Cc0_c05 y0_c05 rise 0.5f
Cc0_c10 y0_c10 rise 1.0f
Cc0_c15 y0_c15 rise 1.5f
Cc0_c20 y0_c20 rise 2.0f
Xr0_base y0_base p3 p4 r0_base vdd 0 fq_inv_t3
Xr0_c025 y0_c025 p3 p4 r0_c025 vdd 0 fq_inv_t3
Xr0_c05 y0_c05 p3 p4 r0_c05 vdd 0 fq_inv_t3
Xr0_c10 y0_c10 p3 p4 r0_c10 vdd 0 fq_inv_t3
Xr0_c15 y0_c15 p3 p4 r0_c15 vdd 0 fq_inv_t3
Xr0_c20 y0_c20 p3 p4 r0_c20 vdd 0 fq_inv_t3
Cr0_base r0_base 0 1f
Cr0_c025 r0_c025 0 1f
Cr0_c05 r0_c05 0 1f
Cr0_c10 r0_c10 0 1f
Cr0_c15 r0_c15 0 1f
Cr0_c20 r0_c20 0 1f

* Held 1
Xg1_base a1 p1 p2 y1_base vdd 0 fq_inv_t1
Xg1_c025 a1 p1 p2 y1_c025 vdd 0 fq_inv_t1
Xg1_c05 a1 p1 p2 y1_c05 vdd 0 fq_inv_t1
Xg1_c10 a1 p1 p2 y1_c10 vdd 0 fq_inv_t1
Xg1_c15 a1 p1 p2 y1_c15 vdd 0 fq_inv_t1
Xg1_c20 a1 p1 p2 y1_c20 vdd 0 fq_inv_t1
Cw1_base y1_base 0 3.5f
Cw1_c025 y1_c025 0 3.5f
Cw1_c05 y1_c05 0 3.5f
Cw1_c10 y1_c10 0 3.5f
Cw1_c15 y1_c15 0 3.5f
Cw1_c20 y1_c20 0 3.5f
Cc1_c025 y1_c025 fall 0.25f
Cc1_c05 y1_c05 fall 0.5f
Cc1_c10 y1_c10 fall 1.0f
Cc1_c15 y1_c15 fall 1.5f
Cc1_c20 y1_c20 fall 2.0f
Xr1_base y1_base p3 p4 r1_base vdd 0 fq_inv_t3
Xr1_c025 y1_c025 p3 p4 r1_c025 vdd 0 fq_inv_t3
Xr1_c05 y1_c05 p3 p4 r1_c05 vdd 0 fq_inv_t3
Xr1_c10 y1_c10 p3 p4 r1_c10 vdd 0 fq_inv_t3
Xr1_c15 y1_c15 p3 p4 r1_c15 vdd 0 fq_inv_t3
Xr1_c20 y1_c20 p3 p4 r1_c20 vdd 0 fq_inv_t3
Cr1_base r1_base 0 1f
Cr1_c025 r1_c025 0 1f
Cr1_c05 r1_c05 0 1f
Cr1_c10 r1_c10 0 1f
Cr1_c15 r1_c15 0 1f
Cr1_c20 r1_c20 0 1f

.control
set num_threads=1
tran 5p 21n

* Peak and settled Y from the aggressor edge to the end of t4
foreach c base c025 c05 c10 c15 c20
  meas tran y0_before_$c find v(y0_$c) at=11.4n
  meas tran y0_peak_$c max v(y0_$c) from=11.4n to=20.85n
  meas tran y0_end_$c find v(y0_$c) at=20.85n
  meas tran y1_before_$c find v(y1_$c) at=11.4n
  meas tran y1_low_$c min v(y1_$c) from=11.4n to=20.85n
  meas tran y1_end_$c find v(y1_$c) at=20.85n
end

* Node capacitance from the step that 1 fF makes
meas tran y0_base_after find v(y0_base) at=11.8n
meas tran y0_c10_after find v(y0_c10) at=11.8n
let cnode_0 = 1f * 1.08 / (y0_c10_after - y0_base_after)
meas tran y1_base_after find v(y1_base) at=11.8n
meas tran y1_c10_after find v(y1_c10) at=11.8n
let cnode_1 = 1f * 1.08 / (y1_base_after - y1_c10_after)
print cnode_0 cnode_1
.endc
.end
