* Second look at the phases bench at tt 25 C: gap41, gap23 and w of cycle 4, measured by ngspice itself
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../cells/fq_ss/fq_ss.spice
.include ../../cells/fq_cs_x1/fq_cs_x1.spice

* CLK at 100 MHz as a PWL, 50 ps edges, first rise from 1 ns, so the 50 % rise of cycle 4 is at 31.025 ns
Vdd vdd 0 1.2
Vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 6n 1.2 6.05n 0 11n 0 11.05n 1.2 16n 1.2 16.05n 0
+ 21n 0 21.05n 1.2 26n 1.2 26.05n 0 31n 0 31.05n 1.2 36n 1.2 36.05n 0 41n 0 41.05n 1.2 46n 1.2 46.05n 0)
xsource clk ss1 ss2 vdd 0 fq_ss
xgenerator ss1 ss2 p1 p2 p3 p4 vdd 0 fq_cs_x1
cp1 p1 0 40f
cp2 p2 0 40f
cp3 p3 0 40f
cp4 p4 0 40f

.control
tran 1p 46n 0 1p

* gap41: P4 falls after the rise of CLK, P1 and P2 rise after it
meas tran p4_fall when v(p4)=0.6 fall=1 td=31.025n
meas tran p1_rise when v(p1)=0.6 rise=1 td=31.025n
meas tran p2_rise when v(p2)=0.6 rise=1 td=31.025n
let first = p2_rise
if p1_rise < p2_rise
  let first = p1_rise
end
let gap41_ps = (first - p4_fall) * 1e12
print gap41_ps

* gap23: P2 falls after the fall of CLK at 36.025 ns, P3 and P4 rise after the rise of P2
meas tran p2_fall when v(p2)=0.6 fall=1 td=36.025n
meas tran p3_rise when v(p3)=0.6 rise=1 td=33n
meas tran p4_rise when v(p4)=0.6 rise=1 td=33n
let first = p4_rise
if p3_rise < p4_rise
  let first = p3_rise
end
let gap23_ps = (first - p2_fall) * 1e12
print gap23_ps

meas tran w trig v(ss1) val=0.6 rise=1 td=31.025n targ v(ss2) val=0.6 rise=1 td=31.025n
let w_ps = w * 1e12
print w_ps
.endc
.end
