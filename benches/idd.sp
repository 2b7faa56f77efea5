* tavsqrtfilter supply-pin current, active (fast range, 4 uA DC input) and in power-down
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

vb vb 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* active
vdda vdda 0 {vdd}
rpda lo pda 1k
rrnga lo rnga 1k
xi0a i0a vb tuning_source
iina iina 0 dc 4u
xpda iina 0 photodiode
xon iina iouta i0a rnga pda vdda 0 tavsqrtfilter
vouta aa iouta 0
xlda aa vb output_load

* power-down, inputs present
vddp vddp 0 {vdd}
rpdp hi pdp 1k
rrngp lo rngp 1k
xi0p i0p vb tuning_source
iinp iinp 0 dc 4u
xpdp iinp 0 photodiode
xoff iinp ioutp i0p rngp pdp vddp 0 tavsqrtfilter
voutp ap ioutp 0
xldp ap vb output_load

.tran 10n 20u
.meas tran idd avg i(vdda) from=15u to=20u
.meas tran ipd avg i(vddp) from=15u to=20u
.meas tran idd_ua param='-idd*1e6'
.meas tran ipd_na param='-ipd*1e9'
.end
