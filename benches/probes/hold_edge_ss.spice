* fq_inv_t1 hold of a 1 with and without the P2 falling edge, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include ../../build/extracted/fq_inv_t1.spice
.temp 125

* Phases
* P1 and P2 rise at 1.0 ns and P1 falls at 2.5 ns (50 % points). P2_on
* stays high, and each numbered copy's P2 falls 20 to 120 ns after P1.
* P2_cycle is placed by the control section once the hold with P2 on is
* known.
Vdd vdd 0 1.08
Vp1 p1 0 pwl(0 0 0.975n 0 1.025n 1.08 2.475n 1.08 2.525n 0)
Vp2_on p2_on 0 pwl(0 0 0.975n 0 1.025n 1.08)
Vp2_20 p2_20 0 pwl(0 0 0.975n 0 1.025n 1.08 22.475n 1.08 22.525n 0)
Vp2_40 p2_40 0 pwl(0 0 0.975n 0 1.025n 1.08 42.475n 1.08 42.525n 0)
Vp2_60 p2_60 0 pwl(0 0 0.975n 0 1.025n 1.08 62.475n 1.08 62.525n 0)
Vp2_80 p2_80 0 pwl(0 0 0.975n 0 1.025n 1.08 82.475n 1.08 82.525n 0)
Vp2_100 p2_100 0 pwl(0 0 0.975n 0 1.025n 1.08 102.475n 1.08 102.525n 0)
Vp2_120 p2_120 0 pwl(0 0 0.975n 0 1.025n 1.08 122.475n 1.08 122.525n 0)
Vp2_cycle p2_cycle 0 pwl(0 0 0.975n 0 1.025n 1.08)

* Gates holding a 1 with A at the highest 0
* 4 fF on Y makes about 5 fF with the cell's own capacitance.
Va a 0 0.12
Xg_on a p1 p2_on y_on vdd 0 fq_inv_t1
Xg_20 a p1 p2_20 y_20 vdd 0 fq_inv_t1
Xg_40 a p1 p2_40 y_40 vdd 0 fq_inv_t1
Xg_60 a p1 p2_60 y_60 vdd 0 fq_inv_t1
Xg_80 a p1 p2_80 y_80 vdd 0 fq_inv_t1
Xg_100 a p1 p2_100 y_100 vdd 0 fq_inv_t1
Xg_120 a p1 p2_120 y_120 vdd 0 fq_inv_t1
Xg_cycle a p1 p2_cycle y_cycle vdd 0 fq_inv_t1
Cy_on y_on 0 4f
Cy_20 y_20 0 4f
Cy_40 y_40 0 4f
Cy_60 y_60 0 4f
Cy_80 y_80 0 4f
Cy_100 y_100 0 4f
Cy_120 y_120 0 4f
Cy_cycle y_cycle 0 4f

.control
set num_threads=1
tran 100p 600n

* Hold with P2 on
meas tran vpre find v(y_on) at=2.45n
meas tran hold_on trig v(p1) val=0.54 fall=1 targ v(y_on) val=0.45 fall=1

* Y just after each P2 edge and its step against the copy with P2 on
foreach d 20 40 60 80 100 120
  let edge = 2.5n + $d * 1n + 0.5n
  meas tran y_on_at_$d find v(y_on) at=$&edge
  meas tran y_after_$d find v(y_$d) at=$&edge
  let step_mv_$d = 1000 * (y_on_at_$d - y_after_$d)
  print step_mv_$d
end

* Hold after an early edge, with the control device off
meas tran hold_after_20 trig v(p1) val=0.54 fall=1 targ v(y_20) val=0.45 fall=1
meas tran hold_after_40 trig v(p1) val=0.54 fall=1 targ v(y_40) val=0.45 fall=1

* Clock whose hold window equals the hold with P2 on
* The window runs from the fall of P1 to the end of t4, so the period is
* the hold plus w (1.5 ns) and the 4 to 1 gap (0.1 ns). CLK has equal high
* and low times, so P2 falls one gap before half the period. The times are
* kept in variables because the next run opens a new plot.
let period = hold_on + 1.6n
let period_ns = period * 1e9
print period_ns
let edge_start = 1n + period / 2 - 0.1n - 25p
let edge_end = edge_start + 50p
let window_end = 1n + period - 0.1n
set window_end = "$&window_end"
alter @vp2_cycle[pwl] = [ 0 0 0.975n 0 1.025n 1.08 $&edge_start 1.08 $&edge_end 0 ]
tran 100p 600n
meas tran y_cycle_window_end find v(y_cycle) at=$window_end
.endc
.end
