* tavsqrtfilter model fit: MF, input diode and vcap network on the integrator block
.include $header
.include $netlist

vdd vdd 0 {vdd}
vpd pd 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vs1z s1z 0 0.9
vs1x s1x 0 0.9
vs2z s2z 0 0.9
vs2x s2x 0 0.9
vzn zn 0 0

* one unit of each bias line, so the wake-up flag of every integrator sets and closes its output switch
inb vdd nb dc 1u
xnbt nb nb nbc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnbb nbc nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpbt pb nb pbc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpbb pbc nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6

* MF's law from its exported copy, the same lvt unit on the same gate at DC. The pin is not used:
* below the offset floor the wake-up flag may drop and open the output switch.
vzm zm 0 0.7
voutm ioutm 0 0.9
vcopy c1m 0 0.9
iinm iinm 0 dc 4u ac 1
xm iinm z2m ioutm ninm zm c1m 0 s1z s1x s2z s2x zn lo vdd 0 nb pb pd holdm ninm 0 0 wakingm integrator

* vcap network at each operating point, fast and slow range
$network
.control
set num_threads=1
dc vzm 0.2 1.3 0.005
wrdata mf_iv.txt i(vcopy)
dc iinm 0.5u 16.5u 0.25u
wrdata in_iv.txt v(iinm)
ac dec 20 10k 20meg
wrdata in_ac.txt v(iinm)
wrdata net_ac.txt $probes
.endc
.end
