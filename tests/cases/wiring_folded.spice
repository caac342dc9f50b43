* wiring_folded   A test input written for tests/test_wiring.py
* In the form of `signoff extract`'s flat netlist of folded_amp, with a few
* devices of each instance, a continued C line and an inner net of the NCG
* stack. An earlier subckt loads X1 heavily, so reading the wrong one shows.
* To VSS and VDD: X1 40 + 1.5 = 41.5 fF, X2 35 + 1.5 = 36.5 fF, load_in
* 20 + 50 = 70 fF, OUT 30 + 30 = 60 fF, tail 3 + 12 = 15 fF, INP 4.0 + 1.0 =
* 5.0 fF, INN 4.5 + 1.0 = 5.5 fF. Not counted there: X1-load_in 6 fF,
* X1-sinks/REFERENCE_MIDDLE 2 fF, X2-OUT 4 fF, OUT-out_middle 3 fF and
* INP-tail 3 fF.
.subckt other X1 VSS
Cw0 X1 VSS 500f
.ends other
.subckt folded_amp VDD VSS INP INN OUT IBIAS
X0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X1 PCG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
X2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X3 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X4 X1 INP tail tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 X2 INN tail tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 X1 nref VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X7 load_in NCG X1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X8 OUT NCG X2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X9 sinks/REFERENCE_MIDDLE nref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4
X10 out_middle load_in VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5
X11 OUT PCG out_middle VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5
Cw0 X1 VSS 4e-14
Cw1 VDD X1 1.5e-15
Cw2 X1 load_in 6e-15
Cw3 X1 sinks/REFERENCE_MIDDLE 2e-15
Cw4 X2 VSS 3.5e-14
Cw5 X2 VDD 1.5e-15
Cw6 X2 OUT 4e-15
Cw7 load_in VSS 2e-14
Cw8 load_in VDD
+ 5e-14
Cw9 OUT VSS 3e-14
Cw10 VDD OUT 3e-14
Cw11 OUT out_middle 3e-15
Cw12 tail VSS 3e-15
Cw13 tail VDD 1.2e-14
Cw14 INP tail 3e-15
Cw15 INP VSS 4e-15
Cw16 INP VDD 1e-15
Cw17 VSS INN 4.5e-15
Cw18 INN VDD 1e-15
Cw19 sinks/REFERENCE_MIDDLE VSS 9e-15
Cw20 pbias VDD 7e-15
Cw21 VDD VSS 2e-13
.ends folded_amp
