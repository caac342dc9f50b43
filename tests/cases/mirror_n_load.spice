** Expected netlist of mirror_n_load, written by 'lisma build mirror_n_load' and
** checked by reading each device line against the drawn pattern DA|BB|AD.
* mirror_n_load written by lisma
.subckt mirror_n_load IN OUT VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 m=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=1
XMDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58 m=1
XMDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=1
.ends mirror_n_load
