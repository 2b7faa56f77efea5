* tavsqrtbiquad chain lag from each z port to its integrator's plate, fast range, at 0, 4 and 6 uA
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* A copy of cells/tavsqrtbiquad.spice with both plates and the z ports that are inner nets brought
* out; keep its instances and parameters in step with it.
.subckt tavsqrtbiquad_ports iin iout i0 rng pd acap bcap az2 bin bz2 vdd vss
xbias i0 pd vdd vss nb pb pdb i0a i0b tw bias
xi0 i0c i0d vdd vss pb pd nb i0_pair
xoff iin iout vdd vss nb pb pd holdb offset

xa iin az2 vss anin acap ac1 vss as1z as1x as2z as2x azn rng vdd vss nb pb pd holda anin bin tw wakinga integrator
+ c_side=61.2 lead_len=1 bank_side=65.6 bank_lead_len=1 outer_lead_len=0.5
xswa az2 wakingb ac1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsda1 as1x as1z qa1 vdd vss nb pb pd sqdiv
xsda2 as2x as2z qa2 vdd vss nb pb pd sqdiv
xgma1 i0a qa1 acap ga1d3 ga1d4 ga1n3 ga1n4 ga1m4 vdd vss nb pb pd gm_core
xlda1 i0a qa1 ga1d3 ga1d4 ga1n3 ga1n4 vdd vss gm_core_load
xgma2 i0b qa2 azn ga2d3 ga2d4 ga2n3 ga2n4 ga2m4 vdd vss nb pb pd gm_core
xlda2 i0b qa2 ga2d3 ga2d4 ga2n3 ga2n4 vdd vss gm_core_load

xb bin bz2 iout bnin bcap bz2 az2 bs1z bs1x bs2z bs2x bzn rng vdd vss nb pb pd holdb anin vss tw wakingb integrator
+ c_side=43.3 lead_len=24 bank_side=47.8 bank_lead_len=24 outer_lead_len=2
xsdb1 bs1x bs1z qb1 vdd vss nb pb pd sqdiv
xsdb2 bs2x bs2z qb2 vdd vss nb pb pd sqdiv
xgmb1 i0c qb1 bcap gb1d3 gb1d4 gb1n3 gb1n4 gb1m4 vdd vss nb pb pd gm_core
xldb1 i0c qb1 gb1d3 gb1d4 gb1n3 gb1n4 vdd vss gm_core_load
xgmb2 i0d qb2 bzn gb2d3 gb2d4 gb2n3 gb2n4 gb2m4 vdd vss nb pb pd gm_core
xldb2 i0d qb2 gb2d3 gb2d4 gb2n3 gb2n4 vdd vss gm_core_load
.ends tavsqrtbiquad_ports

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 0
xpd iin 0 photodiode
xlag iin iout i0 rng pd acap bcap az2 bin bz2 vdd 0 tavsqrtbiquad_ports
vout a iout 0
xld a vb output_load

* Plates: free through 1 Tohm while the operating point is found, then held at it through 1 mohm,
* so a test current into one z port comes out as that chain's current into its plate. No nodeset:
* the wake flags are set by the bias cell's ended wake window at any operating point.
rplatea acap pa 1t
vplatea pa 0 dc 0 ac 0
rplateb bcap pb 1t
vplateb pb 0 dc 0 ac 0

* test currents into the z ports that are inner nets; A's z1 is the input pin itself
iaz2 0 az2 dc 0 ac 0
ibin 0 bin dc 0 ac 0
ibz2 0 bz2 dc 0 ac 0

.control
set num_threads=1
* No transient operating point: one that Newton, gmin or source stepping cannot reach fails the run.
optran 1 1 1 0 10u 0

* At each current, the section's operating point with both plates free, then both plates held at
* it: with no lossless loop left, each operating point after the first is an easy one. The held
* operating point is checked against the free one (the holds carry no current, the output is the
* same), and each chain is then read at 90 and 110 kHz with a test current into its z port.
set ports = ( iin az2 bin bz2 )
set sources = ( iin iaz2 ibin ibz2 )
set plates = ( vplatea vplatea vplateb vplateb )
foreach current 0 4 6
  alter iin dc = {$current}u
  alter rplatea r = 1t
  alter rplateb r = 1t
  op
  let flag_a = v(xlag.xa.awake)/v(vdd)
  let flag_b = v(xlag.xb.awake)/v(vdd)
  if (flag_a lt 0.9) or (flag_b lt 0.9)
    echo "bq_lag: at $current uA a wake flag is not set at the operating point"
    let void = no_such_vector
  end
  let iout_free = i(vout)
  set iout_free = "$&iout_free"
  let plate_a = v(acap)
  let plate_b = v(bcap)
  alter vplatea dc = $&plate_a
  alter vplateb dc = $&plate_b
  alter rplatea r = 1m
  alter rplateb r = 1m

  * the held operating point: hold currents and the output's shift, in nA
  op
  let hold_a_na = 1e9*abs(i(vplatea))
  let hold_b_na = 1e9*abs(i(vplateb))
  let shift_na = 1e9*abs(i(vout) - $iout_free)
  let held = hold_a_na
  let held = (hold_b_na gt held)*hold_b_na + (hold_b_na le held)*held
  let held = (shift_na gt held)*shift_na + (shift_na le held)*held
  let held_na_{$current}u = held
  print held_na_{$current}u
  if (hold_a_na gt 1) or (hold_b_na gt 1) or (shift_na gt 1)
    echo "bq_lag: at $current uA the held plates are off the free operating point"
    let void = no_such_vector
  end

  set row = 0
  foreach port $ports
    let row = $row + 1
    set row = "$&row"
    set source = $sources[$row]
    set plate = $plates[$row]
    alter @{$source}[acmag] = 1
    ac lin 3 90k 110k
    alter @{$source}[acmag] = 0

    * group delay of the chain at 100 kHz, and its current gain there
    let phase = cph(i($plate))
    let lag_ns_{$port}_{$current}u = -1e9*(phase[2] - phase[0])/(2*pi*20k)
    let gain_{$port}_{$current}u = abs(i($plate)[1])
    print lag_ns_{$port}_{$current}u gain_{$port}_{$current}u
  end
end
.endc
.end
