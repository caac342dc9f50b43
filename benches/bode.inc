* -----------------------------------------------------------------------------
* bode.inc   Shared bode bench of both error amplifiers
* -----------------------------------------------------------------------------
* The follower of the ac bench, with a 2 pF load, INP at 0.40 V and 5 uA into
* IBIAS from a source on VDD. The loop-gain probe sits between OUT
* (loop_drive) and INN (loop_return), and after its two AC runs the bench
* writes frequency, magnitude in dB and phase in degrees of the loop gain to
* loop_gain.txt in the run's folder, one line a frequency, for
* doc/bode_plot.py.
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

* ---- Loop gain --------------------------------------------------------------

.control
set loop_source       = vinp
set loop_levels       = ( 0.40 )
set loop_gain_names   = ( gain_db )
set loop_unity_names  = ( ugbw_mhz )
set loop_margin_names = ( pm_deg )
.endc

.include loop_probe.inc

* ---- Loop gain to a file ----------------------------------------------------

* The probe leaves loop_db and loop_phase in the current plot, the run of its
* current injection. One frequency column and a header line of names make the
* file three columns wide, and 12 digits keep the interpolation of the plot
* script from reading rounding steps.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata loop_gain.txt loop_db loop_phase
.endc
