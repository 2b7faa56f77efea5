* Geometric-mean core: s sources (I3 + I4)/2 = sqrt(Ix Iy)
.include gm_quad.spice
.include vth_shift.spice
.include isolator.spice

.subckt gm_core x y s d3 d4 n3 n4 m4 vdd vss nb pb pd
xq x y d3 d4 vss gm_quad

* drain targets d3 = Vg2 - Vth, d4 = Vg1 - Vth; m4, the d4 isolator's Miller node, is brought out for
* the divider's larger capacitor
xsa y d3 f3 n3 vdd vss nb pb pd vth_shift
xsb x d4 f4 n4 vdd vss nb pb pd vth_shift
xi3 d3 f3 m3 s vdd vss pd isolator
xi4 d4 f4 m4 s vdd vss pd isolator
.ends gm_core
