* folded_startup   Start-up of folded_amp from a supply ramp
* -----------------------------------------------------------------------------
* VDD ramps from 0 to {vdd} in 10 us, with INP at 0.40 V, the follower closed
* directly from OUT to INN, a 2 pF load and 5 uA into IBIAS from a source on
* VDD. At 50 us the bench prints OUT and the two cascode gates NCG and PCG,
* each of which must have come up from its own feed. No row of the
* specification reads the bench.

Xamp     vdd  0  inp  out  out  ibias  folded_amp

Vsupply  vdd  0      pwl(0 0 10u {vdd})
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40
Cload    out  0  2p

* ---- Supply ramp ------------------------------------------------------------

.control
tran 20n 60u
meas tran out_50us_v find v(out)      at = 50u
meas tran ncg_50us_v find v(xamp.ncg) at = 50u
meas tran pcg_50us_v find v(xamp.pcg) at = 50u
.endc

.end
