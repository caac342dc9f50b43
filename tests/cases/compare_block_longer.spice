* compare_block_longer.spice   compare_block with Xhigh's switch longer, written here
* The second switch subcircuit is drawn 0.6 um long, so netgen must report
* a property error against compare_block_drawn.
.subckt switch_case D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
XMDUMMY1 S S S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
.ends switch_case
.subckt switch_long_case D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6 nf=1 m=1
XMDUMMY1 S S S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.6 nf=1 m=1
.ends switch_long_case
.subckt mirror_case IN OUT VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
.ends mirror_case
.subckt cap_case TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XC2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends cap_case
.subckt block_case A B OUT VSS
Xlow mid A VSS VSS switch_case
Xhigh OUT B mid VSS switch_long_case
Xmirror A OUT VSS mirror_case
Xcap A OUT cap_case
.ends block_case
