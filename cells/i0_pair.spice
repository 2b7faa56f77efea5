* Two more I0 copies from the pb line, for the second integrator's GM x inputs in the section
.subckt i0_pair i0c i0d vdd vss pb pd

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

cwp pb vss 100f  $ the pb line's run to the second integrator
.ends i0_pair
