* tavsqrtbiquad ac response, fast and slow range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* Both wake flags are latches. The operating point starts them awake, as in normal operation.
.nodeset v(xfast.xa.waking)=0 v(xfast.xa.xflag.wcmp)={vdd} v(xfast.xa.awake)={vdd}
+ v(xfast.xb.waking)=0 v(xfast.xb.xflag.wcmp)={vdd} v(xfast.xb.awake)={vdd}
+ v(xslow.xa.waking)=0 v(xslow.xa.xflag.wcmp)={vdd} v(xslow.xa.awake)={vdd}
+ v(xslow.xb.waking)=0 v(xslow.xb.xflag.wcmp)={vdd} v(xslow.xb.awake)={vdd}

* A is lossless, so its plate is held at DC only through the outer loop, and Newton's steps on that
* operating point often stall at the microvolt. A 10 Gohm shunt on every node (under 0.1 nA each) and
* a 10 uV voltage tolerance mostly let it converge. Where it still falls to a transient operating
* point, whose DC is right but whose ac reads 3 to 8 % low, the ac is started again from a nearby
* solution: the input is moved a little, the point found, and the input set back. The ac's gain at
* 1 kHz must agree with the DC gain of two operating points; up to six starts are tried, and a run
* where none agrees is voided.
.options rshunt=1e10 vntol=1e-5

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
rfast lo rngf 1k
rslow hi rngs 1k

* fast range
xi0f i0f vb tuning_source
iinf iinf 0 dc 4u ac 1
xpdf iinf 0 photodiode
xfast iinf ioutf i0f rngf pd vdd 0 tavsqrtbiquad
voutf af ioutf 0
xldf af vb output_load

* slow range
xi0s i0s vb tuning_source
iins iins 0 dc 4u ac 1
xpds iins 0 photodiode
xslow iins iouts i0s rngs pd vdd 0 tavsqrtbiquad
vouts as iouts 0
xlds as vb output_load

.control
set num_threads=1
set filetype=binary
optran 1 1 1 100n 200u 0

* DC gain between 4 and 4.1 uA, from two operating points (a transient one has the right DC)
alter iinf dc = 4.1u
alter iins dc = 4.1u
op
let high_fast = i(voutf)
let high_slow = i(vouts)
set high_fast = "$&high_fast"
set high_slow = "$&high_slow"
alter iinf dc = 4u
alter iins dc = 4u
op
let dc_fast = ($high_fast - i(voutf))/0.1u
let dc_slow = ($high_slow - i(vouts))/0.1u
set dc_fast = "$&dc_fast"
set dc_slow = "$&dc_slow"

* ac from an operating point that Newton reached from a nearby solution; at most six starts, the
* voltage tolerance eased from 10 uV to 1 mV on the later ones
set converged = 0
set tolerances = ( 1e-5 1e-4 1e-4 1e-3 1e-3 1e-3 )
set index = 0
foreach start 4.001u 3.999u 4.003u 3.997u 4.01u 3.99u
  let index = $index + 1
  set index = "$&index"
  if $converged = 0
    option vntol = $tolerances[$index]
    alter iinf dc = $start
    alter iins dc = $start
    op
    alter iinf dc = 4u
    alter iins dc = 4u
    ac dec 40 1k 100meg
    let gain_fast = abs(i(voutf))
    let gain_slow = abs(i(vouts))
    meas ac g0_fast find gain_fast at=1k
    meas ac g0_slow find gain_slow at=1k
    let ac_dc_fast_pct = 100*abs(g0_fast/$dc_fast - 1)
    let ac_dc_slow_pct = 100*abs(g0_slow/$dc_slow - 1)
    if (ac_dc_fast_pct < 1) and (ac_dc_slow_pct < 1)
      set converged = 1
    else
      echo "bq_ac: the ac from the start at $start read $&g0_fast and $&g0_slow against $dc_fast and $dc_slow"
    end
  end
end
if $converged = 0
  echo "bq_ac: no start gave the ac its DC operating point"
  let void = no_such_vector
end
print ac_dc_fast_pct ac_dc_slow_pct

write bq_ac.raw i(voutf) i(vouts)
let third_fast = 0.70711*g0_fast
let third_slow = 0.70711*g0_slow
meas ac fc_fast when gain_fast=third_fast
meas ac fc_slow when gain_slow=third_slow
let tenth_fast = fc_fast/10
let tenth_slow = fc_slow/10
meas ac gain_tenth_fast find gain_fast at=tenth_fast
meas ac gain_tenth_slow find gain_slow at=tenth_slow
let fc_fast_khz = fc_fast/1000
let fc_slow_khz = fc_slow/1000
print fc_fast_khz fc_slow_khz

* peaking above the gain at 1 kHz (none reads 0), and the attenuation at ten times the cutoff
meas ac top_fast max gain_fast
meas ac top_slow max gain_slow
let peaking_fast_db = db(top_fast/g0_fast)
let peaking_slow_db = db(top_slow/g0_slow)
let ten_fast = 10*fc_fast
meas ac gain_ten_fast find gain_fast at=ten_fast
let stopband_fast_db = db(g0_fast/gain_ten_fast)
print peaking_fast_db peaking_slow_db stopband_fast_db
.endc
.end
