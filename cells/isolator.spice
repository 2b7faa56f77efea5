* Isolator: the shunt feeds d from its own gate f, a half-size copy sources into s
.subckt isolator d f fz s vdd vss pd
xsha d f r vdd sky130_fd_pr__pfet_01v8 w=7.2 l=3.5 ad=2.1 as=2.1 pd=15 ps=15  $ shunt, two units: up to 12 uA, |Vgs| 1.23 V at 3 uA a unit (tt)
xshb d f r vdd sky130_fd_pr__pfet_01v8 w=7.2 l=3.5 ad=2.1 as=2.1 pd=15 ps=15
xcp s f r vdd sky130_fd_pr__pfet_01v8 w=7.2 l=3.5 ad=2.1 as=2.1 pd=15 ps=15  $ copy, one unit: gm/ID 9 at 3 uA, so its Vth mismatch counts less
xsw r pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down for shunt and copy together

* Miller capacitor behind a series resistor: its zero takes back the phase of the pole at d
xrz f vdd fz vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ triode, 55 to 170 kohm over the corners and the light
xcc d fz sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF; bottom plate on fz, off the d pole
.ends isolator
