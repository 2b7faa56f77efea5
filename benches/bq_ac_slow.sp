* tavsqrtbiquad ac response, slow range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vrng rngset 0 {vdd}
.include bq_ac.inc
.end
