* bode   Loop gain of miller_amp against frequency, for the Bode plot
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of bode.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  miller_amp

.include bode.inc

.end
