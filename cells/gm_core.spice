* Geometric-mean core: s sources (I3 + I4)/2 = sqrt(Ix Iy)
.include gm_quad.spice
.include vth_shift.spice
.include isolator.spice

.subckt gm_core x y s d3 d4 n3 n4 vdd vss nb pb pd
xq x y d3 d4 vss gm_quad

* drain targets d3 = Vg2 - Vth, d4 = Vg1 - Vth
xsa y d3 f3 n3 vdd vss nb pb pd vth_shift
xsb x d4 f4 n4 vdd vss nb pb pd vth_shift
xi3 d3 f3 s vdd pd isolator
xi4 d4 f4 s vdd pd isolator
.ends gm_core
