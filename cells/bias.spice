* Bias: I0 in at i0; 4 uA to i0a, i0b; 1 uA unit lines nb, pb
.subckt bias i0 pd vdd vss nb pb pdb i0a i0b tw

* power-down inverter
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down inverter
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ power-down inverter

* I0 input, self-cascoded NMOS diode of four units
xsw0 i0 pdb nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ power-down: opens the I0 branch
xn0ta nb nb n0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ four units of the nb self-cascode
xn0tb nb nb n0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn0tc nb nb n0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn0td nb nb n0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn0ba n0 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottoms
xn0bb n0 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn0bc n0 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn0bd n0 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6

* copy into the PMOS reference diode
xn1ta pb nb n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ 4 uA into the PMOS reference
xn1tb pb nb n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1tc pb nb n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1td pb nb n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1ba n1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottoms
xn1bb n1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1bc n1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1bd n1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp0a pb pb r0 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four Ib units: pb reference
xp0b pb pb r0 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp0c pb pb r0 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp0d pb pb r0 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xsp0 r0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down, 4x an Ib switch

* tuning current to both GM cells
xpaa i0a pb ra vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four units: 4 uA to GM1 x
xpab i0a pb ra vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpac i0a pb ra vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpad i0a pb ra vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xspa ra pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down
xpba i0b pb rb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four units: 4 uA to GM2 x
xpbb i0b pb rb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpbc i0b pb rb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpbd i0b pb rb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xspb rb pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down

* bias lines parked while off
xpkp pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ parks pb at vdd while off
xpkn nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ parks nb at vss while off

* Wake window: tw is precharged to vdd while powered down, follows vdd up from a zero state through
* its capacitor, and is run down by a weak sink once nb is up. The flags take its end as set, so at an
* operating point, where the window has long ended, every flag has one state and no nodeset is needed.
xtwp tw pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ precharge while off
xtwa tw nb twm vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ sink, as the flag's offset: about 0.05 uA
xtwb twm nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.13 as=0.13 pd=1.5 ps=1.5
xctw tw vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF: window of about 35 us

* wire loads
cwn nb vss 50f
cwp pb vss 100f
.ends bias
