* compare_folded_drawn.spice   Flat drawn netlist of folded_amp, written here
* The devices, nets and sizes of xschem/folded_amp.sch, in the form of
* compare_block_drawn.spice. The inner nets of the cascode cells are named
* as in the schematic: nref_middle, ncg_middle, load_middle and pcg_middle.
.subckt folded_amp VDD VSS INP INN OUT IBIAS
XM9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=2 m=1
XM10 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=2 m=1
XM13 PCG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=2 m=1
XM8 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=5 m=1
XM5 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=96 nf=12 m=1
XM15 NCG pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=24 nf=3 m=1
XM16 nref pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=24 nf=3 m=1
XM1 X1 INP tail tail sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 m=1
XM2 X2 INN tail tail sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 m=1
XMNR nref_middle nref VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=80 nf=8 m=1
XM3 X1 nref VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=240 nf=24 m=1
XM4 X2 nref VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=240 nf=24 m=1
XMNS ncg_middle NCG VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=30 nf=3 m=1
XMNRC nref NCG nref_middle VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=40 nf=8 m=1
XM3C load_in NCG X1 VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=120 nf=24 m=1
XM4C OUT NCG X2 VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=120 nf=24 m=1
XMNSC NCG NCG ncg_middle VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=120 nf=24 m=1
XM11 load_middle load_in VDD VDD sky130_fd_pr__pfet_01v8 l=1.5 w=12 nf=8 m=1
XM12 out_middle load_in VDD VDD sky130_fd_pr__pfet_01v8 l=1.5 w=12 nf=8 m=1
XMPS pcg_middle PCG VDD VDD sky130_fd_pr__pfet_01v8 l=1.5 w=1.5 nf=1 m=1
XM11C load_in PCG load_middle VDD sky130_fd_pr__pfet_01v8 l=1.5 w=12 nf=8 m=1
XM12C OUT PCG out_middle VDD sky130_fd_pr__pfet_01v8 l=1.5 w=12 nf=8 m=1
XMPSC PCG PCG pcg_middle VDD sky130_fd_pr__pfet_01v8 l=1.5 w=19.5 nf=13 m=1
.ends folded_amp
.end
