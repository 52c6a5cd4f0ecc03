* Second look at two figures of the tt Liberty of fq_inv_t1: the capacitance of A and the P1 to Y fall delay
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/fq_inv_t1.spice

* pin A: charge over swing from 0.08 V to 0.45 V, integrated by ngspice, in the evaluate state with Y low
xcap a1 p1a p2a y1 vdd vss fq_inv_t1
va1 a1 0 pwl(0 0.08 2n 0.08 2.1667n 0.45 20n 0.45)
vp1a p1a 0 0
vp2a p2a 0 1.2
cy1 y1 0 1f

* pin A: small-signal capacitance at the middle of its swing, same state
xac a2 p1b p2b y2 vdd vss fq_inv_t1
va2 a2 0 dc 0.265 ac 1
vp1b p1b 0 0
vp2b p2b 0 1.2
cy2 y2 0 1f

* output node: stack current and capacitance with A at the lowest 1, P1 low and P2 high
xdis a3 p1c p2c y3 vdd vss fq_inv_t1
va3 a3 0 0.45
vp1c p1c 0 0
vp2c p2c 0 1.2
vy3 y3 0 dc 0.9 ac 1

vvdd vdd 0 1.2
vvss vss 0 0

.control
tran 1p 6n 0 5p
meas tran charge_a integ i(va1) from=1.9n to=5n
let cap_a_ff = -charge_a / 0.37 * 1e15
print cap_a_ff

ac lin 1 1meg 1meg
let cap_a_ac_ff = imag(i(va2)) / (2 * pi * 1e6) * -1e15
print cap_a_ac_ff
let cap_y_ac_ff = imag(i(vy3)) / (2 * pi * 1e6) * -1e15
print cap_y_ac_ff

dc vy3 0.45 0.9 0.225
print -i(vy3)
.endc
.end
