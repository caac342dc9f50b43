* wiring_untied_substrate   A test input written for tests/test_wiring.py
* OUT has capacitance to the untied substrate, which is not VSS.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X2 load_gate INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 OUT VSS 5f
Cw2 first_out VSS 5f
Cw3 load_gate VSS 5f
Cw4 tail VDD 5f
Cw5 INP VSS 3f
Cw6 INN VSS 3f
Cw1 OUT untied_substrate 2f
Rsubstrate untied_substrate 0 1m
.ends miller_amp
