* wiring_base   A test input written for tests/test_wiring.py
* In the form of `signoff extract`'s flat netlist of miller_amp, with a few
* devices, four MIM units of Cc, a continued header and a continued C line.
* An earlier subckt loads first_out heavily, so reading the wrong one shows.
* To VSS and VDD: first_out 20 + 5 = 25 fF, load_gate 15 fF, OUT 80 + 20 =
* 100 fF, tail 12 fF, INP 4.0 + 1.0 = 5.0 fF, INN 4.2 + 1.0 = 5.2 fF.
* Not counted there: first_out-load_gate 7 fF, INP-tail 3 fF and the
* first_out-OUT coupling 30 + 32.4 = 62.4 fF, written in both net orders.
.subckt other first_out VSS
Cw0 first_out VSS 500f
.ends other
.subckt miller_amp VDD VSS INP INN OUT
+ IBIAS
X0 first_out INP tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58
+ ps=4.29 w=10 l=1
X1 load_gate INN tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=10 l=1
X2 load_gate load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X3 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X4 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X5 OUT bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
X6 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
X7 bias_gate bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
X8 bias_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X10 first_out OUT sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95
X11 first_out OUT sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95
X12 first_out OUT sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95
X13 first_out OUT sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95
Cw0 first_out VSS 2e-14
Cw1 VDD first_out 5e-15
Cw2 first_out load_gate 7e-15
Cw3 load_gate VSS 1.5e-14
Cw4 OUT VSS
+ 8e-14
Cw5 OUT VDD 2e-14
Cw6 OUT first_out 3e-14
Cw7 first_out OUT 3.24e-14
Cw8 tail VDD 1.2e-14
Cw9 INP tail 3e-15
Cw10 INP VSS 4e-15
Cw11 INP VDD 1e-15
Cw12 VSS INN 4.2e-15
Cw13 INN VDD 1e-15
Cw14 bias_gate VDD 9e-15
Cw15 VDD VSS 2e-13
.ends miller_amp
