* $design THD, $peak peak on 4 uA at 100 kHz, fast range, $kind
$includes

$start

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 sin(4u $peak 100k 10u)
xpd iin 0 photodiode
${prefix}dut iin iout i0 rng pd vdd 0 $cell
vout a iout 0
xld a vb output_load

.save i(vout)
.control
$load
set num_threads=1
$check
set filetype=binary
tran 5n 110u 0 5n
write $raw i(vout)
.endc
.end
