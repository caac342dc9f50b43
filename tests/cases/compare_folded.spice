* compare_folded.spice   Rust netlist of folded_amp as lisma writes it
* Copied unchanged from build/spice/folded_amp.spice, which `make cells`
* wrote on commit 7ed4a36: the subcircuits of the five primitive cells, then
* folded_amp with one X line per instance. The cascode cells hold the inner
* nets REFERENCE_MIDDLE and STACK_MIDDLE, and every dummy lies on a rail or
* on tail.
* mirror_n_folded_bias written by lisma
.subckt mirror_n_folded_bias IN OUT1 OUT2 VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 m=1
XM2 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 m=1
XM3 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58 m=1
XMDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=1
.ends mirror_n_folded_bias
* mirror_p_folded_bias written by lisma
.subckt mirror_p_folded_bias IN OUT1 OUT2 OUT3 VDD
XM1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=5 ad=6.96 as=5.8 pd=49.74 ps=41.45 m=1
XM2 OUT1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=96 L=1 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.77 m=1
XM3 OUT2 IN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 m=1
XM4 OUT3 IN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 m=1
XMDUMMY1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 m=1
XMDUMMY2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=1.16 pd=16.58 ps=8.29 m=1
.ends mirror_p_folded_bias
* diffpair_p_input written by lisma
.subckt diffpair_p_input D1 D2 G1 G2 S
XM1 D1 G1 S S sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 m=1
XM2 D2 G2 S S sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 m=1
XMDUMMY1 S S S S sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=1
XMDUMMY2 S S S S sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29 m=1
XMDUMMY3 S S S S sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=1
XMDUMMY4 S S S S sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29 m=1
.ends diffpair_p_input
* mirror_n_cascode written by lisma
.subckt mirror_n_cascode IN OUT1 OUT2 MIDDLE1 MIDDLE2 CG VSS
XM1 REFERENCE_MIDDLE IN VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64 m=1
XM2 MIDDLE1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=24 ad=34.8 as=69.6 pd=246.96 ps=493.92 m=1
XM3 MIDDLE2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=24 ad=34.8 as=66.7 pd=246.96 ps=473.34 m=1
XMSTACK STACK_MIDDLE CG VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
XM1C IN CG REFERENCE_MIDDLE VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=11.6 as=5.8 pd=84.64 ps=42.32 m=1
XM2C OUT1 CG MIDDLE1 VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=24 ad=34.8 as=17.4 pd=253.92 ps=126.96 m=1
XM3C OUT2 CG MIDDLE2 VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=24 ad=34.8 as=17.4 pd=253.92 ps=126.96 m=1
XMSTACKC CG CG STACK_MIDDLE VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=24 ad=18.85 as=17.4 pd=137.54 ps=126.96 m=1
XMDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMDUMMYC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMDUMMYC2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
.ends mirror_n_cascode
* mirror_p_cascode written by lisma
.subckt mirror_p_cascode IN OUT MIDDLE CG VDD
XM1 REFERENCE_MIDDLE IN VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=8 ad=1.74 as=3.48 pd=14.32 ps=28.64 m=1
XM2 MIDDLE IN VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=8 ad=1.74 as=3.045 pd=14.32 ps=25.06 m=1
XMSTACK STACK_MIDDLE CG VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XM1C IN CG REFERENCE_MIDDLE VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=8 ad=3.48 as=1.74 pd=28.64 ps=14.32 m=1
XM2C OUT CG MIDDLE VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=8 ad=3.045 as=1.74 pd=25.06 ps=14.32 m=1
XMSTACKC CG CG STACK_MIDDLE VDD sky130_fd_pr__pfet_01v8 W=19.5 L=1.5 nf=13 ad=3.045 as=3.045 pd=25.06 ps=25.06 m=1
XMDUMMY1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMDUMMY2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMDUMMYC1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMDUMMYC2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
.ends mirror_p_cascode
* folded_amp written by lisma
.subckt folded_amp VDD VSS INP INN OUT IBIAS
Xbias_n IBIAS pbias PCG VSS mirror_n_folded_bias
Xbias_p pbias tail NCG nref VDD mirror_p_folded_bias
Xpair X1 X2 INP INN tail diffpair_p_input
Xsinks nref load_in OUT X1 X2 NCG VSS mirror_n_cascode
Xload load_in OUT out_middle PCG VDD mirror_p_cascode
.ends folded_amp
