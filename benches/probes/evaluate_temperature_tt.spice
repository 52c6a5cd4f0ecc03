* fq_inv_t1 evaluate time at the lowest 1, tt 1.2 V 25 C reference
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/fq_inv_t1.spice
.temp 25

* Phases
* P1 and P2 rise at 1.0 ns and P1 falls at 2.5 ns (50 % points). P2 stays
* high, so the evaluate is timed from the fall of P1.
Vdd vdd 0 1.2
Vp1 p1 0 pwl(0 0 0.975n 0 1.025n 1.2 2.475n 1.2 2.525n 0)
Vp2 p2 0 pwl(0 0 0.975n 0 1.025n 1.2)

Va a 0 0.45
Xg a p1 p2 y vdd 0 fq_inv_t1
Cy y 0 3f

.control
set num_threads=1
tran 10p 100n
meas tran vpre_tt find v(y) at=2.45n
meas tran tev_tt trig v(p1) val=0.6 fall=1 targ v(y) val=0.12 fall=1
.endc
.end
