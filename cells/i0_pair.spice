* Two more I0 copies from the pb line for the second integrator's GM x inputs, and a second pb reference, in the section
.subckt i0_pair i0c i0d vdd vss pb pd nb

xpca i0c pb rc vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four Ib units: 4 uA, as the bias's own outputs
xpcb i0c pb rc vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpcc i0c pb rc vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpcd i0c pb rc vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xspc rc pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down
xpda i0d pb rd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four Ib units: 4 uA
xpdb i0d pb rd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpdc i0d pb rd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xpdd i0d pb rd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xspd rd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down

* Second pb reference, of two four-unit legs: the section loads pb with about twice the filter's gate
* area, and 8 uA more slews it down nearly three times as fast while the mirror ratio stays as it was.
xn2ta pb nb n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ the bias's nb copy, four units: 4 uA
xn2tb pb nb n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2tc pb nb n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2td pb nb n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2ba n2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottoms
xn2bb n2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2bc n2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2bd n2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp2a pb pb r2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four Ib units, as the bias's pb diode
xp2b pb pb r2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp2c pb pb r2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp2d pb pb r2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xsp2 r2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down

xn3ta pb nb n3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ the bias's nb copy, four units: 4 uA
xn3tb pb nb n3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3tc pb nb n3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3td pb nb n3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3ba n3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottoms
xn3bb n3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3bc n3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn3bd n3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp3a pb pb r3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ four Ib units, as the bias's pb diode
xp3b pb pb r3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp3c pb pb r3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp3d pb pb r3 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xsp3 r3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6  $ power-down

cwp pb vss 100f  $ the pb line's run to the second integrator
.ends i0_pair
