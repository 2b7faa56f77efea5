* tavsqrtfilter: ringing of the first divider's d4 after a 20 nA step into it, gm_core as drawn
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* the divider with a test current into d4, which the drawn core brings out as a port
.subckt sqdiv_step x z q vdd vss nb pb pd
xcore x yq z d3 d4 n3 n4 m4 vdd vss nb pb pd gm_core
xload x yq d3 d4 n3 n4 vdd vss gm_core_load
xcx d4 m4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xout z yq q vdd pb pd sqdiv_out
istep 0 d4 dc 0 pulse(0 20n 100n 1n 1n 1 2)
.ends sqdiv_step

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u
xpd iin 0 photodiode
xbias i0 pd vdd 0 nb pb pdb i0a i0b tw bias
xoff iin iout vdd 0 nb pb pd hold offset
xint iin z2 iout nin vcap z2 0 s1z s1x s2z s2x zn rng vdd 0 nb pb pd hold nin 0 tw waking integrator
xsd1 s1x s1z q1 vdd 0 nb pb pd sqdiv_step
xsd2 s2x s2z q2 vdd 0 nb pb pd sqdiv
xgm1 i0a q1 vcap g1d3 g1d4 g1n3 g1n4 g1m4 vdd 0 nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd 0 gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 g2m4 vdd 0 nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd 0 gm_core_load
vout a iout 0
xld a vb output_load

.save v(xsd1.d4)
.control
set num_threads=1
set filetype=binary
tran 0.25n 600n 0 0.25n
write ring.raw v(xsd1.d4)
.endc
.end
