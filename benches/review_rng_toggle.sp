* tavsqrtfilter range toggle under 2, 4 and 6 uA DC input: fast to slow at 2 us, back to fast at 42 us
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vrng rngsrc 0 pwl(0 0 2u 0 2.001u {vdd} 42u {vdd} 42.001u 0)
rrng rngsrc rng 1k

* 2 uA
xi02 i02 vb tuning_source
iin2 iin2 0 dc 2u
xpd2 iin2 0 photodiode
xd2 iin2 iout2 i02 rng pd vdd 0 tavsqrtfilter
vout2 a2 iout2 0
xld2 a2 vb output_load

* 4 uA
xi04 i04 vb tuning_source
iin4 iin4 0 dc 4u
xpd4 iin4 0 photodiode
xd4 iin4 iout4 i04 rng pd vdd 0 tavsqrtfilter
vout4 a4 iout4 0
xld4 a4 vb output_load

* 6 uA
xi06 i06 vb tuning_source
iin6 iin6 0 dc 6u
xpd6 iin6 0 photodiode
xd6 iin6 iout6 i06 rng pd vdd 0 tavsqrtfilter
vout6 a6 iout6 0
xld6 a6 vb output_load

.save i(vout2) i(vout4) i(vout6) v(xd2.vcap) v(xd4.vcap) v(xd6.vcap) v(xd2.xint.p3) v(xd4.xint.p3) v(xd6.xint.p3)
.control
set num_threads=1
set filetype=binary
tran 2n 82u 0 10n
write review_rng_toggle.raw i(vout2) i(vout4) i(vout6) v(xd2.vcap) v(xd4.vcap) v(xd6.vcap) v(xd2.xint.p3) v(xd4.xint.p3) v(xd6.xint.p3)

* Worst move of Iout from its level before each toggle. The first 20 ns are taken apart as the
* switching glitch: the range switch's gate edge kicks vcap for a few nanoseconds.
foreach level 2 4 6
  meas tran before_slow_$level avg i(vout$level) from=1.5u to=2u
  meas tran before_fast_$level avg i(vout$level) from=41.5u to=42u
  let move_slow_$level = abs(i(vout$level) - before_slow_$level)
  let move_fast_$level = abs(i(vout$level) - before_fast_$level)
  meas tran glitch_slow_$level max move_slow_$level from=2u to=2.02u
  meas tran glitch_fast_$level max move_fast_$level from=42u to=42.02u
  meas tran step_slow_$level max move_slow_$level from=2.02u to=42u
  meas tran step_fast_$level max move_fast_$level from=42.02u to=82u
  let glitch = 1e6*(glitch_slow_$level + glitch_fast_$level + abs(glitch_slow_$level - glitch_fast_$level))/2
  let step = 1e6*(step_slow_$level + step_fast_$level + abs(step_slow_$level - step_fast_$level))/2
  echo "glitch_{$level}u_ua = $&glitch"
  echo "step_{$level}u_ua = $&step"
end
meas tran iout_slow avg i(vout4) from=37u to=42u
meas tran iout_fast avg i(vout4) from=77u to=82u
.endc
.end
