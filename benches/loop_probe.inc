* -----------------------------------------------------------------------------
* loop_probe.inc   Double-injection loop-gain probe and its arithmetic
* -----------------------------------------------------------------------------
* The probe breaks a loop between the node that drives it (loop_drive) and the
* node that it returns to (loop_return). A series voltage source and a shunt
* current source inject in turn, and the two AC runs give the loop gain T by
* the double-injection method of Tian, Visvanathan, Hantgan and Kundert
* ("Striving for small-signal stability", IEEE Circuits and Devices
* Magazine, 2001):
*
*     D = 2 (i1 v2 - v1 i2) + v1 + i2        T = D / (1 - D)
*
* where run 1 injects voltage and run 2 current, v is v(loop_return) and i is
* the current through the series source from loop_drive to loop_return. For
* negative feedback T is positive at DC, and the phase margin is 180 degrees
* plus the phase of T at its unity crossing.
*
* The bench sets these variables in a .control block before the include line:
*
*     loop_source        the DC source whose level is stepped
*     loop_levels        the levels, one measurement each
*     loop_gain_names    the printed names of the DC loop gain (dB)
*     loop_unity_names   the printed names of the unity crossing (MHz)
*     loop_margin_names  the printed names of the phase margin (deg)
*
* Each name list holds one name a level, in the order of loop_levels.
* Without loop_levels the probe only closes the loop, with both sources at
* zero. The first frequency, 0.1 Hz, stands for DC.

vloop_voltage  loop_return  loop_drive  dc 0 ac 0
* draws its AC current out of loop_return
iloop_current  loop_return  0           dc 0 ac 0

.control
if $?loop_levels
  set loopnext = 1
  foreach loop_level $loop_levels

    * ---- Level --------------------------------------------------------------

    * Vectors belong to the plot that made them, so the index is a variable.
    set loopindex = $loopnext
    let loopcount = $loopindex + 1
    set loopnext = "$&loopcount"
    alter $loop_source dc = $loop_level

    * ---- Voltage injection --------------------------------------------------

    alter vloop_voltage acmag = 1
    alter iloop_current acmag = 0
    ac dec 100 0.1 1g
    set loop_voltage_plot = $curplot

    * ---- Current injection --------------------------------------------------

    alter vloop_voltage acmag = 0
    alter iloop_current acmag = 1
    ac dec 100 0.1 1g

    * ---- Loop gain ----------------------------------------------------------

    * ngspice counts a source's current from its plus node, loop_return
    let loop_v1 = {$loop_voltage_plot}.v(loop_return)
    let loop_i1 = -{$loop_voltage_plot}.i(vloop_voltage)
    let loop_v2 = v(loop_return)
    let loop_i2 = -i(vloop_voltage)
    let loop_d  = 2 * (loop_i1 * loop_v2 - loop_v1 * loop_i2)
    let loop_d  = loop_d + loop_v1 + loop_i2
    let loop_gain  = loop_d / (1 - loop_d)
    let loop_db    = db(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)

    * ---- Figures ------------------------------------------------------------

    * A loop that never falls through 0 dB fails the measure and the run.
    meas ac loop_unity_hz when loop_db = 0 fall = 1
    meas ac loop_phase_deg find loop_phase at = loop_unity_hz
    let loop_gain_db    = loop_db[0]
    let loop_unity_mhz  = loop_unity_hz / 1e6
    let loop_margin_deg = 180 + loop_phase_deg
    * A loop in positive feedback at DC has T below zero there, and its phase
    * starts at 180 degrees, so it prints no figure and reports an error.
    let loop_dc_real = real(loop_gain[0])
    if loop_dc_real > 0
      echo "$loop_gain_names[$loopindex] = $&loop_gain_db"
      echo "$loop_unity_names[$loopindex] = $&loop_unity_mhz"
      echo "$loop_margin_names[$loopindex] = $&loop_margin_deg"
    else
      echo "Error: loop gain at DC is not positive, no negative feedback"
    end
  end
  alter vloop_voltage acmag = 0
  alter iloop_current acmag = 0
end
.endc
