* tavsqrtbiquad ac response, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vrng rngset 0 0
.include bq_ac.inc
.end
