* wiring_garbled_value   A test input written for tests/test_wiring.py
* The capacitor on first_out has a value that is no SPICE number.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X2 load_gate INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 first_out VSS 12x
.ends miller_amp
