* gm_core law against sqrt(Ix Iy) and its monotonicity, on the ports alone (the drawn cell keeps no device names)
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0

* bias from the tuning source; i0a feeds x, i0b a diode in place of the other GM cell
xi0 i0 vb tuning_source
xbias i0 pd vdd 0 nb pb pdb i0a i0b tw bias
xlb i0b i0b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2

* core, y from the bench, s into an MF-like diode
vx i0a x 0
iy 0 ym dc 4u
vy ym y 0
xdut x y s d3 d4 n3 n4 m4 vdd 0 nb pb pd gm_core
xload x y d3 d4 n3 n4 vdd 0 gm_core_load
vs s so 0
xso so so 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2

.control
set num_threads=1

* law over the filter's range, 0.4 to 2.5 I0, and monotonic from 0.1 to 4 I0
dc iy 0.4u 16u 0.1u
let iy = i(vy)
let is = i(vs)
let ratio = is/sqrt(i(vx)*iy)
let inside = (iy gt 1.599u) and (iy lt 10.001u)
let gm_err_pct = 100*vecmax(abs(ratio - 1)*inside)
let n = length(is)
let rise = is[1,n-1] - is[0,n-2]
let gm_monotonic = vecmin(rise) gt 0
print gm_err_pct gm_monotonic
.endc
.end
