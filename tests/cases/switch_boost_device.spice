* switch_boost_device   One 75/0.15 nfet_01v8_lvt switch for the ron_hand tests
* Written for the tests in the form that lisma writes, without dummies.
.subckt switch_boost D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.15 nf=30 ad=18 as=19 pd=80 ps=85 m=1
.ends switch_boost
