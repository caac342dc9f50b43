* wiring_out_over   A test input written for tests/test_wiring.py
* OUT has 150.01 fF to VSS and VDD, just over its 150 fF limit.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X2 load_gate INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 OUT VSS 1.2e-13
Cw1 VDD OUT 3.001e-14
Cw2 first_out VSS 1e-14
Cw3 load_gate VSS 10f
Cw4 tail VDD 10f
Cw5 INP VSS 3f
Cw6 INN VSS 3f
.ends miller_amp
