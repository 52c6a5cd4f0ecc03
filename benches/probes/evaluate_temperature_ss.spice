* fq_inv_t1 evaluate time at the lowest 1 over temperature, ss 1.08 V
.lib cornerMOSlv.lib mos_ss
.include ../../build/extracted/fq_inv_t1.spice

* Phases
* P1 and P2 rise at 1.0 ns and P1 falls at 2.5 ns (50 % points). P2 stays
* high, so the evaluate is timed from the fall of P1.
Vdd vdd 0 1.08
Vp1 p1 0 pwl(0 0 0.975n 0 1.025n 1.08 2.475n 1.08 2.525n 0)
Vp2 p2 0 pwl(0 0 0.975n 0 1.025n 1.08)

Va a 0 0.45
Xg a p1 p2 y vdd 0 fq_inv_t1
Cy y 0 3f

.control
set num_threads=1

* 125 C
option temp=125
tran 10p 100n
meas tran vpre_hot find v(y) at=2.45n
meas tran tev_hot trig v(p1) val=0.54 fall=1 targ v(y) val=0.12 fall=1

* 25 C
option temp=25
tran 10p 100n
meas tran vpre_warm find v(y) at=2.45n
meas tran tev_warm trig v(p1) val=0.54 fall=1 targ v(y) val=0.12 fall=1

* -40 C
option temp=-40
tran 10p 100n
meas tran vpre_cold find v(y) at=2.45n
meas tran tev_cold trig v(p1) val=0.54 fall=1 targ v(y) val=0.12 fall=1

* Each run keeps its figures in its own plot
let ratio_cold_hot = tran3.tev_cold / tran1.tev_hot
let ratio_warm_hot = tran2.tev_warm / tran1.tev_hot
print ratio_cold_hot ratio_warm_hot
.endc
.end
