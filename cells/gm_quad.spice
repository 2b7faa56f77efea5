* Translinear quad: input diodes M1, M2 and the triode/saturation pair M3, M4
.subckt gm_quad x y d3 d4 vss
xm1 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2  $ beta 180 uA/V2, Vov 0.19 V at 4 uA, 29 um2 (lvt L6 tt)
xm2 y y vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2  $ same as M1
xm3 d3 x vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2  $ triode or saturation, same as M1
xm4 d4 y vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2  $ triode or saturation, same as M1
.ends gm_quad
