* Loop break for double injection: a test voltage in series from a to b, a test current into a.
* Both are zero at DC and in every ac run but their own, so the break leaves the circuit whole.
.subckt loop_probe a b
vinj b m dc 0 ac 0
vnode m a 0
iinj 0 m dc 0 ac 0
.ends loop_probe
