* tavsqrtfilter loop gains of the divider and isolator loops at the filter's operating point
.include ../cells/sqdiv.spice
.include ../cells/gm_core_load.spice
.include ../cells/gm_quad.spice
.include ../cells/vth_shift.spice
.include ../cells/isolator.spice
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
xcore x yq z d3 d4 n3 n4 vdd vss nb pb pd gm_core
xload x yq d3 d4 n3 n4 vdd vss gm_core_load
xout z yqr q vdd pb pd sqdiv_out
xbreak yqr yq loop_break
.ends sqdiv_open

* Schematic copy of gm_core with both isolator loops opened at their drains. The isolators sit
* inside the drawn cell, so these margins come from the schematic; gm_core's own step row judges
* the drawn cell. They are opened in the GM cells only: inside a divider the isolator loop is
* nested in the divider loop, whose own gain already holds it, and the Miller capacitor's
* feed-forward then swamps the returned current above 10 MHz.
.subckt gm_core_open x y s vdd vss nb pb pd
xq x y d3 d4 vss gm_quad
xsa y d3 f3 n3 vdd vss nb pb pd vth_shift
xsb x d4 f4 n4 vdd vss nb pb pd vth_shift
xi3 d3r f3 s vdd pd isolator
xbreak3 d3r d3 loop_break
xi4 d4r f4 s vdd pd isolator
xbreak4 d4r d4 loop_break
xload x y d3 d4 n3 n4 vdd vss gm_core_load
.ends gm_core_open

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
xgm1 i0a q1 vcap g1d3 g1d4 g1n3 g1n4 vdd 0 nb pb pd gm_core
xld1 i0a q1 g1d3 g1d4 g1n3 g1n4 vdd 0 gm_core_load
xgm2 i0b q2 zn g2d3 g2d4 g2n3 g2n4 vdd 0 nb pb pd gm_core
xld2 i0b q2 g2d3 g2d4 g2n3 g2n4 vdd 0 gm_core_load
vout a iout 0
xld a vb output_load
* Holds vcap still in ac, so each inner loop is measured with the filter loop itself open.
cfreeze vcap 0 1

* the same filter with schematic copies of the GM cells, their isolator loops opened
xi0i i0i vb tuning_source
iini iini 0 dc 4u
xpdi iini 0 photodiode
xbiasi i0i pd vdd 0 nbi pbi pdbi i0ai i0bi twi bias
xoffi iini iouti vdd 0 nbi pbi pd holdi offset
xinti iini z2i iouti nini vcapi z2i 0 s1zi s1xi s2zi s2xi zni rng vdd 0 nbi pbi pd holdi nini 0 twi wakingi integrator
xsd1i s1xi s1zi q1i vdd 0 nbi pbi pd sqdiv
xsd2i s2xi s2zi q2i vdd 0 nbi pbi pd sqdiv
xgm1i i0ai q1i vcapi vdd 0 nbi pbi pd gm_core_open
xgm2i i0bi q2i zni vdd 0 nbi pbi pd gm_core_open
vouti ai iouti 0
xldi ai vb output_load
cfreezei vcapi 0 1

.control
set num_threads=1
let pm_deg = 180
foreach probe xsd1.xbreak xsd2.xbreak xgm1i.xbreak3 xgm1i.xbreak4 xgm2i.xbreak3 xgm2i.xbreak4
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
  echo "$probe: unity gain $&ugb_mhz MHz, margin $&pm deg"
  if pm < pm_deg
    let pm_deg = pm
  end
  alter @i.{$probe}.iinj[acmag] = 0
end
print pm_deg
.endc
.end
