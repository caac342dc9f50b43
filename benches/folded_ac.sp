* folded_ac   Loop gain, supply current, offset and rejection of folded_amp
* -----------------------------------------------------------------------------
* The follower, its sources and its analyses are those of ac.inc.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  folded_amp

.include ac.inc

.end
