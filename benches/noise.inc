* -----------------------------------------------------------------------------
* noise.inc   Shared noise bench of both error amplifiers
* -----------------------------------------------------------------------------
* The follower of the ac bench. The output noise is referred to INP through
* the follower's gain, and the probe's sources stay at zero.
*
* The block's deck gives its title line and instantiates the amplifier as Xamp,
*
*     Xamp  vdd  0  inp  loop_return  loop_drive  ibias  CELL
*
* and then includes this file, which holds the sources, the load and the
* analyses.

Vsupply  vdd  0      dc {vdd}
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40 ac 1
Cload    loop_drive  0  2p

.include loop_probe.inc

* ---- Spot noise at 10 kHz ---------------------------------------------------

.control
noise v(loop_drive) vinp lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
