* mirror_n_cascode   Output currents and resistances of the NMOS cascode mirror
* -----------------------------------------------------------------------------
* A 4 uA source feeds the reference into IN from the supply through the sense
* source Vreference, and a 5 uA source feeds the bias stack into CG,
* the currents of M16 and M15 in the folded amplifier (Lisma folded_amp
* datasheet, section 1).
* Each output is held by its holding source Vhold through a 0 V sense source
* Vout, which reads the current that flows into the output.
*
* The deck assumes the cell ratio 8:20:20 of mirror_n_cascode, set as
* out1_ratio and out2_ratio at the top of the control block. It prints, for
* each output:
*
*     outN_error_pct     current against its ratio times the reference, with
*                        the output held at V(IN)
*     outN_rout_dc_mohm  output resistance from the DC slope, dV/dI between
*                        the output at 0.30 V and at 0.45 V
*     outN_rout_ac_mohm  output resistance 1/|i| at 10 Hz, with 1 V AC on the
*                        output's holding source and the output at 0.375 V
*
* 0.30 V and 0.45 V are the ends of the folded amplifier's output swing,
* where OUT equals the input common mode (Lisma architecture, section 7.5).
* The AC run sits midway between them, where the small-signal resistance
* equals the slope between the two ends to second order.

Xmirror     in         out1       out2     middle1  middle2  cg  0  mirror_n_cascode

Vsupply     vdd        0          {vdd}
Ireference  vdd        reference  dc 4u
Vreference  reference  in         0
Istack      vdd        cg         dc 5u

* ---- Outputs held by their sources ------------------------------------------

Vhold1      hold1      0          dc 0.30 ac 0
Vout1       hold1      out1       0
Vhold2      hold2      0          dc 0.30 ac 0
Vout2       hold2      out2       0

.option itl1=100 gminsteps=10 srcsteps=10

* The extracted cell's operating point fails gmin and source stepping at tt
* and ff_cold, and the transient fallback lands a few percent off, so IN and
* CG start near their typical levels.
.nodeset v(in)=0.55 v(cg)=0.6

.control

* ---- Ratios and output levels -----------------------------------------------

* Change these with the cell's sizes: outputs of mirror_n_cascode at 8:20:20,
* each 20/8 of the reference.
let out1_ratio = 2.5
let out2_ratio = 2.5
set low_v      = 0.30
set high_v     = 0.45
set middle_v   = 0.375

* ---- Errors at V(IN) --------------------------------------------------------

* V(IN) does not depend on the outputs, so the first operating point gives
* the level at which the second holds them.
op
let in_v = v(in)
alter vhold1 dc = in_v
alter vhold2 dc = in_v
op
* A source's current counts from its plus node into the source. The reference
* flows from reference into Vreference, and each output's current from hold1
* or hold2 into Vout1 or Vout2, so all three read positive.
let reference_a    = i(vreference)
let out1_error_pct = 100 * (i(vout1) / (out1_ratio * reference_a) - 1)
let out2_error_pct = 100 * (i(vout2) / (out2_ratio * reference_a) - 1)
echo "out1_error_pct = $&out1_error_pct"
echo "out2_error_pct = $&out2_error_pct"

* ---- Slope between the two levels -------------------------------------------

* The slope is a difference of nanoamperes between microamperes, so the low
* currents are read from their own plot at full precision, never through a
* printed variable.
alter vhold1 dc = $low_v
alter vhold2 dc = $low_v
op
set low_plot = $curplot
alter vhold1 dc = $high_v
alter vhold2 dc = $high_v
op
let out1_rout_dc_mohm = ($high_v - $low_v) / (i(vout1) - {$low_plot}.i(vout1)) / 1e6
let out2_rout_dc_mohm = ($high_v - $low_v) / (i(vout2) - {$low_plot}.i(vout2)) / 1e6
echo "out1_rout_dc_mohm = $&out1_rout_dc_mohm"
echo "out2_rout_dc_mohm = $&out2_rout_dc_mohm"

* ---- Impedance at 10 Hz -----------------------------------------------------

alter vhold1 dc = $middle_v
alter vhold2 dc = $middle_v
alter vhold1 acmag = 1
alter vhold2 acmag = 0
ac lin 1 10 10
let out1_rout_ac_mohm = 1 / mag(i(vout1)) / 1e6
echo "out1_rout_ac_mohm = $&out1_rout_ac_mohm"
alter vhold1 acmag = 0
alter vhold2 acmag = 1
ac lin 1 10 10
let out2_rout_ac_mohm = 1 / mag(i(vout2)) / 1e6
echo "out2_rout_ac_mohm = $&out2_rout_ac_mohm"
.endc

.end
