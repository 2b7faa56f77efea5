* tavsqrtfilter loop gains of the divider and isolator loops at the filter's operating point, lit and dark
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include ../cells/gm_quad.spice
.include ../cells/vth_shift.spice
.include ../cells/isolator.spice
.include loop_probe.spice
.include fixture.spice

* Each loop is opened where a high-impedance drain feeds a low-impedance node: a 0 V meter
* carries the returned current and a current source injects beside it, so T = -i_return/i_node.
* The error of this is the ratio of the two impedances, a few tenths of a percent here.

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

* Schematic copy of gm_core with both isolator loops broken where each shifter's output (ML3's sources
* and p-well, and its sink) meets d3 or d4. Every path of the loop passes there, and inside a divider
* the divider loop's path too, so a break at the drain would leave out the divider's share. The
* isolators sit inside the drawn cell, so these margins come from the schematic; the ring bench and
* gm_core's own step row judge the drawn cell.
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

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

* filter with the real gm_core and both dividers opened outside it
xi0 i0 vb tuning_source
iin iin 0 dc 4u
xpd iin 0 photodiode
xbias i0 pd vdd 0 nb pb pdb i0a i0b tw bias
xoff iin iout vdd 0 nb pb pd hold offset
xint iin z2 iout nin vcap z2 0 s1z s1x s2z s2x zn rng vdd 0 nb pb pd hold nin 0 tw waking integrator
xsd1 s1x s1z q1 vdd 0 nb pb pd sqdiv_open
xsd2 s2x s2z q2 vdd 0 nb pb pd sqdiv_open
xgm1 i0a q1 vcap g1d3 g1d4 g1n3 g1n4 g1m4 vdd 0 nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd 0 gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 g2m4 vdd 0 nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd 0 gm_core_load
vout a iout 0
xld a vb output_load
* Holds vcap still in ac, so each inner loop is measured with the filter loop itself open.
cfreeze vcap 0 1

* the same filter with schematic copies of the GM cells and dividers, their isolator loops broken
xi0i i0i vb tuning_source
iini iini 0 dc 4u
xpdi iini 0 photodiode
xbiasi i0i pd vdd 0 nbi pbi pdbi i0ai i0bi twi bias
xoffi iini iouti vdd 0 nbi pbi pd holdi offset
xinti iini z2i iouti nini vcapi z2i 0 s1zi s1xi s2zi s2xi zni rng vdd 0 nbi pbi pd holdi nini 0 twi wakingi integrator
xsd1i s1xi s1zi q1i vdd 0 nbi pbi pd sqdiv_probe
xsd2i s2xi s2zi q2i vdd 0 nbi pbi pd sqdiv_probe
xgm1i i0ai q1i vcapi gm1id4 gm1im4 vdd 0 nbi pbi pd gm_core_probe
xgm2i i0bi q2i zni gm2id4 gm2im4 vdd 0 nbi pbi pd gm_core_probe
vouti ai iouti 0
xldi ai vb output_load
cfreezei vcapi 0 1

.control
set num_threads=1
set broken_all = 0
let least_all = 1000

* lit, at the row's 4 uA
op
set probes = ( xsd1i.xcore.xp4 xsd1i.xcore.xp3 xsd2i.xcore.xp4 xsd2i.xcore.xp3 xgm1i.xp4 xgm1i.xp3 xgm2i.xp4 xgm2i.xp3 )
set margins = ( divider1_d4_lit divider1_d3_lit divider2_d4_lit divider2_d3_lit gm1_d4_lit gm1_d3_lit gm2_d4_lit gm2_d3_lit )
set injections = ( 1 2 3 4 5 6 7 8 )
.endc
.include loop_margin.inc
.control
* the divider loops around the drawn core, opened at y
foreach probe xsd1.xbreak xsd2.xbreak
  alter @i.{$probe}.iinj[acmag] = 1
  ac dec 40 100k 1g
  let ret = v.{$probe}.vret#branch
  let loopgain = -ret/(ret+1)
  let gain = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac ugb when gain=1 fall=last
  meas ac lag find phase when gain=1 fall=last
  let pm = 180+lag
  let ugb_mhz = ugb/1e6
  echo "$probe, lit: unity gain $&ugb_mhz MHz, margin $&pm deg"
  if pm < least_all
    let least_all = pm
  end
  alter @i.{$probe}.iinj[acmag] = 0
end

* the isolator loops of the schematic copy
if $margin_broken = 1
  set broken_all = 1
else
  if $margin_least < least_all
    let least_all = $margin_least
  end
end
.endc

* dark: no light on either copy
.control
alter iin dc = 0
alter iini dc = 0
op
set margins = ( divider1_d4_dark divider1_d3_dark divider2_d4_dark divider2_d3_dark gm1_d4_dark gm1_d3_dark gm2_d4_dark gm2_d3_dark )
.endc
.include loop_margin.inc
.control
* the divider loops around the drawn core, opened at y
foreach probe xsd1.xbreak xsd2.xbreak
  alter @i.{$probe}.iinj[acmag] = 1
  ac dec 40 100k 1g
  let ret = v.{$probe}.vret#branch
  let loopgain = -ret/(ret+1)
  let gain = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac ugb when gain=1 fall=last
  meas ac lag find phase when gain=1 fall=last
  let pm = 180+lag
  let ugb_mhz = ugb/1e6
  echo "$probe, dark: unity gain $&ugb_mhz MHz, margin $&pm deg"
  if pm < least_all
    let least_all = pm
  end
  alter @i.{$probe}.iinj[acmag] = 0
end

* the isolator loops of the schematic copy
if $margin_broken = 1
  set broken_all = 1
else
  if $margin_least < least_all
    let least_all = $margin_least
  end
end
.endc

* the least margin of every loop, lit and dark; none when a loop had no crossing
.control
if $broken_all = 1
  echo "stab: a loop gain never crosses unity"
else
  let pm_deg = least_all
  print pm_deg
end
.endc
.end
