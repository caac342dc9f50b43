* icmr   Loop gain and supply rejection of miller_amp at the window's edges
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of icmr.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  miller_amp

.include icmr.inc

.end
