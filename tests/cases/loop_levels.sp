* loop_levels   Two-pole loop whose second pole follows the level
* -----------------------------------------------------------------------------
* A behavioural loop for tests/test_loop_probe.py whose second pole follows the
* level of Vlevel. Esense drives first_in with -gain_open times v(loop_return),
* Rfirst with Cfirst and Bsecond with Csecond set the poles, and Edrive drives
* loop_drive through r_drive while r_return loads loop_return. The loop gain at
* the probe is T0 / ((1 + s/w1) (1 + s/w2)), where T0 is gain_open times
* r_return / (r_return + r_drive), w1 is 1 / (r_first c_first) and w2 is
* g_second times v(level) over c_second. The levels 0.75 V and 1.25 V put the
* second pole near 11.9 MHz and 19.9 MHz, and the closed form gives phase
* margins near 55.5 and 65.5 degrees for them. The test computes the figures of
* each level from the values below, and it runs the levels in both orders.

* ---- Loop values ------------------------------------------------------------

.param gain_open = 1100
.param r_first   = 15920
.param c_first   = 1e-9
.param g_second  = 1e-4
.param c_second  = 1e-12
.param r_drive   = 1e3
.param r_return  = 10e3

* ---- Loop -------------------------------------------------------------------

* control nodes swapped to invert
Esense   first_in     0            0       loop_return  {gain_open}
Rfirst   first_in     first        {r_first}
Cfirst   first        0            {c_first}
Ebuffer  second_in    0            first   0            1
* A conductance of g_second times v(level) from second_in to second. The AC
* runs linearize it with 0 V across it, so v(level) adds no term of its own.
Bsecond  second_in    second
+        i = {g_second} * v(level) * (v(second_in) - v(second))
Csecond  second       0            {c_second}
Edrive   drive_in     0            second  0            1
Rdrive   drive_in     loop_drive   {r_drive}
Rreturn  loop_return  0            {r_return}

* Bsecond has no conductance while level is at 0 V, and the operating point
* would start from a singular matrix, so Newton starts with level at 1 V.
Vlevel   level        0            dc 1
.nodeset v(level) = 1

* ---- Probe ------------------------------------------------------------------

.control
set loop_source       = vlevel
set loop_levels       = ( 0.75 1.25 )
set loop_gain_names   = ( gain_1_db gain_2_db )
set loop_unity_names  = ( unity_1_mhz unity_2_mhz )
set loop_margin_names = ( margin_1_deg margin_2_deg )
.endc

.include loop_probe.inc

.end
