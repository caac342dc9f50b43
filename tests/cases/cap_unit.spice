* cap_unit   One 10 um square cap_mim_m3_1 unit for the cap_hand tests
* Written for the tests, in the form of an extracted netlist.
.subckt cap_unit TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends cap_unit
