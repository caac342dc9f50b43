* -----------------------------------------------------------------------------
* icmr.inc   Shared icmr bench of both error amplifiers
* -----------------------------------------------------------------------------
* The follower of the ac bench, with INP at 0.30 V and at 0.45 V, the edges of
* the input common-mode window. The tail has least headroom at 0.45 V, so the
* supply rejection is taken there.
*
* The block's deck gives its title line and instantiates the amplifier as Xamp,
*
*     Xamp  vdd  0  inp  loop_return  loop_drive  ibias  CELL
*
* and then includes this file, which holds the sources, the load and the
* analyses.

Vsupply  vdd  0      dc {vdd} ac 0
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40 ac 0
Cload    loop_drive  0  2p

* ---- Loop gain at both edges ------------------------------------------------

.control
set loop_source       = vinp
set loop_levels       = ( 0.30 0.45 )
set loop_gain_names   = ( gain_low_db gain_high_db )
set loop_unity_names  = ( ugbw_low_mhz ugbw_high_mhz )
set loop_margin_names = ( pm_low_deg pm_high_deg )
.endc

.include loop_probe.inc

* ---- Supply rejection at 1 kHz, upper edge ----------------------------------

.control
alter vinp dc = 0.45
alter vsupply acmag = 1
ac lin 1 1k 1k
let psrr_high_db = -db(v(loop_drive))
echo "psrr_high_db = $&psrr_high_db"
.endc
