* tavsqrtfilter noise, 4 uA DC input, fast and slow range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vrng rngd 0 0
rrng rngd rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 1
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter

* The output current is sunk into a noiseless 1 kohm held at the load's voltage, so onoise / 1 kohm
* is the output current noise. vhold is set in the control section from the diode load below.
vhold hold 0 1.2
rsense hold iout 1k noisy=0

* the next stage's diode at 4 uA, only for its voltage
iload vload 0 dc 4u
xload vload vb output_load

.control
set num_threads=1

* pin held where the diode load would put it
op
let v_hold = v(vload) + 4u*1k
alter vhold dc = $&v_hold
let v_pin = v(iout)
let v_supply = v(vdd)
set supply = $&v_supply
print v_pin

* fast range first, then rng high for the slow range
foreach range fast slow
  * cutoff of this range
  ac dec 40 1k 100meg
  let gain = abs(v(hold, iout))/1k
  meas ac g0 find gain at=1k
  let third = 0.70711*g0
  meas ac fc when gain=third
  let fc_{$range}_khz = fc/1000
  print fc_{$range}_khz
  let fc10 = 10*fc
  set fc_end = $&fc
  set fc10_end = $&fc10

  * input-referred density at 1 kHz and 100 kHz
  noise v(hold, iout) iin lin 1 1k 1k 1
  let in_1k_{$range}_pa = 1e12*inoise_spectrum
  print in_1k_{$range}_pa
  write noise_{$range}_1k.raw
  noise v(hold, iout) iin lin 1 100k 100k 1
  let in_100k_{$range}_pa = 1e12*inoise_spectrum
  print in_100k_{$range}_pa
  write noise_{$range}_100k.raw

  * output noise from 100 Hz to fc, and to 10 fc with every device's share
  noise v(hold, iout) iin dec 20 100 $fc_end
  let out_fc_{$range}_na = 1e9*onoise_total/1k
  print out_fc_{$range}_na
  noise v(hold, iout) iin dec 20 100 $fc10_end 1
  let out_10fc_{$range}_na = 1e9*onoise_total/1k
  write noise_{$range}_10fc.raw

  * dynamic range of a 4 uA p-p sine against the noise to 10 fc
  let dr_{$range}_db = 20*log10(1.4142u/(1e-9*out_10fc_{$range}_na))
  print out_10fc_{$range}_na dr_{$range}_db
  alter vrng dc = $supply
end
.endc
.end
