* tavsqrtfilter wake window: from power-down release and from a zero state, dark input
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The window ends where tw has fallen 0.6 V below the supply: the flags' set devices start to
* conduct there at the fast corners, and later at the slow ones.

vb vb 0 {vdd}
vlo lo 0 0

* power-down release at 1 us
vddp vddp 0 {vdd}
vpdp pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpdp pdsrc pdp 1k
rrngp lo rngp 1k
xi0p i0p vb tuning_source
iinp iinp 0 dc 0
xpdp iinp 0 photodiode
xrel iinp ioutp i0p rngp pdp vddp 0 tavsqrtfilter
voutp ap ioutp 0
xldp ap vb output_load

* zero state: supply ramps in 100 ns from t = 0
vddz vddz 0 pwl(0 0 100n {vdd})
vpdz pdz 0 0
rrngz lo rngz 1k
xi0z i0z vb tuning_source
iinz iinz 0 dc 0
xpdz iinz 0 photodiode
xzero iinz ioutz i0z rngz pdz vddz 0 tavsqrtfilter
voutz az ioutz 0
xldz az vddz output_load

.save v(xrel.tw) v(xzero.tw) v(vddp)
.control
set num_threads=1
tran 50n 60u 0 50n uic
let end_level = v(vddp)[0] - 0.6
meas tran t_end_pd when v(xrel.tw)=end_level fall=1
meas tran t_end_zero when v(xzero.tw)=end_level fall=1
let window_pd_us = (t_end_pd - 1u)*1e6
let window_zero_us = t_end_zero*1e6
print window_pd_us window_zero_us
.endc
.end
