* Two loops of known gain for benches/loop_margin.inc: each loop_probe sits between a loaded driver and
* a loaded input. cf feeds back across the second stage of the first loop.
.param g1=0.1m cf=0
.include ../../benches/loop_probe.spice

* loop 1: T = g1 g2 / ((1/r1 + s c1) (1/ra + 1/rb + s (ca + cb))) when cf = 0
g1 n1 0 b1 0 {g1}
r1 n1 0 100k
c1 n1 0 1p
g2 0 a1 n1 0 2m
ra a1 0 20k
ca a1 0 0.5p
rb b1 0 5k
cb b1 0 0.3p
cf a1 n1 {cf}
xp1 a1 b1 loop_probe

* loop 2, apart from loop 1: the same with a fifth of g1
g1b n2 0 b2 0 {g1/5}
r1b n2 0 100k
c1b n2 0 1p
g2b 0 a2 n2 0 2m
rab a2 0 20k
cab a2 0 0.5p
rbb b2 0 5k
cbb b2 0 0.3p
xp2 a2 b2 loop_probe

.control
set probes = ( xp1 xp2 )
set margins = ( first second )
set injections = ( 1 2 )
.endc
.include ../../benches/loop_margin.inc
.control
echo "least: $margin_name $margin_least"
.endc
.end
