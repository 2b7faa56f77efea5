* gm_core alone: y stepped 2 -> 6 -> 2 uA with x at 4 uA; the ringing of i(s) shows the isolator loops' margin
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0

* bias lines of 1 uA units: a self-cascoded NMOS diode fed from 1 uA (nb), its copy into a PMOS diode
* behind a power-down switch like the cell's Ib units (pb)
ibias vdd nb dc 1u
xnbt nb nb nbc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnbb nbc nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnct pb nb ncc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xncb ncc nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb pb pb pbs vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpbsw pbs pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* x from the 4 uA PMOS source; y from a PMOS mirror whose reference steps with 10 ns edges
xix xo vb tuning_source
vx xo x 0
iyref yref 0 pwl(0 2u 1u 2u 1.01u 6u 3u 6u 3.01u 2u)
xyref yref yref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
xyout yo yref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
vy yo y 0

* the cell, the loads beside it that its extraction cannot give, and s into the filter's diode load
xdut x y s d3 d4 n3 n4 m4 vdd 0 nb pb pd gm_core
xload x y d3 d4 n3 n4 vdd 0 gm_core_load
vs s so 0
xso so so 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2

.save v(s) v(d3) v(d4) vs#branch vx#branch vy#branch
.tran 1n 5u

* settled values before each step, at its end, and the extremes that follow each step
.meas tran is_low avg i(vs) from=0.7u to=1u
.meas tran ix_low avg i(vx) from=0.7u to=1u
.meas tran iy_low avg i(vy) from=0.7u to=1u
.meas tran is_high avg i(vs) from=2.5u to=3u
.meas tran ix_high avg i(vx) from=2.5u to=3u
.meas tran iy_high avg i(vy) from=2.5u to=3u
.meas tran is_end avg i(vs) from=4.5u to=5u
.meas tran is_peak max i(vs) from=1u to=3u
.meas tran is_dip min i(vs) from=3u to=5u

* overshoot in percent of each step, the larger of the two, and the law i(s) = sqrt(Ix Iy) once settled
.meas tran overshoot_rise_pct param='100*(is_peak - is_high)/(is_high - is_low)'
.meas tran overshoot_fall_pct param='100*(is_end - is_dip)/(is_high - is_end)'
.meas tran overshoot_pct param='max(overshoot_rise_pct, overshoot_fall_pct)'
.meas tran ratio_low param='is_low/sqrt(ix_low*iy_low)'
.meas tran ratio_high param='is_high/sqrt(ix_high*iy_high)'
.end
