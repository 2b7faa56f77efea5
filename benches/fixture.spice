* Bench sources and loads around tavsqrtfilter

* 4 uA tuning current from a PMOS source on the bench supply
.subckt tuning_source i0 vb
iref ref 0 4u
xref ref ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
xout i0 ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
.ends tuning_source

* photodiode junction and its 1 pF; the photocurrent source sits beside it in each deck
.subckt photodiode k vss
xjunction vss k sky130_fd_pr__photodiode area=400 perim=80
cpd k vss 1p
.ends photodiode

* next stage: a PMOS diode like the filter's own input
.subckt output_load a vb
xload a a vb vb sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.1 as=4.1 pd=28.6 ps=28.6
.ends output_load
