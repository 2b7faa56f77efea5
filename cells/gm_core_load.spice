* Loads beside each gm_core that its extraction cannot give: p-well junctions and the deep n-well
.subckt gm_core_load x y d3 d4 n3 n4 vdd vss

* Shifter p-wells on signal nets. The kit's pw2dn diode there stops the operating point (its series
* resistance comes out near zero), so each is its capacitance at about 1.5 V reverse bias: drawn
* area and perimeter of layout/gm_core.py at 0.38 fF/um2 and 0.37 fF/um, times 0.66.
cpwx x vdd 6f  $ 7.3 um2, 14.1 um
cpwy y vdd 6f
cpw3 d3 vdd 16f  $ 23.4 um2, 39.4 um
cpw4 d4 vdd 16f
cpwn3 n3 vdd 12f  $ 17.4 um2, 30.0 um
cpwn4 n4 vdd 12f

* quad p-well and the deep n-well, as drawn
xpwq vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=129.4 perim=45.8
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=712.6 perim=139.5
.ends gm_core_load
