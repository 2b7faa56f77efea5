* Vth level shifter: out = in - Vth while ML3 carries Ib
.subckt vth_shift in out fb n2 vdd vss nb pb pd

* top node, one unit above in
xib1 t pb s1 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ Ib unit: 1 uA, |Vgs| 1.08 V, Vdsat 0.09 V (pfet L2 tt)
xsw1 s1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down; 5 mV at 1 uA
xml1a t t in in sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ unit finger 0.42/3: short for the isolator loop's speed
xib2t in nb c2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ Ib sink returns ML1 current, not the diode
xib2b c2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode half of the self-cascode

* first follower, three units
xml2a s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ 3 units: with ML3 at 4, cancels moderate inversion
xml2b s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xml2c s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsw2 s2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down
xib3t n2 nb c3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ Ib sink
xib3b c3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode half

* second follower, four units; its drain fb closes the isolator loop
xml3a fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ 4 units, source on d3: FVF input
xml3b fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xml3c fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xml3d fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xibf fb pb sf vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ FVF bias Ib
xswf sf pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down

* output sink on its own diode
xib4 out g4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ returns ML3 current from d3 (W/L 5, near weak inversion, Vdsat 48 mV at ss_cold)
xib4d g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ diode matching xib4
xib5 g4 pb s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ Ib unit like xibf
xsw5 s4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down

.ends vth_shift
