* Integrator: MF on the capacitor plate, copies of it on vcap, the input mirrors and the range capacitor
.subckt integrator iin iz2 iout nin zp c1 c2 s1z s1x s2z s2x zn rng vdd vss nb pb pd hold zref cpl tw waking
+ params: c_side=52.4 lead_len=7.3 bank_side=56.91 bank_lead_len=7.3 outer_lead_len=0.5
* C, the bank and both lead resistors per instance: MIM sides and poly lengths in um

* photodiode input mirror, Iin plus the offset cell's sink into s1z
xpin iin iin rin vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.6 ps=30.6  $ W/L 5 at Iin + Ioff: input pole near 8 MHz on the photodiode's 1 pF; 45 um2 for matching
xpin2 nin iin rin vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.6 ps=30.6  $ 1:1 copy
xswin rin pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down, shared source
xnint nin nin nic vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ self-cascode top, W/L 2: higher overdrive; 8 um2 against its flicker noise
xninb nic nin vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottom, W/L 0.5
xnin2t s1z nin nic2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ copy into the first divider sum
xnin2b nic2 nin vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottom

* MF reads the capacitor plate behind the lead resistor, so the output carries no lead
xmf mfd zc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ beta 180 uA/V2, gm 38 uS at 4 uA (lvt L6 tt)
xswo iout awake mfd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ output switch, closed once awake

* copies on vcap: the feedback chain sees the lead
xmfa nx zm vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ Iout copy for the x inputs
xmc1 c1 zm vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ exported copy, one load only: its own loop
xmc2 c2 zp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ exported copy, one load only: on the top tap, for a loop with two chains' lag
xmpl cpl zc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ exported copy on the plate, for a next stage fed with no lead

* Iout copies into both divider x inputs
xpx nx nx rx vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ diode for the Iout copies, W/L 4: nx near MF's drain voltage
xpx1 s1x nx rx vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ x of the first divider
xpx2 s2x nx rx vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ x of the second divider
xswx rx pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down, shared source

* Standing x current: both x inputs carry Imf + 0.38 uA, which lowers the loop gain by sqrt(Imf/(Imf + 0.38 uA)).
* In the dark this offsets the lift that the chains' longer lag gives the cutoff. z/x moves off 1, so more costs THD.
xnst nx nb nsc vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ 0.38 uA from nb
xnsb nsc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ triode bottom

* wake-up flag: a quarter-size MF copy on vcap against a share of the z input, zref
xflag zm zref waking awake hold pbr vdd vss nb pb pd tw wake_flag

* The GM cells stay dead until pb has settled, about 0.6 us after nb. The first divider is held off
* until then, so GM1 cannot drive vcap while GM2 is unable to answer.
xhz1 s1z pbr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* x floor while waking: 2 uA through the Iout mirror keeps nx out of cut-off and both dividers off their rail
xnxs nx waking nxj vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ open once awake
xnxt nxj nb nxc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ two nb units: 2.2 uA
xnxb nxc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ triode bottom

* z floor while waking: 2 uA more into both divider sums, so neither z node rests at a rail while the
* two chains still balance at Imf = Iin + Ioff
xzs1 s1z waking zj1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ open once awake
xzf1 zj1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ about 2 uA
xzs2 s2z waking zj2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ open once awake
xzf2 zj2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ about 2 uA

* second z input, the same mirrors as the photodiode input
xpz iz2 iz2 rz vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.6 ps=30.6  $ matches xpin
xpz2 nout iz2 rz vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.6 ps=30.6  $ matches xpin2
xswz rz pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ power-down, shared source
xnot nout nout noc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ matches xnint
xnob noc nout vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ matches xninb
xno2t s2z nout noc2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ into the second divider sum
xno2b noc2 nout vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ triode bottom

* negative half of Ic
xnzt zn zn nzc vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ self-cascode top, W/L 8: zn near vcap, as GM1's output sees; L 2 against flicker
xnzb nzc zn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ triode bottom
xnz2t zp zn nzc2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ sinks GM2 current from vcap
xnz2b nzc2 zn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ triode bottom

* integrating capacitor C behind the lead resistor, and the slow-range bank 3C
xrz2 zp zm vss sky130_fd_pr__res_high_po w=0.35 l={outer_lead_len}  $ top tap's extra lead; shortest in the first-order top, where c2 is unused
xrz zm zc vss sky130_fd_pr__res_high_po w=0.35 l={lead_len}  $ about 7.3 kohm: RC of 40 ns against 58 ns of lag, as more lifts the stopband at ff_cold
xc zc vss sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side}  $ 5.5 pF in the first-order top: fast cutoff centred on the corners
xr3 p3 p3c vss sky130_fd_pr__res_high_po w=1.34 l={bank_lead_len}  $ xrz scaled by the bank, so the slow range keeps the same lead
xc3a p3c vss sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}  $ slow range: three units, 3.6 C in all, as the forward lag costs the fast range more
xc3b p3c vss sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}  $ slow range
xc3c p3c vss sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}  $ slow range

* range switch, and the plate held at a replica of vcap while open
xsr zm rngi p3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ range switch, 315 ohm at vcap 0.66 V, ss_cold
xsh p3 rngb vrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ holds the open plate at vrep
xrep vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ MF replica at Iout
xpx4 vrep nx rx vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ replica leg of the Iout mirror, so vrep follows vcap

* range inverters
xir1p rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ range inverter
xir1n rngb rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ range inverter
xir2p rngi rngb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ range buffer
xir2n rngi rngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ range buffer

* deep n-well of MF, its copies and the replica
xpwf vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=70  $ MF p-well: five lvt units at 50 um2
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=560 perim=100  $ deep n-well to substrate

* wire loads
cwin iin vss 20f
cwz2 iz2 vss 20f
cwv zp vss 30f
cwx nx vss 10f
cwn nin vss 10f
cwo nout vss 10f
cwz zn vss 10f
.ends integrator
