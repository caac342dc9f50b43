* -----------------------------------------------------------------------------
* ac.inc   Shared ac bench of both error amplifiers
* -----------------------------------------------------------------------------
* The amplifier runs as a unity-gain follower with a 2 pF load, INP at 0.40 V
* and 5 uA into IBIAS from a source on VDD. The loop-gain probe sits between
* OUT (loop_drive) and INN (loop_return).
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

* ---- Operating point --------------------------------------------------------

.control
op
* Vsupply's current counts from its plus node, so i(vsupply) is negative.
let idd_ua    = -i(vsupply) * 1e6
let offset_mv = (v(loop_drive) - v(inp)) * 1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* ---- Loop gain --------------------------------------------------------------

set loop_source       = vinp
set loop_levels       = ( 0.40 )
set loop_gain_names   = ( gain_db )
set loop_unity_names  = ( ugbw_mhz )
set loop_margin_names = ( pm_deg )
.endc

.include loop_probe.inc

* ---- Supply and common-mode rejection at 1 kHz ------------------------------

.control
alter vsupply acmag = 1
ac lin 1 1k 1k
let psrr_db = -db(v(loop_drive))
echo "psrr_db = $&psrr_db"
alter vsupply acmag = 0

* INP and the probe's series source move together, so both inputs carry the
* common-mode signal and OUT carries it divided by the CMRR.
alter vinp acmag = 1
alter vloop_voltage acmag = 1
ac lin 1 1k 1k
let cmrr_db = -db(v(loop_drive))
echo "cmrr_db = $&cmrr_db"
.endc
