* compare_block_drawn.spice   Flat drawn netlist of compare_block, written here
.subckt block_case A B OUT VSS
XMlow mid A VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=1
XMhigh OUT B mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=1
XMin A A VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1
XMout OUT A VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1
XCc A OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends block_case
.end
