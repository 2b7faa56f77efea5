* $model ac response, fast and slow range, on the transistor bench's fixture
.include $header
.include $root/benches/fixture.spice
.include $params

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
rfast lo rngf 1k
rslow hi rngs 1k

* fast range
xi0f i0f vb tuning_source
iinf iinf 0 dc $current ac 1
xpdf iinf 0 photodiode
nfast iinf ioutf i0f rngf pd vdd 0 $model
voutf af ioutf 0
xldf af vb output_load

* slow range
xi0s i0s vb tuning_source
iins iins 0 dc $current ac 1
xpds iins 0 photodiode
nslow iins iouts i0s rngs pd vdd 0 $model
vouts as iouts 0
xlds as vb output_load

.control
pre_osdi $osdi
set num_threads=1
ac dec 40 1k 100meg
wrdata model_ac.txt i(voutf) i(vouts)
.endc
.end
