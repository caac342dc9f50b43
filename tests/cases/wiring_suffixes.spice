* wiring_suffixes   A test input written for tests/test_wiring.py
* INP, INN and tail each have 15 fF to VSS, written 1.5e-14, 15f and 0.015p;
* first_out has 1.5 pF written 1.5P and OUT 15 fF written 15fF.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X2 load_gate INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 INP VSS 1.5e-14
Cw1 INN VSS 15f
Cw2 tail VSS 0.015p
Cw3 first_out VSS 1.5P
Cw4 OUT VSS 15fF
Cw5 load_gate VSS 10f
.ends miller_amp
