* wiring_missing_net   A test input written for tests/test_wiring.py
* load_gate is named nowhere in the subckt.
.subckt miller_amp VDD VSS INP INN OUT IBIAS
X0 OUT first_out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 first_out INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X4 tail bias_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Cw0 first_out VSS 20f
.ends miller_amp
