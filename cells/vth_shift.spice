* Vth level shifter: out = in - Vth while ML3 carries Ib
.subckt vth_shift in out fb n2 vdd vss nb pb pd

* top node, one unit above in
xib1 t pb s1 vdd sky130_fd_pr__pfet_01v8 w=12.6 l=2.83 ad=3.7 as=3.7 pd=25.8 ps=25.8  $ Ib at 2.2 units' area, as ML1's Vgs follows its current; not more, as pb must settle fast at wake-up
xsw1 s1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down; 5 mV at 1 uA
xml1a t t in in sky130_fd_pr__nfet_01v8_lvt w=1.26 l=9 ad=0.36 as=0.36 pd=3.1 ps=3.1  $ W/L of a 0.42/3 unit at nine times its area: off the isolator loop
xib2t in nb c2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ Ib sink returns ML1 current, not the diode
xib2b c2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode half of the self-cascode

* first follower, four units
xml2a s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.3 ps=2.3  $ 4 units of ML1's W/L, 1:4:4; the longer ML1 leaves d3 6 mV low
xml2b s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.3 ps=2.3
xml2c s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.3 ps=2.3
xml2d s2 t n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.3 ps=2.3
xsw2 s2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down
xib3t n2 nb c3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ Ib sink
xib3b c3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode half

* second follower, four units; its drain fb closes the isolator loop
xml3a fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ 4 units, source on d3: FVF input; short for the isolator loop's speed
xml3b fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xml3c fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xml3d fb n2 out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4
xibf fb pb sf vdd sky130_fd_pr__pfet_01v8 w=12.6 l=2.83 ad=3.7 as=3.7 pd=25.8 ps=25.8  $ FVF bias Ib, as xib1
xswf sf pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down

* output sink on its own diode
xib4 out g4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ returns ML3 current from d3 (W/L 5, near weak inversion, Vdsat 48 mV at ss_cold)
xib4d g4 g4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ diode matching xib4
xib5 g4 pb s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ Ib unit
xsw5 s4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down

.ends vth_shift
