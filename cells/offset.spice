* Offset current: Ioff into an input diode, and the same taken back at an output pin
.subckt offset oin oret vdd pb pd hold
xpoff oin pb roff vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ Ioff: two Ib units wide, eight times the bleed
xswoff roff pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down
xpret oret pb rret vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ returns Ioff at the pin, matches xpoff
xswret rret hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ off until the output switch is on
.ends offset
