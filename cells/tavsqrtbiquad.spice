* tavsqrtbiquad: square-root-domain second-order low-pass section, current in and out
* State I1 on integrator A (lossless), output I2 on integrator B (the first-order filter with input I1):
*   CA dI1/dt = g (Iin - I2),  CB dI2/dt = g (I1 - I2),  w0 = g/sqrt(CA CB),  Q = sqrt(CB/CA)
* The design Q sits below 0.707 so that the chains' measured lag brings the section flat.
.subckt tavsqrtbiquad iin iout i0 rng pd vdd vss
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xi0 i0c i0d vdd vss pb pd nb i0_pair
* Ioff sunk once at the section's input, taken back once at its output, on B's flag
xoff iin iout vdd vss nb pb pd holdb offset

* A: x = I1, z = Iin and z = I2 from B's export c2; its plate copy feeds B's input with no lead.
* Its output switch and its copy c2 sit at zero drain voltage and carry nothing.
* CA 7.5 pF, bank 25.8 pF; its leads reach only its own x copy and flag, so they are shortest
xa iin az2 vss anin acap ac1 vss as1z as1x as2z as2x azn rng vdd vss nb pb pd holda anin bin tw wakinga integrator
+ c_side=61.2 lead_len=1 bank_side=65.6 bank_lead_len=1 outer_lead_len=0.5
* Until B's flag is set, B's exports carry almost nothing and the lossless A would integrate the whole
* input, so A's own copy c1 closes A's loop as a first-order filter while B wakes.
xswa az2 wakingb ac1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ open once B is awake
xsda1 as1x as1z qa1 vdd vss nb pb pd sqdiv
xsda2 as2x as2z qa2 vdd vss nb pb pd sqdiv
xgma1 i0a qa1 acap ga1d3 ga1d4 ga1n3 ga1n4 ga1m4 vdd vss nb pb pd gm_core
xlda1 i0a qa1 ga1d3 ga1d4 ga1n3 ga1n4 vdd vss gm_core_load
xgma2 i0b qa2 azn ga2d3 ga2d4 ga2n3 ga2n4 ga2m4 vdd vss nb pb pd gm_core
xlda2 i0b qa2 ga2d3 ga2d4 ga2n3 ga2n4 vdd vss gm_core_load

* B: x = I2, z = I1 and z = I2; c1 to its own second z input, c2 from the top tap to A's, as the outer
* loop holds two chains' lag.
* Its flag compares with the section's input (A's nin), since its own z input is near zero at release.
* CB 3.75 pF, bank 13.7 pF; leads of about 25 and 27 kohm, set on the cutoff's spread over the corners
xb bin bz2 iout bnin bcap bz2 az2 bs1z bs1x bs2z bs2x bzn rng vdd vss nb pb pd holdb anin vss tw wakingb integrator
+ c_side=43.3 lead_len=24 bank_side=47.8 bank_lead_len=24 outer_lead_len=2
xsdb1 bs1x bs1z qb1 vdd vss nb pb pd sqdiv
xsdb2 bs2x bs2z qb2 vdd vss nb pb pd sqdiv
xgmb1 i0c qb1 bcap gb1d3 gb1d4 gb1n3 gb1n4 gb1m4 vdd vss nb pb pd gm_core
xldb1 i0c qb1 gb1d3 gb1d4 gb1n3 gb1n4 vdd vss gm_core_load
xgmb2 i0d qb2 bzn gb2d3 gb2d4 gb2n3 gb2n4 gb2m4 vdd vss nb pb pd gm_core
xldb2 i0d qb2 gb2d3 gb2d4 gb2n3 gb2n4 vdd vss gm_core_load
.ends tavsqrtbiquad
