* tavsqrtfilter first-order shape, fast range: phase at the -3 dB point, step overshoot, cutoff against gm(MF)/(2 pi C)
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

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
xbiasc i0c pd vdd 0 nbc pbc pdbc i0ac i0bc bias
xintc iinc ioutc mid mid mid mid vcapc znc rng vdd 0 pbc pd pdbc integrator
vmid mid 0 0.6
izn vdd znc dc 4u
rhold vcapc vhold 1g
vhold vhold 0 0.7
voutc loadc ioutc 0
xldc loadc vb output_load
icap 0 vcapc dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 100meg
let gain = abs(i(vout))
let phase = 180/pi*cph(i(vout))
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
meas ac phase_fc_deg find phase at=fc

* C from the admittance at 100 kHz, where the series resistor is under 0.1 % of the capacitor's reactance
let cap = imag(1/v(vcapc))/(2*pi*frequency)
meas ac c_vcap find cap at=100k
* MF carries Iout plus the offset current, so its gm is taken back to I0 by the square law: wc = sqrt(2 beta I0)/C
let gm_mf = @m.xdut.xint.xmf.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_mf = @m.xdut.xint.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_i0 = gm_mf*sqrt(4u/id_mf)
let fc_ratio = fc/(gm_i0/(2*pi*c_vcap))
let c_vcap_pf = c_vcap*1e12
let fc_khz = fc/1000
print fc_khz phase_fc_deg c_vcap_pf fc_ratio

set filetype=binary
tran 5n 12u
write first_order.raw i(vouts)
meas tran iout_peak max i(vouts) from=4u to=12u
meas tran iout_end avg i(vouts) from=11u to=12u
let overshoot_pct = 100*(iout_peak - iout_end)/(iout_end - 2u)
print overshoot_pct
.endc
.end
