* Loads beside each gm_core that its extraction cannot give: p-well junctions and the deep n-well
.subckt gm_core_load x y d3 d4 n3 n4 vdd vss

* shifter p-wells, one per device group, estimated
cpwx x vdd 12f
cpwy y vdd 12f
cpw3 d3 vdd 14f
cpw4 d4 vdd 14f
cpwn3 n3 vdd 14f
cpwn4 n4 vdd 14f

* quad p-well and the deep n-well
xpwq vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=200 perim=60
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100
.ends gm_core_load
