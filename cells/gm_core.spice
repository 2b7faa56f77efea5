* Geometric-mean core: s sources (I3 + I4)/2 = sqrt(Ix Iy)
.include vth_shift.spice

* translinear quad, one p-well at vss
.subckt gm_quad x y d3 d4 vss
xm1 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=12 ps=12  $ beta 180 uA/V2, Vov 0.19 V at 4 uA, 29 um2 (lvt L6 tt)
xm2 y y vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=12 ps=12  $ same as M1
xm3 d3 x vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=12 ps=12  $ triode or saturation, same as M1
xm4 d4 y vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=12 ps=12  $ triode or saturation, same as M1
.ends gm_quad

* isolator: shunt feeds d from its own gate f, half-size copy sources into s
.subckt isolator d f s vdd pd
xsh d f r vdd sky130_fd_pr__pfet_01v8 w=25 l=2 ad=3.6 as=3.6 pd=26 ps=26  $ 2 units: up to 12 uA, |Vgs| 1.09 V (pfet L2 tt)
xcp s f r vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=3.6 as=3.6 pd=26 ps=26  $ 1 unit: half of the shunt current
xsw r pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down for shunt and copy together
xcc f d sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF Miller: loop margin
.ends isolator

.subckt gm_core x y s d3 d4 n3 n4 vdd vss nb pb pd
xq x y d3 d4 vss gm_quad

* drain targets d3 = Vg2 - Vth, d4 = Vg1 - Vth
xsa y d3 f3 n3 vdd vss nb pb pd vth_shift
xsb x d4 f4 n4 vdd vss nb pb pd vth_shift
xi3 d3 f3 s vdd pd isolator
xi4 d4 f4 s vdd pd isolator
.ends gm_core
