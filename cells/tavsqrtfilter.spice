* tavsqrtfilter: square-root-domain first-order low-pass, current in and out
.subckt tavsqrtfilter iin iout i0 rng pd vdd vss
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xoff iin iout vdd vss nb pb pd hold offset
* one copy of MF feeds the second z input; the other sits at zero drain voltage and carries nothing
xint iin z2 iout nin vcap z2 vss s1z s1x s2z s2x zn rng vdd vss nb pb pd hold nin vss tw waking integrator
xsd1 s1x s1z q1 vdd vss nb pb pd sqdiv
xsd2 s2x s2z q2 vdd vss nb pb pd sqdiv
xgm1 i0a q1 vcap g1d3 g1d4 g1n3 g1n4 g1m4 vdd vss nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd vss gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 g2m4 vdd vss nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd vss gm_core_load
.ends tavsqrtfilter
