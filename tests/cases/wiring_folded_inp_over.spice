* wiring_folded_inp_over   A test input written for tests/test_wiring.py
* INP has 6.01 fF to VSS and INN 5.00 fF, 1.01 fF apart against the
* 1 fF floor of the pair bar. X1, X2, load_in, OUT and tail have 10 fF each.
.subckt folded_amp VDD VSS INP INN OUT IBIAS
X0 X1 INP tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X1 X2 INN tail tail sky130_fd_pr__pfet_01v8 w=10 l=1
X2 load_in NCG X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X3 OUT NCG X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 X1 VSS 10f
Cw1 X2 VSS 10f
Cw2 load_in VSS 10f
Cw3 OUT VSS 10f
Cw4 tail VDD 10f
Cw5 INP VSS 6.01e-15
Cw6 INN VSS 5e-15
.ends folded_amp
