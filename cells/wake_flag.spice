* Wake-up flag: sets once a quarter-size copy of MF passes a share of the z input plus an offset, held until power-down
.subckt wake_flag sense zref waking awake hold pbr vdd vss nb pb pd tw

* sense: MF's copy on vcap, into its own PMOS mirror
xms ws sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=6 ad=0.35 as=0.35 pd=2.8 ps=2.8  $ a quarter of MF's width
xpsd ws ws rs vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ short, so the comparator follows a fast wake
xps wcmp ws rs vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.6 ps=3.6  $ sources the copy into wcmp
xsws rs pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ power-down

* threshold while waking: 0.026 of the z input's diode current and an explicit offset
xnwj wcmp waking wj vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ sinks only while waking, so the flag latches
xnwzt wj zref wzc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ 0.026 of the 4/2 self-cascode top at zref
xnwzb wzc zref wzd vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ triode bottom in two halves, 0.026 of 2/4
xnwzc wzd zref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.13 as=0.13 pd=1.5 ps=1.5
xnwo wj nb wo vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ explicit offset, so a dark zref still leaves a threshold
xnwo2 wo nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ in series: about 0.05 uA
xiw1p waking wcmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xiw1n waking wcmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5

* set once the wake window has ended, whatever the comparator reads: stronger than the clears below
xset wcmp tw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ L 0.35: at 0.15 its leakage in power-down doubles the hot supply current
xpbs pbr tw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ pb taken as up

* flag held clear until nb, then pb, are up
xizp nbz nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ weak: nbz falls once nb passes about 0.45 V
xizn nbz nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnwd wcmp nbz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5
xpbr pbr pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ a pb unit against 0.6 of an nb unit
xnbr pbr nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnbz pbr nbz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ pbr defined while powered down, so its inverter draws nothing
xipp pbz pbr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xipn pbz pbr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.13 as=0.13 pd=1.5 ps=1.5
xnwp wcmp pbz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.5 ps=1.5

* output switch drive, then offset return
xiw2p awake waking vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ weak, into xcw: the output switch closes over about 200 ns
xiw2n awake waking vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ weak
xcw awake vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
xiw3p hold awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.5 ps=1.5  $ skewed low: the return turns on as the output switch starts to conduct
xiw3n hold awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

cws ws vss 5f
.ends wake_flag
