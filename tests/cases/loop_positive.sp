* loop_positive   Two-pole loop with positive feedback at DC
* -----------------------------------------------------------------------------
* A behavioural loop for tests/test_loop_probe.py. Esense drives first_in with
* -gain_open times v(loop_return), two RC sections set the poles, and Edrive
* drives loop_drive through r_drive while r_return loads loop_return. The loop
* gain at the probe is T0 / ((1 + s/w1) (1 + s/w2)), where T0 is gain_open
* times r_return / (r_return + r_drive), w1 is 1 / (r_first c_first) and w2 is
* 1 / (r_second c_second). The value of gain_open is negative, so Esense does
* not invert, T0 is -1000 and the feedback is positive at DC. With gain_open at
* +1100 this is the 54.5 degree loop of loop_margin_low.sp. The test expects
* the probe to report an error for this loop and to print no figure.

* ---- Loop values ------------------------------------------------------------

.param gain_open = -1100
.param r_first   = 15920
.param c_first   = 1e-9
.param r_second  = 13997
.param c_second  = 1e-12
.param r_drive   = 1e3
.param r_return  = 10e3

* ---- Loop -------------------------------------------------------------------

* control nodes swapped, so a negative gain_open does not invert
Esense   first_in     0            0       loop_return  {gain_open}
Rfirst   first_in     first        {r_first}
Cfirst   first        0            {c_first}
Ebuffer  second_in    0            first   0            1
Rsecond  second_in    second       {r_second}
Csecond  second       0            {c_second}
Edrive   drive_in     0            second  0            1
Rdrive   drive_in     loop_drive   {r_drive}
Rreturn  loop_return  0            {r_return}

* The probe steps a DC source at each level, and this one drives nothing.
Vlevel   level        0            dc 0

* ---- Probe ------------------------------------------------------------------

.control
set loop_source       = vlevel
set loop_levels       = ( 0 )
set loop_gain_names   = ( gain_db )
set loop_unity_names  = ( unity_mhz )
set loop_margin_names = ( margin_deg )
.endc

.include loop_probe.inc

.end
