* switch_boost_device   One 130/0.15 nfet_01v8_lvt switch for the ron_hand tests
* Written for the tests in the form that lisma writes, without dummies.
.subckt switch_boost D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=130 L=0.15 nf=26 ad=18.85 as=18.85 pd=137.54 ps=137.54 m=1
.ends switch_boost
