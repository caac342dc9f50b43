* gate_cap   Gate capacitance and gate charge of switch_boost
* -----------------------------------------------------------------------------
* Drain, source and body sit at ground. An AC run with the gate at {vdd}
* gives the gate capacitance from the gate current at 1 MHz, and a slow ramp
* of the gate from 0 V to {vdd} gives the gate charge as the integral of the
* gate current. The operating point and the AC run take Vgate's DC value, and
* the transient takes its ramp, which starts at 0 V.

Xswitch  d  g  s  vss  switch_boost

Vgate    g    0  dc {vdd} ac 1 pwl(0 0 1u {vdd} 1.2u {vdd})
Vdrain   d    0  0
Vsource  s    0  0
Vbody    vss  0  0

* noinit keeps the transient's initial node table out of the log.
.option itl1=100 gminsteps=10 srcsteps=10 noinit

.control
* ---- Gate capacitance at full drive ------------------------------------------
ac lin 1 1meg 1meg
* Vgate's current counts from its plus node, so the gate current is -i(vgate).
let cg_ff = -imag(i(vgate)) / (2 * pi * 1e6) * 1e15
print cg_ff

* ---- Gate charge over the ramp -----------------------------------------------
* The 1 us ramp keeps the gate current quasi-static, and the step limit of
* 2 ns gives at least 500 points over it.
tran 2n 1.2u 0 2n
let gate_charge = integ(-i(vgate))
let qg_fc = gate_charge[length(gate_charge) - 1] * 1e15
print qg_fc
.endc

.end
