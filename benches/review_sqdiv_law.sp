* sqdiv law against (Iz - b)^2/Ix, b = I0/16, over the filter's range of Iz
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0

* bias from the tuning source; i0a feeds x, i0b a diode in place of the other GM cell
xi0 i0 vb tuning_source
xbias i0 pd vdd 0 nb pb pdb i0a i0b tw bias
xlb i0b i0b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=10.2 ps=10.2

* divider, Iz sunk by the bench, q into a GM-like y diode
vx i0a x 0
vz z zm 0
iz zm 0 dc 4u
xdut x z q vdd 0 nb pb pd sqdiv
vq q qo 0
xqo qo qo 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.4 as=1.4 pd=12 ps=12

.control
set num_threads=1
dc iz 1.6u 10u 0.1u
let target = (i(vz) - 250n)^2/i(vx)
let sd_err_pct = 100*vecmax(abs(i(vq)/target - 1))
print sd_err_pct
.endc
.end
