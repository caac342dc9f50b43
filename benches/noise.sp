* noise   Input-referred spot noise of miller_amp at 10 kHz
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of noise.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  miller_amp

.include noise.inc

.end
