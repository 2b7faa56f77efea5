* Isolator: the shunt feeds d from its own gate f, a half-size copy sources into s
.subckt isolator d f s vdd pd
xsh d f r vdd sky130_fd_pr__pfet_01v8 w=25 l=2 ad=3.6 as=3.6 pd=26 ps=26  $ twice the copy: up to 12 uA, |Vgs| 1.09 V (pfet L2 tt)
xcp s f r vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=3.6 as=3.6 pd=26 ps=26  $ half of the shunt current
xsw r pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down for shunt and copy together
xcc f d sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF Miller: 85 deg at 10 MHz
.ends isolator
