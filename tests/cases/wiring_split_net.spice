* wiring_split_net   A test input written for tests/test_wiring.py
* OUT is extracted with resistance, so its capacitance sits on its parts.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 first_out load_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X2 load_gate INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Rw0 OUT OUT__label0xn1 0.5
Cw0 OUT__label0xn1 VSS 50f
.ends miller_amp
