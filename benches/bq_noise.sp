* tavsqrtbiquad noise, 4 uA DC input, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* One section: each analysis below solves its operating point alone. No transient operating point
* (optran below) and no nodeset: the wake flags are set by the bias cell's ended wake window at any
* operating point.

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vrng rngd 0 0
rrng rngd rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 1
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtbiquad

* The output current is sunk into a noiseless 1 kohm held at the load's voltage, so onoise / 1 kohm
* is the output current noise. vhold is set in the control section from the diode load below.
vhold hold 0 1.2
rsense hold iout 1k noisy=0

* the next stage's diode at 4 uA, only for its voltage
iload vload 0 dc 4u
xload vload vb output_load

.control
set num_threads=1
* No transient operating point: one that Newton, gmin or source stepping cannot reach fails the run.
optran 1 1 1 0 10u 0

* output pin held where the diode load would put it; both wake flags set at the operating point
op
let v_hold = v(vload) + 4u*1k
alter vhold dc = $&v_hold
let flag_a = v(xdut.xa.awake)/v(vdd)
let flag_b = v(xdut.xb.awake)/v(vdd)
if (flag_a lt 0.9) or (flag_b lt 0.9)
  echo "bq_noise: a wake flag is not set at the operating point"
  let void = no_such_vector
end

* cutoff of the fast range
ac dec 40 1k 100meg
let gain = abs(v(hold, iout))/1k
meas ac g0 find gain at=1k
let third = 0.70711*g0
meas ac fc when gain=third
let fc_fast_khz = fc/1000
print fc_fast_khz
let fc10 = 10*fc
set fc10_end = $&fc10

* One noise run from 100 Hz to 10 fc, 20 points a decade from 100 Hz, so that 1 kHz and 100 kHz are
* points of it: the input-referred densities there, and the output noise to 10 fc with every
* device's share in the second plot (points per summary 1).
noise v(hold, iout) iin dec 20 100 $fc10_end 1
setplot previous
let spot_1k = abs(frequency[20]/1k - 1)
let spot_100k = abs(frequency[60]/100k - 1)
if (spot_1k gt 1e-6) or (spot_100k gt 1e-6)
  echo "bq_noise: 1 kHz or 100 kHz is not a point of the noise run"
  let void = no_such_vector
end
let in_1k_fast_pa = 1e12*inoise_spectrum[20]
let in_100k_fast_pa = 1e12*inoise_spectrum[60]
print in_1k_fast_pa in_100k_fast_pa
write bq_noise_fast_spectrum.raw
setplot next
let out_10fc_fast_na = 1e9*onoise_total/1k
write bq_noise_fast_10fc.raw

* dynamic range of a 4 uA p-p sine against the noise to 10 fc
let dr_fast_db = 20*log10(1.4142u/(1e-9*out_10fc_fast_na))
print out_10fc_fast_na dr_fast_db
.endc
.end
