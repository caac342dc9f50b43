* ron   On-resistance of switch_boost at full gate drive
* -----------------------------------------------------------------------------
* The switch conducts 50 mV from D to S with its gate at the supply and its
* source and body at ground, and the deck prints VDS over the drain current.

Xswitch  d  g  s  vss  switch_boost

Vgate    g    0  {vdd}
Vdrain   d    0  50m
Vsource  s    0  0
Vbody    vss  0  0

.option itl1=100 gminsteps=10 srcsteps=10

.control
op
* Vdrain's current counts from its plus node, so i(vdrain) is negative.
let ron_ohm = 0.05 / (-i(vdrain))
print ron_ohm
.endc

.end
