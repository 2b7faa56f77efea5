* Squarer/divider: q = (Iz - Ib/4)^2 / Ix for Iz sunk from z

* loop output: z sets the current into the core's M2 diode yq and its copy q
.subckt sqdiv_out z yq q vdd pb pd
xmq yq z rq vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6  $ q up to 12 uA, gm 50 uS at 4 uA (pfet L2 tt)
xmq2 q z rq vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6  $ copy of Mq
xswq rq pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down
xrch z zch vdd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 15 kohm: zero near the divider loop's crossover
xch zch rq sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3  $ 0.74 pF: divider loop, 60 deg on the drawn core at ff_cold

* bleed of I0/16 into z
xbl z pb rb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 1/4 of an Ib unit: 250 nA
xswb rb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ power-down
cwq yq vdd 10f
cwz z vdd 10f
.ends sqdiv_out

.subckt sqdiv x z q vdd vss nb pb pd
xcore x yq z d3 d4 n3 n4 m4 vdd vss nb pb pd gm_core
xload x yq d3 d4 n3 n4 vdd vss gm_core_load
xout z yq q vdd pb pd sqdiv_out

* The divider loop runs through the x-side isolator's follower and adds to its gain, so that loop
* needs a lower crossover than in a GM cell: more Miller capacitance on the core's m4.
xcx d4 m4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF, 0.39 pF with the core's own; bottom plate on m4
.ends sqdiv
