* tavsqrtfilter model fit: the filter from its blocks with vcap held for ac, I0 = Iin = $current
.include $header
.include $netlist
.include $root/cells/sqdiv.spice
.include $root/cells/gm_core_load.spice
.include $root/benches/fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0

* tuning current, as the bench's source, one for each copy
.subckt tuning i0 vb
iref ref 0 $current
xref ref ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
xout i0 ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
.ends tuning
vdda vdda 0 {vdd}

* the top level with vcap split: integrator side and GM1 side, each through a meter
.subckt openloop iin iout i0 vc vdd vss pd
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xoff iin iout vdd vss nb pb pd hold offset
xint iin z2 iout nin vci z2 vss s1z s1x s2z s2x zn lo vdd vss nb pb pd hold nin vss tw waking integrator
vlo lo vss 0
xsd1 s1x s1z q1 vdd vss nb pb pd sqdiv
xsd2 s2x s2z q2 vdd vss nb pb pd sqdiv
xgm1 i0a q1 vcg g1d3 g1d4 g1n3 g1n4 g1m4 vdd vss nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd vss gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 g2m4 vdd vss nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd vss gm_core_load
vmi vc vci 0
vmg vc vcg 0
.ends openloop

* ac on the input, vcap held by a large capacitor
xi0a i0a vb tuning
vi0a i0a i0pa 0
iina iina 0 dc $current ac 1
xa iina iouta i0pa vca vdda 0 pd openloop
cbiga vca 0 1
vouta lda iouta 0
xlda lda vb output_load

* ac on vcap, through the same capacitor
xi0b i0b vb tuning
iinb iinb 0 dc $current
xb iinb ioutb i0b vcb vdd 0 pd openloop
cbigb vcb acb 1
vacb acb 0 dc 0 ac 1
voutb ldb ioutb 0
xldb ldb vb output_load

.control
set num_threads=1
op
let x_standing = @m.xa.xint.xnst.msky130_fd_pr__nfet_01v8[id]
print v(vca) v(i0pa) i(vdda) i(vouta) v(iina) i(vi0a) x_standing > op.txt
ac dec 20 10k 20meg
wrdata openloop_ac.txt v(iina) i(v.xa.vmi) i(v.xa.vmg) i(v.xb.vmi) i(v.xb.vmg)
.endc
.end
