* hold: written by python -m flank_quad.hold from the cell netlists and signoff/fq.toml, do not edit

* Each dynamic cell is precharged once by its top phase and then holds Y with its control
* device on, in every input state in which one off logic device keeps Y from the bottom
* terminal. Off inputs sit at their highest 0 and on inputs at their lowest 1, static inputs
* at 0 V or vdd. A second copy in each state drops its control phase 200 ns after the top
* phase falls, and the step that this couples onto Y, read 0.5 ns after the edge, is added
* to the lowest 1 to give the threshold. The hold runs from the top phase's 50 % fall until
* the held copy crosses that threshold. Y's start level is read 1 ns after the last edge of
* the precharge, once the extracted wiring has shared out the charge of the top phase's fall.

* The top phase is high for its width at 100 MHz with a 1.5 ns short slot, since a
* diode-connected precharge never settles and a longer pulse would overstate the hold.
* A hold that reaches the end of its 1000 ns window is printed as 1000, a lower bound.
* A third copy of fq_nand3_t2 holds its control phase on for 23.014 ns, the longest w3
* in benches/short_slots.toml, and off after it. Its hold is taken to the lowest 1, since
* its own control step is already on Y, and is printed for the state with the shortest
* hold. It passes nothing.

Vdd vdd 0 {vdd}

* fq_inv_t1: type 1, control device at Y, hold states 0
Vtop_fq_inv_t1 top_fq_inv_t1 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 1.45n 3003.5n)
Vheld_fq_inv_t1 control_held_fq_inv_t1 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 2002.45n 3003.5n)
Vstep_fq_inv_t1 control_step_fq_inv_t1 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 201.45n 3003.5n)
Va_fq_inv_t1_0 a_fq_inv_t1_0 0 0.06
Xheld_fq_inv_t1_0 a_fq_inv_t1_0 top_fq_inv_t1 control_held_fq_inv_t1 y_held_fq_inv_t1_0 vdd 0 fq_inv_t1
Xheld_fq_inv_t1_0_reader y_held_fq_inv_t1_0 0 0 yr_held_fq_inv_t1_0 vdd 0 fq_inv_t3
Xstep_fq_inv_t1_0 a_fq_inv_t1_0 top_fq_inv_t1 control_step_fq_inv_t1 y_step_fq_inv_t1_0 vdd 0 fq_inv_t1
Xstep_fq_inv_t1_0_reader y_step_fq_inv_t1_0 0 0 yr_step_fq_inv_t1_0 vdd 0 fq_inv_t3
Blimit_fq_inv_t1_0 limit_fq_inv_t1_0 0 v=min(max(v(y_held_fq_inv_t1_0), (3.700000e-09 - time) * 1.0e+10), (1.002500e-06 - time) * 1.0e+10)

* fq_inv_t3: type 3, control device at Y, hold states 0
Vtop_fq_inv_t3 top_fq_inv_t3 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 1.45n 3003.5n)
Vheld_fq_inv_t3 control_held_fq_inv_t3 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 2002.45n 3003.5n)
Vstep_fq_inv_t3 control_step_fq_inv_t3 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 201.45n 3003.5n)
Va_fq_inv_t3_0 a_fq_inv_t3_0 0 0.06
Xheld_fq_inv_t3_0 a_fq_inv_t3_0 top_fq_inv_t3 control_held_fq_inv_t3 y_held_fq_inv_t3_0 vdd 0 fq_inv_t3
Xheld_fq_inv_t3_0_reader y_held_fq_inv_t3_0 0 0 yr_held_fq_inv_t3_0 vdd 0 fq_inv_t1
Xstep_fq_inv_t3_0 a_fq_inv_t3_0 top_fq_inv_t3 control_step_fq_inv_t3 y_step_fq_inv_t3_0 vdd 0 fq_inv_t3
Xstep_fq_inv_t3_0_reader y_step_fq_inv_t3_0 0 0 yr_step_fq_inv_t3_0 vdd 0 fq_inv_t1
Blimit_fq_inv_t3_0 limit_fq_inv_t3_0 0 v=min(max(v(y_held_fq_inv_t3_0), (3.700000e-09 - time) * 1.0e+10), (1.002500e-06 - time) * 1.0e+10)

* fq_nand3_t2: type 2, control device at the bottom, hold states 011, 101, 110
Vtop_fq_nand3_t2 top_fq_nand3_t2 0 pulse(0 {vdd} 0.975n 0.05n 0.05n 4.85n 3006.9n)
Vheld_fq_nand3_t2 control_held_fq_nand3_t2 0 pulse(0 {vdd} 5.975n 0.05n 0.05n 2000.85n 3006.9n)
Vstep_fq_nand3_t2 control_step_fq_nand3_t2 0 pulse(0 {vdd} 5.975n 0.05n 0.05n 199.85n 3006.9n)
Voff_fq_nand3_t2 control_off_fq_nand3_t2 0 pulse(0 {vdd} 5.975n 0.05n 0.05n 22.964n 3006.9n)
Va_fq_nand3_t2_011 a_fq_nand3_t2_011 0 0.06
Vb_fq_nand3_t2_011 b_fq_nand3_t2_011 0 0.47
Vc_fq_nand3_t2_011 c_fq_nand3_t2_011 0 0.47
Xheld_fq_nand3_t2_011 a_fq_nand3_t2_011 b_fq_nand3_t2_011 c_fq_nand3_t2_011 top_fq_nand3_t2 control_held_fq_nand3_t2 y_held_fq_nand3_t2_011 vdd 0 fq_nand3_t2
Xheld_fq_nand3_t2_011_reader y_held_fq_nand3_t2_011 0 0 yr_held_fq_nand3_t2_011 vdd 0 fq_inv_t3
Xstep_fq_nand3_t2_011 a_fq_nand3_t2_011 b_fq_nand3_t2_011 c_fq_nand3_t2_011 top_fq_nand3_t2 control_step_fq_nand3_t2 y_step_fq_nand3_t2_011 vdd 0 fq_nand3_t2
Xstep_fq_nand3_t2_011_reader y_step_fq_nand3_t2_011 0 0 yr_step_fq_nand3_t2_011 vdd 0 fq_inv_t3
Xoff_fq_nand3_t2_011 a_fq_nand3_t2_011 b_fq_nand3_t2_011 c_fq_nand3_t2_011 top_fq_nand3_t2 control_off_fq_nand3_t2 y_off_fq_nand3_t2_011 vdd 0 fq_nand3_t2
Xoff_fq_nand3_t2_011_reader y_off_fq_nand3_t2_011 0 0 yr_off_fq_nand3_t2_011 vdd 0 fq_inv_t3
Blimit_fq_nand3_t2_011 limit_fq_nand3_t2_011 0 v=min(max(v(y_held_fq_nand3_t2_011), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)
Blimit_off_fq_nand3_t2_011 limit_off_fq_nand3_t2_011 0 v=min(max(v(y_off_fq_nand3_t2_011), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)
Va_fq_nand3_t2_101 a_fq_nand3_t2_101 0 0.47
Vb_fq_nand3_t2_101 b_fq_nand3_t2_101 0 0.06
Vc_fq_nand3_t2_101 c_fq_nand3_t2_101 0 0.47
Xheld_fq_nand3_t2_101 a_fq_nand3_t2_101 b_fq_nand3_t2_101 c_fq_nand3_t2_101 top_fq_nand3_t2 control_held_fq_nand3_t2 y_held_fq_nand3_t2_101 vdd 0 fq_nand3_t2
Xheld_fq_nand3_t2_101_reader y_held_fq_nand3_t2_101 0 0 yr_held_fq_nand3_t2_101 vdd 0 fq_inv_t3
Xstep_fq_nand3_t2_101 a_fq_nand3_t2_101 b_fq_nand3_t2_101 c_fq_nand3_t2_101 top_fq_nand3_t2 control_step_fq_nand3_t2 y_step_fq_nand3_t2_101 vdd 0 fq_nand3_t2
Xstep_fq_nand3_t2_101_reader y_step_fq_nand3_t2_101 0 0 yr_step_fq_nand3_t2_101 vdd 0 fq_inv_t3
Xoff_fq_nand3_t2_101 a_fq_nand3_t2_101 b_fq_nand3_t2_101 c_fq_nand3_t2_101 top_fq_nand3_t2 control_off_fq_nand3_t2 y_off_fq_nand3_t2_101 vdd 0 fq_nand3_t2
Xoff_fq_nand3_t2_101_reader y_off_fq_nand3_t2_101 0 0 yr_off_fq_nand3_t2_101 vdd 0 fq_inv_t3
Blimit_fq_nand3_t2_101 limit_fq_nand3_t2_101 0 v=min(max(v(y_held_fq_nand3_t2_101), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)
Blimit_off_fq_nand3_t2_101 limit_off_fq_nand3_t2_101 0 v=min(max(v(y_off_fq_nand3_t2_101), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)
Va_fq_nand3_t2_110 a_fq_nand3_t2_110 0 0.47
Vb_fq_nand3_t2_110 b_fq_nand3_t2_110 0 0.47
Vc_fq_nand3_t2_110 c_fq_nand3_t2_110 0 0.06
Xheld_fq_nand3_t2_110 a_fq_nand3_t2_110 b_fq_nand3_t2_110 c_fq_nand3_t2_110 top_fq_nand3_t2 control_held_fq_nand3_t2 y_held_fq_nand3_t2_110 vdd 0 fq_nand3_t2
Xheld_fq_nand3_t2_110_reader y_held_fq_nand3_t2_110 0 0 yr_held_fq_nand3_t2_110 vdd 0 fq_inv_t3
Xstep_fq_nand3_t2_110 a_fq_nand3_t2_110 b_fq_nand3_t2_110 c_fq_nand3_t2_110 top_fq_nand3_t2 control_step_fq_nand3_t2 y_step_fq_nand3_t2_110 vdd 0 fq_nand3_t2
Xstep_fq_nand3_t2_110_reader y_step_fq_nand3_t2_110 0 0 yr_step_fq_nand3_t2_110 vdd 0 fq_inv_t3
Xoff_fq_nand3_t2_110 a_fq_nand3_t2_110 b_fq_nand3_t2_110 c_fq_nand3_t2_110 top_fq_nand3_t2 control_off_fq_nand3_t2 y_off_fq_nand3_t2_110 vdd 0 fq_nand3_t2
Xoff_fq_nand3_t2_110_reader y_off_fq_nand3_t2_110 0 0 yr_off_fq_nand3_t2_110 vdd 0 fq_inv_t3
Blimit_fq_nand3_t2_110 limit_fq_nand3_t2_110 0 v=min(max(v(y_held_fq_nand3_t2_110), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)
Blimit_off_fq_nand3_t2_110 limit_off_fq_nand3_t2_110 0 v=min(max(v(y_off_fq_nand3_t2_110), (7.200000e-09 - time) * 1.0e+10), (1.005900e-06 - time) * 1.0e+10)

.control
tran 20p 1006.9n
* fq_inv_t1
meas tran start_fq_inv_t1_0 find v(y_held_fq_inv_t1_0) at=3.500000e-09
meas tran held_read_fq_inv_t1_0 find v(y_held_fq_inv_t1_0) at=2.030250e-07
meas tran step_read_fq_inv_t1_0 find v(y_step_fq_inv_t1_0) at=2.030250e-07
let threshold_fq_inv_t1_0 = 0.47 + held_read_fq_inv_t1_0 - step_read_fq_inv_t1_0
print threshold_fq_inv_t1_0
meas tran crossing_fq_inv_t1_0 trig at=2.500000e-09 targ v(limit_fq_inv_t1_0) val=$&threshold_fq_inv_t1_0 fall=1 td=3.500000e-09
let hold_fq_inv_t1_0_ns = crossing_fq_inv_t1_0 * 1e9
if start_fq_inv_t1_0 <= threshold_fq_inv_t1_0
  let hold_fq_inv_t1_0_ns = 0
end
if hold_fq_inv_t1_0_ns >= 999.8
  let hold_fq_inv_t1_0_ns = 1000
end
print hold_fq_inv_t1_0_ns
let hold_fq_inv_t1_ns = hold_fq_inv_t1_0_ns
print hold_fq_inv_t1_ns
* fq_inv_t3
meas tran start_fq_inv_t3_0 find v(y_held_fq_inv_t3_0) at=3.500000e-09
meas tran held_read_fq_inv_t3_0 find v(y_held_fq_inv_t3_0) at=2.030250e-07
meas tran step_read_fq_inv_t3_0 find v(y_step_fq_inv_t3_0) at=2.030250e-07
let threshold_fq_inv_t3_0 = 0.47 + held_read_fq_inv_t3_0 - step_read_fq_inv_t3_0
print threshold_fq_inv_t3_0
meas tran crossing_fq_inv_t3_0 trig at=2.500000e-09 targ v(limit_fq_inv_t3_0) val=$&threshold_fq_inv_t3_0 fall=1 td=3.500000e-09
let hold_fq_inv_t3_0_ns = crossing_fq_inv_t3_0 * 1e9
if start_fq_inv_t3_0 <= threshold_fq_inv_t3_0
  let hold_fq_inv_t3_0_ns = 0
end
if hold_fq_inv_t3_0_ns >= 999.8
  let hold_fq_inv_t3_0_ns = 1000
end
print hold_fq_inv_t3_0_ns
let hold_fq_inv_t3_ns = hold_fq_inv_t3_0_ns
print hold_fq_inv_t3_ns
* fq_nand3_t2
meas tran start_fq_nand3_t2_011 find v(y_held_fq_nand3_t2_011) at=7.000000e-09
meas tran held_read_fq_nand3_t2_011 find v(y_held_fq_nand3_t2_011) at=2.064250e-07
meas tran step_read_fq_nand3_t2_011 find v(y_step_fq_nand3_t2_011) at=2.064250e-07
let threshold_fq_nand3_t2_011 = 0.47 + held_read_fq_nand3_t2_011 - step_read_fq_nand3_t2_011
print threshold_fq_nand3_t2_011
meas tran crossing_fq_nand3_t2_011 trig at=5.900000e-09 targ v(limit_fq_nand3_t2_011) val=$&threshold_fq_nand3_t2_011 fall=1 td=7.000000e-09
let hold_fq_nand3_t2_011_ns = crossing_fq_nand3_t2_011 * 1e9
if start_fq_nand3_t2_011 <= threshold_fq_nand3_t2_011
  let hold_fq_nand3_t2_011_ns = 0
end
if hold_fq_nand3_t2_011_ns >= 999.8
  let hold_fq_nand3_t2_011_ns = 1000
end
print hold_fq_nand3_t2_011_ns
meas tran start_off_fq_nand3_t2_011 find v(y_off_fq_nand3_t2_011) at=7.000000e-09
let threshold_off_fq_nand3_t2_011 = 0.47
meas tran crossing_off_fq_nand3_t2_011 trig at=5.900000e-09 targ v(limit_off_fq_nand3_t2_011) val=$&threshold_off_fq_nand3_t2_011 fall=1 td=7.000000e-09
let off_fq_nand3_t2_011_ns = crossing_off_fq_nand3_t2_011 * 1e9
if start_off_fq_nand3_t2_011 <= threshold_off_fq_nand3_t2_011
  let off_fq_nand3_t2_011_ns = 0
end
if off_fq_nand3_t2_011_ns >= 999.8
  let off_fq_nand3_t2_011_ns = 1000
end
meas tran start_fq_nand3_t2_101 find v(y_held_fq_nand3_t2_101) at=7.000000e-09
meas tran held_read_fq_nand3_t2_101 find v(y_held_fq_nand3_t2_101) at=2.064250e-07
meas tran step_read_fq_nand3_t2_101 find v(y_step_fq_nand3_t2_101) at=2.064250e-07
let threshold_fq_nand3_t2_101 = 0.47 + held_read_fq_nand3_t2_101 - step_read_fq_nand3_t2_101
print threshold_fq_nand3_t2_101
meas tran crossing_fq_nand3_t2_101 trig at=5.900000e-09 targ v(limit_fq_nand3_t2_101) val=$&threshold_fq_nand3_t2_101 fall=1 td=7.000000e-09
let hold_fq_nand3_t2_101_ns = crossing_fq_nand3_t2_101 * 1e9
if start_fq_nand3_t2_101 <= threshold_fq_nand3_t2_101
  let hold_fq_nand3_t2_101_ns = 0
end
if hold_fq_nand3_t2_101_ns >= 999.8
  let hold_fq_nand3_t2_101_ns = 1000
end
print hold_fq_nand3_t2_101_ns
meas tran start_off_fq_nand3_t2_101 find v(y_off_fq_nand3_t2_101) at=7.000000e-09
let threshold_off_fq_nand3_t2_101 = 0.47
meas tran crossing_off_fq_nand3_t2_101 trig at=5.900000e-09 targ v(limit_off_fq_nand3_t2_101) val=$&threshold_off_fq_nand3_t2_101 fall=1 td=7.000000e-09
let off_fq_nand3_t2_101_ns = crossing_off_fq_nand3_t2_101 * 1e9
if start_off_fq_nand3_t2_101 <= threshold_off_fq_nand3_t2_101
  let off_fq_nand3_t2_101_ns = 0
end
if off_fq_nand3_t2_101_ns >= 999.8
  let off_fq_nand3_t2_101_ns = 1000
end
meas tran start_fq_nand3_t2_110 find v(y_held_fq_nand3_t2_110) at=7.000000e-09
meas tran held_read_fq_nand3_t2_110 find v(y_held_fq_nand3_t2_110) at=2.064250e-07
meas tran step_read_fq_nand3_t2_110 find v(y_step_fq_nand3_t2_110) at=2.064250e-07
let threshold_fq_nand3_t2_110 = 0.47 + held_read_fq_nand3_t2_110 - step_read_fq_nand3_t2_110
print threshold_fq_nand3_t2_110
meas tran crossing_fq_nand3_t2_110 trig at=5.900000e-09 targ v(limit_fq_nand3_t2_110) val=$&threshold_fq_nand3_t2_110 fall=1 td=7.000000e-09
let hold_fq_nand3_t2_110_ns = crossing_fq_nand3_t2_110 * 1e9
if start_fq_nand3_t2_110 <= threshold_fq_nand3_t2_110
  let hold_fq_nand3_t2_110_ns = 0
end
if hold_fq_nand3_t2_110_ns >= 999.8
  let hold_fq_nand3_t2_110_ns = 1000
end
print hold_fq_nand3_t2_110_ns
meas tran start_off_fq_nand3_t2_110 find v(y_off_fq_nand3_t2_110) at=7.000000e-09
let threshold_off_fq_nand3_t2_110 = 0.47
meas tran crossing_off_fq_nand3_t2_110 trig at=5.900000e-09 targ v(limit_off_fq_nand3_t2_110) val=$&threshold_off_fq_nand3_t2_110 fall=1 td=7.000000e-09
let off_fq_nand3_t2_110_ns = crossing_off_fq_nand3_t2_110 * 1e9
if start_off_fq_nand3_t2_110 <= threshold_off_fq_nand3_t2_110
  let off_fq_nand3_t2_110_ns = 0
end
if off_fq_nand3_t2_110_ns >= 999.8
  let off_fq_nand3_t2_110_ns = 1000
end
let hold_fq_nand3_t2_ns = hold_fq_nand3_t2_011_ns
let hold_fq_nand3_t2_control_off_ns = off_fq_nand3_t2_011_ns
if hold_fq_nand3_t2_101_ns < hold_fq_nand3_t2_ns
  let hold_fq_nand3_t2_ns = hold_fq_nand3_t2_101_ns
  let hold_fq_nand3_t2_control_off_ns = off_fq_nand3_t2_101_ns
end
if hold_fq_nand3_t2_110_ns < hold_fq_nand3_t2_ns
  let hold_fq_nand3_t2_ns = hold_fq_nand3_t2_110_ns
  let hold_fq_nand3_t2_control_off_ns = off_fq_nand3_t2_110_ns
end
print hold_fq_nand3_t2_control_off_ns
print hold_fq_nand3_t2_ns
* the row's figure
let hold_ns = hold_fq_inv_t1_ns
if hold_fq_inv_t3_ns < hold_ns
  let hold_ns = hold_fq_inv_t3_ns
end
if hold_fq_nand3_t2_ns < hold_ns
  let hold_ns = hold_fq_nand3_t2_ns
end
print hold_ns
.endc
.end
