* compare_block.spice   Hierarchical case with switch dummies, written here
* A switch subcircuit holds one dummy tied to S, written S S S VSS. The block
* ties one switch's S to VSS and the other's to the signal net mid, so each
* dummy is shorted. A diode-connected mirror device and a MIM unit with both
* plates on one net test what is kept and what is dropped.
.subckt switch_case D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
XMDUMMY1 S S S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
.ends switch_case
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
Xhigh OUT B mid VSS switch_case
Xmirror A OUT VSS mirror_case
Xcap A OUT cap_case
.ends block_case
