* mirror   Output-current errors of mirror_p_bias
* -----------------------------------------------------------------------------
* A 5 uA source draws the reference out of the diode IN to ground, and a
* voltage-controlled source holds each output at V(IN) through a 0 V sense
* source. The deck prints each output's error against its ratio of 2 and 12
* times the sensed reference current, positive for an output that carries
* more current than its ratio asks.

Xmirror     in         out1       out2   vdd  mirror_p_bias

Vsupply     vdd        0          {vdd}
Vreference  in         reference  0
Ireference  reference  0          dc 5u

* ---- Outputs held at the diode's voltage ------------------------------------

Eout1       hold1      0          in     0    1
Vout1       out1       hold1      0
Eout2       hold2      0          in     0    1
Vout2       out2       hold2      0

.option itl1=100 gminsteps=10 srcsteps=10

* ---- Errors -----------------------------------------------------------------

.control
op
* A source's current counts from its plus node into the source. The reference
* flows from in into Vreference, and each output's current from its port
* into Vout1 or Vout2, so all three read positive.
let reference_a    = i(vreference)
let out1_a         = i(vout1)
let out2_a         = i(vout2)
let out1_error_pct = 100 * (out1_a / (2 * reference_a) - 1)
let out2_error_pct = 100 * (out2_a / (12 * reference_a) - 1)
echo "out1_error_pct = $&out1_error_pct"
echo "out2_error_pct = $&out2_error_pct"
.endc

.end
