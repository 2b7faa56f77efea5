* tavsqrtfilter cutoff against the light level, fast range
.include ../cells/sqdiv.spice
.include ../cells/tavsqrtfilter.spice
.include ../cells/gm_core_load.spice
.include fixture.spice

* The wake flag is a latch. Every operating point below starts it awake, as after a wake-up at any
* light, so that the dark one cannot settle with the output switch open.
.nodeset v(xdut.waking)=0 v(xdut.xint.xflag.wcmp)={vdd} v(xdut.xint.awake)={vdd}

vdd vdd 0 {vdd}
vb vb 0 {vdd}
vpd pd 0 0
vlo lo 0 0
rrng lo rng 1k

xi0 i0 vb tuning_source
iin iin 0 dc 4u ac 1
xpd iin 0 photodiode
xdut iin iout i0 rng pd vdd 0 tavsqrtfilter
vout a iout 0
xld a vb output_load

.control
set num_threads=1
set filetype=binary

* ngspice drops a nodeset on a node that does not exist with a warning only; a print of a missing node
* is an error, which voids the run.
op
print v(xdut.waking) v(xdut.xint.xflag.wcmp) v(xdut.xint.awake)

* dark: the small-signal gain at 1 kHz
alter iin dc = 0
ac dec 10 1k 10k
let g = abs(i(vout))
meas ac gain_dark find g at=1k

* -3 dB point at each light level, against its own gain at 1 kHz
alter iin dc = 0.2u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_0u2 when g=third
set fc_0u2_hz = $&fc_0u2
let fc_0u2_khz = fc_0u2/1000
print fc_0u2_khz

alter iin dc = 0.5u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_0u5 when g=third
set fc_0u5_hz = $&fc_0u5
let fc_0u5_khz = fc_0u5/1000
print fc_0u5_khz

alter iin dc = 1u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_1u when g=third
set fc_1u_hz = $&fc_1u
let fc_1u_khz = fc_1u/1000
print fc_1u_khz

alter iin dc = 2u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_2u when g=third
set fc_2u_hz = $&fc_2u
let fc_2u_khz = fc_2u/1000
print fc_2u_khz

alter iin dc = 4u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_4u when g=third
set fc_4u_hz = $&fc_4u
let fc_4u_khz = fc_4u/1000
print fc_4u_khz

alter iin dc = 6u
ac dec 40 1k 100meg
let g = abs(i(vout))
meas ac g0 find g at=1k
let third = 0.70711*g0
meas ac fc_6u when g=third
set fc_6u_hz = $&fc_6u
let fc_6u_khz = fc_6u/1000
print fc_6u_khz

* the budget's figure: the largest move of the cutoff from its 4 uA value, 0.2 to 6 uA
* (each ac run is its own plot, so the cutoffs travel as variables)
let moves = vector(5)
let moves[0] = abs($fc_0u2_hz/$fc_4u_hz - 1)
let moves[1] = abs($fc_0u5_hz/$fc_4u_hz - 1)
let moves[2] = abs($fc_1u_hz/$fc_4u_hz - 1)
let moves[3] = abs($fc_2u_hz/$fc_4u_hz - 1)
let moves[4] = abs($fc_6u_hz/$fc_4u_hz - 1)
let fc_move_pct = 100*vecmax(moves)
print fc_move_pct

.endc
.end
