* folded_icmr   Loop gain and supply rejection of folded_amp at the window's edges
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of icmr.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  folded_amp

.include icmr.inc

.end
