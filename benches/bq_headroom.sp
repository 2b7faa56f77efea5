* tavsqrtbiquad headroom: least Vds - Vdsat of the saturated devices at 2, 4 and 6 uA DC input, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtbiquad.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* One section, taken to its three input currents one after the other: each operating point is one
* section's, solved on its own. No transient operating point (optran below) and no nodeset: the
* wake flags are set by the bias cell's ended wake window at any operating point.

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 2u
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtbiquad
vout a iout 0
xld a vb output_load

.control
set num_threads=1
* No transient operating point: one that Newton, gmin or source stepping cannot reach fails the run.
optran 1 1 1 0 10u 0

* device listing for the post script, the same netlist at every current
listing e > bq_headroom.listing
set altshow
foreach k 2 4 6
  alter iin dc = {$k}u
  op
  * both wake flags set at the operating point
  let flag_a = v(xdut.xa.awake)/v(vdd)
  let flag_b = v(xdut.xb.awake)/v(vdd)
  let gain_{$k}u = i(vout)/{$k}u
  let flag_a_{$k}u = flag_a
  let flag_b_{$k}u = flag_b
  print gain_{$k}u flag_a_{$k}u flag_b_{$k}u
  if (flag_a < 0.9) or (flag_b < 0.9)
    echo "bq_headroom: at $k uA a wake flag is not set at the operating point"
    let void = no_such_vector
  end
  * one operating-point listing for each current
  show m : vds vdsat > bq_headroom_{$k}u.show
end
.endc
.end
