* tavsqrtfilter first-order shape, fast range: magnitude against a single pole, step, feedback lag
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* the top level with vcap and the divider outputs brought out, for the lag
.subckt filter_open iin iout i0 vcap q1 q2 vdd vss
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xoff iin iout vdd vss nb pb pd hold offset
xint iin z2 iout nin vcap z2 vss s1z s1x s2z s2x zn lo vdd vss nb pb pd hold nin vss tw waking integrator
xsd1 s1x s1z q1 vdd vss nb pb pd sqdiv
xsd2 s2x s2z q2 vdd vss nb pb pd sqdiv
xgm1 i0a q1 vcap g1d3 g1d4 g1n3 g1n4 g1m4 vdd vss nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd vss gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 g2m4 vdd vss nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd vss gm_core_load
vpd pd vss 0
vlo lo vss 0
.ends filter_open

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

* small signal at 4 uA
xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 1
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

* 2 to 6 uA step
xi0s i0s vb tuning_source
iins iins 0 pwl(0 2u 4u 2u 4.01u 6u)
xpds iins 0 photodiode
xstep iins iouts i0s rng pd vdd 0 tavsqrtfilter
vouts as iouts 0
xlds as vb output_load

* the integrator alone for the capacitance on vcap: mirror outputs into fixed voltages, vcap held
* near its operating point through 1 Gohm, so the chains add no conductance
xi0c i0c vb tuning_source
iinc iinc 0 dc 4u
xpdc iinc 0 photodiode
xbiasc i0c pd vdd 0 nbc pbc pdbc i0ac i0bc twc bias
xintc iinc z2c ioutc ninc vcapc z2c 0 mid mid mid mid znc rng vdd 0 nbc pbc pd holdc ninc 0 twc wakingc integrator
vmid mid 0 0.6
izn vdd znc dc 4u
rhold vcapc vhold 1g
vhold vhold 0 0.7
voutc loadc ioutc 0
xldc loadc vb output_load
icap 0 vcapc dc 0 ac 1

* Feedback lag. vcap is driven through 1 F, so the loop finds its own operating point. Run once with
* both divider outputs free and once frozen; the difference is the chains' transconductance from vcap
* back to vcap, and the frozen run leaves vcap's own admittance.
* The copies read the tap zm behind the top resistor, so the transconductance is taken from zm's voltage.
xi0l i0l vb tuning_source
iinl inl 0 dc 4u
xpdl inl 0 photodiode
xlag inl ioutl i0l vcl q1l q2l vdd 0 filter_open
cdl vcl acl 1
vacl acl 0 dc 0 ac 1
voutl al ioutl 0
xldl al vb output_load
cq1 q1l 0 1a
cq2 q2l 0 1a

.control
set num_threads=1
ac dec 40 1k 100meg
let gain = abs(i(vout))
let phase = 180/pi*cph(i(vout))
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
meas ac phase_fc_deg find phase at=fc

* magnitude above a single pole of the same cutoff, worst from fc to 10 fc
let excess = db(gain/g0) + 10*log10(1 + (frequency/fc)^2)
let fc10 = 10*fc
meas ac shape_excess_db max excess from=$&fc to=$&fc10

* C from the admittance at 100 kHz, where the series resistor is under 0.1 % of the capacitor's reactance
let cap = imag(1/v(vcapc))/(2*pi*frequency)
meas ac c_vcap find cap at=100k
* MF carries Iout plus the offset current, so its gm is taken back to I0 by the square law: wc = sqrt(2 beta I0)/C
let gm_mf = @m.xdut.xint.xmf.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_mf = @m.xdut.xint.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_i0 = gm_mf*sqrt(4u/id_mf)
let fc_ratio = fc/(gm_i0/(2*pi*c_vcap))
let c_vcap_pf = c_vcap*1e12
let gm_i0_us = gm_i0*1e6
let fc_khz = fc/1000
print fc_khz phase_fc_deg shape_excess_db c_vcap_pf gm_i0_us fc_ratio

* chain lag: group delay of that transconductance at 100 kHz, at Iin = 0, 4 and 6 uA
foreach k 0 4 6
  alter iinl dc = {$k}u
  alter cq1 c = 1a
  alter cq2 c = 1a
  ac lin 3 90k 110k
  let free = i(vacl)
  let lr = real(free[0])
  let li = imag(free[0])
  let hr = real(free[2])
  let hi = imag(free[2])
  set lo_re = $&lr lo_im = $&li hi_re = $&hr hi_im = $&hi
  alter cq1 c = 1
  alter cq2 c = 1
  ac lin 3 90k 110k
  let tfb = i(vacl)
  let tap = v(xlag.xint.zm)/v(vcl)
  let t_lo = (tfb[0] - ($lo_re + j($lo_im)))/tap[0]
  let t_hi = (tfb[2] - ($hi_re + j($hi_im)))/tap[2]
  let lag_ns_{$k}u = -1e9*(cph(t_hi) - cph(t_lo))/(2*pi*20k)
  let gfb_us_{$k}u = 1e6*abs(t_lo)
  print lag_ns_{$k}u gfb_us_{$k}u
end

set filetype=binary
tran 5n 12u
write first_order.raw i(vouts)
meas tran iout_peak max i(vouts) from=4u to=12u
meas tran iout_start avg i(vouts) from=3.5u to=4u
meas tran iout_end avg i(vouts) from=11u to=12u
let overshoot_pct = 100*(iout_peak - iout_end)/(iout_end - iout_start)

* fast part: how far the step runs ahead of a single pole at the measured cutoff in its first 100 ns
let rise = pos(time - 4u)*(time - 4u)
let pole = iout_start + (iout_end - iout_start)*(1 - exp(-2*pi*ac1.fc*rise))
let ahead = 100*(i(vouts) - pole)/(iout_end - iout_start)
meas tran fast_part_pct max ahead from=4u to=4.1u
print overshoot_pct fast_part_pct
* the budget's figures: only a part above the pole or ahead of it counts
let shape_above_pole_db = ac1.shape_excess_db*(ac1.shape_excess_db gt 0)
let fast_ahead_pct = fast_part_pct*(fast_part_pct gt 0)
print shape_above_pole_db fast_ahead_pct
.endc
.end
