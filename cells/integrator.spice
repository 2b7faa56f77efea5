* Integrator: MF on vcap, its copies, the input mirror and the range capacitor
.subckt integrator iin iout s1z s1x s2z s2x zp zn rng vdd vss pb pd pdb

* photodiode input mirror, Iin into s1z
xpin iin iin rin vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xpin2 nin iin rin vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xswin rin pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnint nin nin nic vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xninb nic nin vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnin2t s1z nin nic2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnin2b nic2 nin vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

* MF and its copies, one p-well at vss
xmf mfd zp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2
xswo iout pdb mfd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xmfa nx zp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2

* Iout copies into both divider x inputs
xpx nx nx rx vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xpx1 s1x nx rx vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xpx2 s2x nx rx vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xpx3 nout nx rx vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
xnot nout nout noc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnob noc nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xno2t s2z nout noc2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xno2b noc2 nout vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xswx rx pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* negative half of Ic
xnzt zn zn nzc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnzb nzc zn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnz2t zp zn nzc2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xnz2b nzc2 zn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

* integrating capacitor C and the slow-range bank 3C
xc zp vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xc3a p3 vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xc3b p3 vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xc3c p3 vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* range switch, and the plate held at quiescent vcap while open
xsr zp rngi p3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsh p3 rngb vrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xrep vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2
xirep vrep pb rr vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
xswr rr pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6

* range inverters
xir1p rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xir1n rngb rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xir2p rngi rngb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xir2n rngi rngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* deep n-well of MF, its copies and the replica
xpwf vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* wire loads
cwin iin vss 20f
cwv zp vss 30f
cwx nx vss 10f
cwn nin vss 10f
cwz zn vss 10f
.ends integrator
