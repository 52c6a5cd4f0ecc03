* fq_inv_t1 with a static input that falls early in t2, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/fq_inv_t1.spice
.include ../../build/extracted/fq_inv_t3.spice
.temp 25

* Phases at 100 MHz
* P1 and P2 rise at 1.0 ns, P1 falls at 2.5 ns, P2 at 5.9 ns, P3 and P4
* rise at 6.0 ns, P3 falls at 7.5 ns and P4 at 10.9 ns (50 % points).
Vdd vdd 0 1.2
Vp1 p1 0 pulse(0 1.2 0.975n 50p 50p 1.45n 10n)
Vp2 p2 0 pulse(0 1.2 0.975n 50p 50p 4.85n 10n)
Vp3 p3 0 pulse(0 1.2 5.975n 50p 50p 1.45n 10n)
Vp4 p4 0 pulse(0 1.2 5.975n 50p 50p 4.85n 10n)

* Inputs
* low and held are references for a 1 and a 0. weak and full start high
* and fall 0.3 ns after P1, weak at the stated levels, full as a kit flop.
Va_low a_low 0 0.12
Va_held a_held 0 0.45
Va_weak a_weak 0 pwl(0 0.45 2.775n 0.45 2.825n 0.12)
Va_full a_full 0 pwl(0 1.2 2.775n 1.2 2.825n 0)

* Gates with a type 3 reader and 3 fF on Y
Xg_low a_low p1 p2 y_low vdd 0 fq_inv_t1
Xg_held a_held p1 p2 y_held vdd 0 fq_inv_t1
Xg_weak a_weak p1 p2 y_weak vdd 0 fq_inv_t1
Xg_full a_full p1 p2 y_full vdd 0 fq_inv_t1
Cy_low y_low 0 3f
Cy_held y_held 0 3f
Cy_weak y_weak 0 3f
Cy_full y_full 0 3f
Xr_low y_low p3 p4 r_low vdd 0 fq_inv_t3
Xr_held y_held p3 p4 r_held vdd 0 fq_inv_t3
Xr_weak y_weak p3 p4 r_weak vdd 0 fq_inv_t3
Xr_full y_full p3 p4 r_full vdd 0 fq_inv_t3
Cr_low r_low 0 1f
Cr_held r_held 0 1f
Cr_weak r_weak 0 1f
Cr_full r_full 0 1f

.control
set num_threads=1
tran 5p 12.6n

* Y at the end of t1, t2, t3 and t4, and at the next precharge
foreach s low held weak full
  meas tran y_t1_$s find v(y_$s) at=2.45n
  meas tran y_t2_$s find v(y_$s) at=5.85n
  meas tran y_t3_$s find v(y_$s) at=7.45n
  meas tran y_t4_$s find v(y_$s) at=10.85n
  meas tran ymin_t3t4_$s min v(y_$s) from=5.95n to=10.85n
  meas tran ymax_t3t4_$s max v(y_$s) from=5.95n to=10.85n
  meas tran y_next_t1_$s find v(y_$s) at=12.45n
  meas tran reader_t4_$s find v(r_$s) at=10.85n
end
.endc
.end
