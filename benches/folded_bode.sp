* folded_bode   Loop gain of folded_amp against frequency, for the Bode plot
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of bode.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  folded_amp

.include bode.inc

.end
