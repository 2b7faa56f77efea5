* tavsqrtfilter model fit: the first divider's ceiling, its z sunk through the integrator's input mirror
.include $header
.include $netlist
.include $root/cells/sqdiv.spice
.include $root/cells/gm_core_load.spice
.include $root/benches/fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
vzn zn 0 0
vhold hold 0 0.9
vs s 0 0.7

* bias from the bench's tuning source
xi0 i0 vb tuning_source
xbias i0 pd vdd 0 nb pb pdb i0a i0b tw bias
xlb i0b i0b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=6 ad=1.39 as=1.39 pd=10.2 ps=10.2

* input mirror into the divider's sum node, vcap grounded so that the copies are off
iin iin 0 dc $current
xint iin z2 hold nin 0 z2 0 z hold hold hold zn lo vdd 0 nb pb pd flag nin 0 tw waking integrator

* divider with x from the bench, q into a GM cell as in the filter
ix vdd xb dc $current
vx xb x 0
xsd x z q vdd 0 nb pb pd sqdiv
vq q y 0
xgm i0a y s d3 d4 n3 n4 m4 vdd 0 nb pb pd gm_core
xld i0a y d3 d4 n3 n4 vdd 0 gm_core_load

.control
set num_threads=1
dc iin $start $stop $step
wrdata divider_dc.txt i(vq)
.endc
.end
