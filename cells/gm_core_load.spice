* Loads beside each gm_core that its extraction cannot give: p-well junctions and the deep n-well
.subckt gm_core_load x y d3 d4 n3 n4 vdd vss

* Shifter p-wells on signal nets. The kit's pw2dn diode there stops the operating point (its series
* resistance comes out near zero), so each is its capacitance at about 1.5 V reverse bias: drawn
* area and perimeter of layout/gm_core.py at 0.38 fF/um2 and 0.37 fF/um, times 0.66.
cpwx x vdd 12f  $ 22.8 um2, 27.4 um
cpwy y vdd 12f
cpw3 d3 vdd 16f  $ 23.4 um2, 39.4 um
cpw4 d4 vdd 16f
cpwn3 n3 vdd 27f  $ 46.2 um2, 63.9 um
cpwn4 n4 vdd 27f

* quad p-well and the deep n-well, as drawn
xpwq vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=197.7 perim=56.6
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1558.3 perim=240.8
.ends gm_core_load
