* folded_startup   Start-up of folded_amp from a supply ramp
* -----------------------------------------------------------------------------
* VDD ramps from 0 to {vdd} in 10 us, with INP at 0.40 V, the follower closed
* directly from OUT to INN, a 2 pF load and 5 uA into IBIAS from a source on
* VDD. At 50 us the bench prints OUT and the two cascode gates NCG and PCG,
* each of which must have come up from its own feed to its value in the DC
* operating point at the full supply, which the bench prints first. No row of
* the specification reads the bench.

Xamp     vdd  0  inp  out  out  ibias  folded_amp

* The operating point takes the DC value and the transient starts from the
* ramp's value at zero, 0 V.
Vsupply  vdd  0      dc {vdd} pwl(0 0 10u {vdd})
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40
Cload    out  0  2p

* ---- Operating point at the full supply -------------------------------------

.control
op
let out_op = v(out)
let ncg_op = v(xamp.ncg)
let pcg_op = v(xamp.pcg)
echo "out_op_v = $&out_op"
echo "ncg_op_v = $&ncg_op"
echo "pcg_op_v = $&pcg_op"

* ---- Supply ramp ------------------------------------------------------------

tran 20n 60u
meas tran out_50us_v find v(out)      at = 50u
meas tran ncg_50us_v find v(xamp.ncg) at = 50u
meas tran pcg_50us_v find v(xamp.pcg) at = 50u
.endc

.end
