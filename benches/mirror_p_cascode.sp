* mirror_p_cascode   Output current and resistance of the PMOS cascode mirror
* -----------------------------------------------------------------------------
* A 3 uA source draws the reference out of IN to ground through the sense
* source Vreference, and a 5 uA source draws the bias stack's current out of
* CG, the currents of M3C and M13 in the folded amplifier (Lisma folded_amp
* datasheet, section 1). The output is held by the holding source Vhold through a 0 V
* sense source Vout, which reads the current that flows out of the output.
*
* The deck assumes the cell ratio 1:1 of mirror_p_cascode, set as out_ratio
* at the top of the control block. It prints:
*
*     out_error_pct     current against its ratio times the reference, with
*                       the output held at V(IN)
*     out_rout_dc_mohm  output resistance from the DC slope, dV/dI between
*                       the output at 0.30 V and at 0.45 V
*     out_rout_ac_mohm  output resistance 1/|i| at 10 Hz, with 1 V AC on the
*                       holding source and the output at 0.375 V
*
* The PMOS load's output is the folded amplifier's OUT, which equals the
* input common mode, 0.30 to 0.45 V (Lisma architecture, section 7.5), so
* its resistance is taken over that window as for the NMOS cell. The AC run
* sits midway between the two levels, where the small-signal resistance
* equals the slope between them to second order.

Xmirror     in         out        middle  cg  vdd  mirror_p_cascode

Vsupply     vdd        0          {vdd}
Vreference  in         reference  0
Ireference  reference  0          dc 3u
Istack      cg         0          dc 5u

* ---- Output held by its source ----------------------------------------------

Vhold       hold       0          dc 0.30 ac 0
Vout        out        hold       0

.option itl1=100 gminsteps=10 srcsteps=10

.control

* ---- Ratio and output levels ------------------------------------------------

* Change these with the cell's sizes: the output of mirror_p_cascode at 1:1.
let out_ratio = 1
set low_v     = 0.30
set high_v    = 0.45
set middle_v  = 0.375

* ---- Error at V(IN) ---------------------------------------------------------

* V(IN) does not depend on the output, so the first operating point gives
* the level at which the second holds it.
op
let in_v = v(in)
alter vhold dc = in_v
op
* A source's current counts from its plus node into the source. The reference
* flows from in into Vreference, and the output's current from out into
* Vout, so both read positive.
let reference_a   = i(vreference)
let out_error_pct = 100 * (i(vout) / (out_ratio * reference_a) - 1)
echo "out_error_pct = $&out_error_pct"

* ---- Slope between the two levels -------------------------------------------

* The slope is a difference of nanoamperes between microamperes, so the low
* current is read from its own plot at full precision, never through a
* printed variable. The current leaves the output, so it falls as the output
* rises.
alter vhold dc = $low_v
op
set low_plot = $curplot
alter vhold dc = $high_v
op
let out_rout_dc_mohm = ($high_v - $low_v) / ({$low_plot}.i(vout) - i(vout)) / 1e6
echo "out_rout_dc_mohm = $&out_rout_dc_mohm"

* ---- Impedance at 10 Hz -----------------------------------------------------

alter vhold dc = $middle_v
alter vhold acmag = 1
ac lin 1 10 10
let out_rout_ac_mohm = 1 / mag(i(vout)) / 1e6
echo "out_rout_ac_mohm = $&out_rout_ac_mohm"
.endc

.end
