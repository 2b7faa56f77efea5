* $design ac response at I0 = Iin = $current, fast and slow range, $kind
$includes

* the fixture's tuning source with its reference current set
.subckt tuning_set i0 vb
iref ref 0 $current
xref ref ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
xout i0 ref vb vb sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.3 as=9.3 pd=64.6 ps=64.6
.ends tuning_set

$start

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
rfast lo rngf 1k
rslow hi rngs 1k

* fast range
xi0f i0f vb tuning_set
iinf iinf 0 dc $current ac 1
xpdf iinf 0 photodiode
${prefix}fast iinf ioutf i0f rngf pd vdd 0 $cell
voutf af ioutf 0
xldf af vb output_load

* slow range
xi0s i0s vb tuning_set
iins iins 0 dc $current ac 1
xpds iins 0 photodiode
${prefix}slow iins iouts i0s rngs pd vdd 0 $cell
vouts as iouts 0
xlds as vb output_load

.control
$load
set num_threads=1
$check
ac dec 40 1k 100meg
wrdata $data i(voutf) i(vouts)
.endc
.end
