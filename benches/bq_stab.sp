* tavsqrtbiquad loop gains: the four divider loops, every isolator loop, B's own loop and the outer loop
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include ../cells/gm_quad.spice
.include ../cells/vth_shift.spice
.include ../cells/isolator.spice
.include loop_probe.spice
.include fixture.spice

* Each loop is opened where a high-impedance drain feeds a low-impedance node: a 0 V meter
* carries the returned current and a current source injects beside it, so T = -i_return/i_node.
* Every break is closed at DC, so the operating point is the section's own.

* a loop opened at a node: returned current through the meter, test current beside it
.subckt loop_break from node
vret from node 0
iinj 0 node dc 0 ac 0
.ends loop_break

* divider opened outside the cell, at the core's y port, around the real gm_core
.subckt sqdiv_open x z q vdd vss nb pb pd
xcore x yq z d3 d4 n3 n4 m4 vdd vss nb pb pd gm_core
xload x yq d3 d4 n3 n4 vdd vss gm_core_load
xcx d4 m4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xout z yqr q vdd pb pd sqdiv_out
xbreak yqr yq loop_break
.ends sqdiv_open

* Schematic copy of gm_core with both isolator loops broken where each shifter's output meets d3 or
* d4, as in benches/stab.sp: every path of the loop passes there, the divider loop's too. The
* isolators sit inside the drawn cell, so these margins come from the schematic.
.subckt gm_core_probe x y s d4 m4 vdd vss nb pb pd
xq x y d3 d4 vss gm_quad
xsa y d3s f3 n3 vdd vss nb pb pd vth_shift
xsb x d4s f4 n4 vdd vss nb pb pd vth_shift
xp3 d3 d3s loop_probe
xp4 d4 d4s loop_probe
xi3 d3 f3 m3 s vdd vss pd isolator
xi4 d4 f4 m4 s vdd vss pd isolator
xload x y d3s d4s n3 n4 vdd vss gm_core_load
.ends gm_core_probe

* squarer/divider around the schematic copy
.subckt sqdiv_probe x z q vdd vss nb pb pd
xcore x yq z d4 m4 vdd vss nb pb pd gm_core_probe
xcx d4 m4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xout z yq q vdd pb pd sqdiv_out
.ends sqdiv_probe

* Open copy of cells/tavsqrtbiquad.spice: keep its instances and parameters in step with it. Both
* plates are brought out to be frozen. The four dividers are opened at the core's y port, B's c1
* copy at B's iz2 diode (B's own loop) and B's c2 copy at A's iz2 diode (the outer loop). The GM
* cells are the drawn ones, their x and y currents read through 0 V meters.
*
* Beside each GM cell, a schematic replica with its isolator loops broken (gm_core_probe) runs at the
* same operating point: its x and y inputs take copies of the GM cell's x and y currents (F), its
* output and its nb and pb lines are held at the GM cell's (E). Beside each divider, a replica
* (sqdiv_probe) takes copies of the currents into its x and z ports, and its q is held at the
* divider's. The controlled sources act one way, so nothing in the section sees the replicas, and
* with no test in the section each replica is a circuit of its own in ac. The GM replicas add no
* operating point of their own to find; each divider replica settles its own loop on copied currents.
.subckt tavsqrtbiquad_open iin iout i0 rng pd acap bcap vdd vss
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xi0 i0c i0d vdd vss pb pd nb i0_pair
xoff iin iout vdd vss nb pb pd holdb offset

xa iin az2 vss anin acap ac1 vss as1z as1x as2z as2x azn rng vdd vss nb pb pd holda anin bin tw wakinga integrator
+ c_side=61.2 lead_len=1 bank_side=65.6 bank_lead_len=1 outer_lead_len=0.5
xswa az2 wakingb ac1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
vdxa1 as1x dxa1 0
vdza1 as1z dza1 0
xsda1 dxa1 dza1 qa1 vdd vss nb pb pd sqdiv_open
vdxa2 as2x dxa2 0
vdza2 as2z dza2 0
xsda2 dxa2 dza2 qa2 vdd vss nb pb pd sqdiv_open
vxa1 i0a ga1x 0
vya1 qa1 ga1y 0
xgma1 ga1x ga1y acap ga1d3 ga1d4 ga1n3 ga1n4 ga1m4 vdd vss nb pb pd gm_core
xlda1 ga1x ga1y ga1d3 ga1d4 ga1n3 ga1n4 vdd vss gm_core_load
vxa2 i0b ga2x 0
vya2 qa2 ga2y 0
xgma2 ga2x ga2y azn ga2d3 ga2d4 ga2n3 ga2n4 ga2m4 vdd vss nb pb pd gm_core
xlda2 ga2x ga2y ga2d3 ga2d4 ga2n3 ga2n4 vdd vss gm_core_load

xb bin bz2 iout bnin bcap bz2r az2r bs1z bs1x bs2z bs2x bzn rng vdd vss nb pb pd holdb anin vss tw wakingb integrator
+ c_side=43.3 lead_len=24 bank_side=47.8 bank_lead_len=24 outer_lead_len=2
xbreakb bz2r bz2 loop_break
xbreako az2r az2 loop_break
vdxb1 bs1x dxb1 0
vdzb1 bs1z dzb1 0
xsdb1 dxb1 dzb1 qb1 vdd vss nb pb pd sqdiv_open
vdxb2 bs2x dxb2 0
vdzb2 bs2z dzb2 0
xsdb2 dxb2 dzb2 qb2 vdd vss nb pb pd sqdiv_open
vxb1 i0c gb1x 0
vyb1 qb1 gb1y 0
xgmb1 gb1x gb1y bcap gb1d3 gb1d4 gb1n3 gb1n4 gb1m4 vdd vss nb pb pd gm_core
xldb1 gb1x gb1y gb1d3 gb1d4 gb1n3 gb1n4 vdd vss gm_core_load
vxb2 i0d gb2x 0
vyb2 qb2 gb2y 0
xgmb2 gb2x gb2y bzn gb2d3 gb2d4 gb2n3 gb2n4 gb2m4 vdd vss nb pb pd gm_core
xldb2 gb2x gb2y gb2d3 gb2d4 gb2n3 gb2n4 vdd vss gm_core_load

* the replicas
enb rnb vss nb vss 1
epb rpb vss pb vss 1
fxa1 vdd ra1x vxa1 1
fya1 vdd ra1y vya1 1
esa1 ra1s vss acap vss 1
xra1 ra1x ra1y ra1s ra1d4 ra1m4 vdd vss rnb rpb pd gm_core_probe
fxa2 vdd ra2x vxa2 1
fya2 vdd ra2y vya2 1
esa2 ra2s vss azn vss 1
xra2 ra2x ra2y ra2s ra2d4 ra2m4 vdd vss rnb rpb pd gm_core_probe
fxb1 vdd rb1x vxb1 1
fyb1 vdd rb1y vyb1 1
esb1 rb1s vss bcap vss 1
xrb1 rb1x rb1y rb1s rb1d4 rb1m4 vdd vss rnb rpb pd gm_core_probe
fxb2 vdd rb2x vxb2 1
fyb2 vdd rb2y vyb2 1
esb2 rb2s vss bzn vss 1
xrb2 rb2x rb2y rb2s rb2d4 rb2m4 vdd vss rnb rpb pd gm_core_probe
fdxa1 vdd rda1x vdxa1 1
fdza1 vdd rda1z vdza1 1
edqa1 rda1q vss qa1 vss 1
xrda1 rda1x rda1z rda1q vdd vss rnb rpb pd sqdiv_probe
fdxa2 vdd rda2x vdxa2 1
fdza2 vdd rda2z vdza2 1
edqa2 rda2q vss qa2 vss 1
xrda2 rda2x rda2z rda2q vdd vss rnb rpb pd sqdiv_probe
fdxb1 vdd rdb1x vdxb1 1
fdzb1 vdd rdb1z vdzb1 1
edqb1 rdb1q vss qb1 vss 1
xrdb1 rdb1x rdb1z rdb1q vdd vss rnb rpb pd sqdiv_probe
fdxb2 vdd rdb2x vdxb2 1
fdzb2 vdd rdb2z vdzb2 1
edqb2 rdb2q vss qb2 vss 1
xrdb2 rdb2x rdb2z rdb2q vdd vss rnb rpb pd sqdiv_probe
.ends tavsqrtbiquad_open

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vrng rngd 0 0
rrng rngd rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 0
xpd iin 0 photodiode
xopen iin iout i0 rng pd acap bcap vdd 0 tavsqrtbiquad_open
vout a iout 0
xld a vb output_load
* 1 F holds a plate still in ac, so an inner loop is measured with the section's loops open
cfreezea acap 0 1a
cfreezeb bcap 0 1a

.control
set num_threads=1
* No transient operating point: one that Newton, gmin or source stepping cannot reach fails the run.
optran 1 1 1 0 10u 0

* operating point: the output, both wake flags set by the ended wake window, and the replicas'
* currents against their GM cells'
op
let supply = v(vdd)
set supply = "$&supply"
let iout_dc_ua = i(vout)*1e6
let flag_a = v(xopen.xa.awake)/v(vdd)
let flag_b = v(xopen.xb.awake)/v(vdd)
print iout_dc_ua flag_a flag_b
if (flag_a lt 0.9) or (flag_b lt 0.9)
  echo "bq_stab: a wake flag is not set at the operating point"
  let void = no_such_vector
end
* each replica's inputs and drains, paired with its cell's
set bench = bq_stab
set replicas = ( xopen.ra1x xopen.ra1y xopen.xra1.d3 xopen.ra1d4 xopen.ra2x xopen.ra2y xopen.xra2.d3 xopen.ra2d4 xopen.rb1x xopen.rb1y xopen.xrb1.d3 xopen.rb1d4 xopen.rb2x xopen.rb2y xopen.xrb2.d3 xopen.rb2d4 xopen.rda1x xopen.rda1z xopen.xrda1.yq xopen.xrda1.xcore.d3 xopen.xrda1.d4 xopen.rda2x xopen.rda2z xopen.xrda2.yq xopen.xrda2.xcore.d3 xopen.xrda2.d4 xopen.rdb1x xopen.rdb1z xopen.xrdb1.yq xopen.xrdb1.xcore.d3 xopen.xrdb1.d4 xopen.rdb2x xopen.rdb2z xopen.xrdb2.yq xopen.xrdb2.xcore.d3 xopen.xrdb2.d4 )
set cells = ( xopen.ga1x xopen.ga1y xopen.ga1d3 xopen.ga1d4 xopen.ga2x xopen.ga2y xopen.ga2d3 xopen.ga2d4 xopen.gb1x xopen.gb1y xopen.gb1d3 xopen.gb1d4 xopen.gb2x xopen.gb2y xopen.gb2d3 xopen.gb2d4 xopen.dxa1 xopen.dza1 xopen.xsda1.yq xopen.xsda1.d3 xopen.xsda1.d4 xopen.dxa2 xopen.dza2 xopen.xsda2.yq xopen.xsda2.d3 xopen.xsda2.d4 xopen.dxb1 xopen.dzb1 xopen.xsdb1.yq xopen.xsdb1.d3 xopen.xsdb1.d4 xopen.dxb2 xopen.dzb2 xopen.xsdb2.yq xopen.xsdb2.d3 xopen.xsdb2.d4 )
.endc
.include replica_check.inc
.control

* every isolator loop on the replicas by double injection; the replicas are apart in ac, so all d4
* breaks share two runs and all d3 breaks two more
set probes = ( xopen.xra1.xp4 xopen.xra2.xp4 xopen.xrb1.xp4 xopen.xrb2.xp4 xopen.xrda1.xcore.xp4 xopen.xrda2.xcore.xp4 xopen.xrdb1.xcore.xp4 xopen.xrdb2.xcore.xp4 xopen.xra1.xp3 xopen.xra2.xp3 xopen.xrb1.xp3 xopen.xrb2.xp3 xopen.xrda1.xcore.xp3 xopen.xrda2.xcore.xp3 xopen.xrdb1.xcore.xp3 xopen.xrdb2.xcore.xp3 )
set margins = ( isolator_a1_d4 isolator_a2_d4 isolator_b1_d4 isolator_b2_d4 divider_a1_d4 divider_a2_d4 divider_b1_d4 divider_b2_d4 isolator_a1_d3 isolator_a2_d3 isolator_b1_d3 isolator_b2_d3 divider_a1_d3 divider_a2_d3 divider_b1_d3 divider_b2_d3 )
set injections = ( 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 )
.endc
.include loop_margin.inc
.control

* One row a loop: its break, its name, its ac run, the plate caps (1 F freezes the plates, so an
* inner loop is measured with the section's loops open) and the range.
set probes = ( xopen.xsda1.xbreak xopen.xsda2.xbreak xopen.xsdb1.xbreak xopen.xsdb2.xbreak xopen.xbreakb xopen.xbreako xopen.xbreakb xopen.xbreako )
set names = ( divider_a1 divider_a2 divider_b1 divider_b2 loop_b loop_outer loop_b_slow loop_outer_slow )
set runs = ( 1 2 3 4 7 8 9 10 )
set frozen = ( 1 1 1 1 1a 1a 1a 1a )
set slow = ( 0 0 0 0 0 0 1 1 )
set current = 0
set pm_least = 360
set least = none
if $margin_broken = 0
  set pm_least = $margin_least
  set least = $margin_name
  set least_plot = $margin_plot
end
set row = 0
foreach probe $probes
  let row = $row + 1
  set row = "$&row"
  set name = $names[$row]
  set run = $runs[$row]

  * a new run: its range, its plates, every test current of the run, and one ac
  if $run ne $current
    let range = $slow[$row]*$supply
    alter vrng dc = $&range
    alter cfreezea c = $frozen[$row]
    alter cfreezeb c = $frozen[$row]
    set k = 0
    foreach other $probes
      let k = $k + 1
      set k = "$&k"
      if $runs[$k] = $run
        alter @i.{$other}.iinj[acmag] = 1
      end
    end
    ac dec 40 1k 1g
    set k = 0
    foreach other $probes
      let k = $k + 1
      set k = "$&k"
      if $runs[$k] = $run
        alter @i.{$other}.iinj[acmag] = 0
      end
    end
    set current = $run
  end

  let ret = v.{$probe}.vret#branch
  let loopgain = -ret/(ret+1)
  let gain = abs(loopgain)
  let phase = 180/pi*cph(loopgain)

  * With its own loop open, B leaves A and B as two lossless integrators in the outer loop, so B's
  * loop gain peaks at their resonance and crosses unity twice. The margin is taken at every
  * crossing, as the angle between T and -1 with the phase on its principal branch, and the least
  * one is kept (a loop whose phase passes -180 deg before its crossing reads as a small margin).
  let points = length(gain)
  let g0 = gain[0,points-2] - 1
  let g1 = gain[1,points-1] - 1
  let p0 = phase[0,points-2]
  let p1 = phase[1,points-1]
  let f0 = real(frequency[0,points-2])
  let f1 = real(frequency[1,points-1])
  let cross = (g0*g1 le 0) and (g0 ne g1)
  let share = g0/(g0 - g1 + (g0 eq g1))
  let angle = p0 + share*(p1 - p0)
  let angle = angle - 360*floor((angle + 180)/360)
  let margins = cross*(180 - abs(angle)) + (1 - cross)*1000
  let pm = vecmin(margins)
  let crossings = mean(cross)*length(cross)
  let ugb = vecmax((margins eq pm)*(f0 + share*(f1 - f0)))
  if crossings lt 1
    echo "bq_stab: $name: the loop gain never crosses unity"
    let void = no_such_vector
  end
  let pm_{$name}_deg = pm
  let ugb_{$name}_mhz = ugb/1e6
  let gain_1k_{$name}_db = db(gain[0])
  print pm_{$name}_deg ugb_{$name}_mhz gain_1k_{$name}_db
  if pm lt $pm_least
    set pm_least = "$&pm"
    set least = $name
    set least_plot = $curplot
  end
end
* the least margin of every loop, read back from the plot of its loop
echo "bq_stab: least margin in $least"
if $margin_broken = 1
  echo "bq_stab: an isolator loop gain never crosses unity"
else
  let pm_deg = {$least_plot}.pm_{$least}_deg
  print pm_deg
end
.endc
.end
