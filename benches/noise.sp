* noise   Input-referred spot noise of miller_amp at 10 kHz
* -----------------------------------------------------------------------------
* The follower of the ac bench. The output noise is referred to INP through
* the follower's gain, and the probe's sources stay at zero.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  miller_amp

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

.end
