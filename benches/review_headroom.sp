* tavsqrtfilter headroom: least Vds - Vdsat of the saturated devices at 2, 4 and 6 uA DC input, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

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

.control
set num_threads=1
op
let gain_2u = i(vout2)/2u
let gain_4u = i(vout4)/4u
let gain_6u = i(vout6)/6u
print gain_2u gain_4u gain_6u

* device listings for the post script
set altshow
listing e > review_headroom.listing
show m : vds vdsat > review_headroom.show
.endc
.end
