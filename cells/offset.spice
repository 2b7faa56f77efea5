* Offset current: Ioff sunk at the input pin, so the input diode carries it, and the same taken back at the output pin
.subckt offset oin oret vdd vss nb pb pd hold

* Ioff at the input: two nb units. The input diode never carries less than this, so its pole holds in the dark.
xsnta oin nb snc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ nb unit, self-cascode top
xsntb oin nb snc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsnba snc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottoms
xsnbb snc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6

* dark pedestal: about half a unit more in than the return takes back
xspt oin nb spc vss sky130_fd_pr__nfet_01v8 w=0.95 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5  $ about 0.48 uA, sized on 30 mismatch samples of the dark output
xspb spc nb vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=4 ad=0.28 as=0.28 pd=2.5 ps=2.5

* return at the output
xpreta oret pb rret vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ pb unit: two take back Ioff
xpretb oret pb rret vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xswret rret hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ off until the output switch is on
.ends offset
