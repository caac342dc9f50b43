* miller_open_loop_dc   Open-loop DC sweep of INN for miller_amp's offset
* -----------------------------------------------------------------------------
* The amplifier of the ac bench without its loop. INP sits at 0.40 V, a source
* sweeps INN from 0.399 V to 0.401 V in 1 uV steps, and OUT carries the 2 pF
* load. The sweep is written to miller_offset_sweep.txt as two columns, INN
* and v(OUT), and the test finds the INN at which v(OUT) equals v(INN). The
* open-loop gain moves OUT by about 15 mV a step near that point.

Xamp     vdd  0  inp  inn  out  ibias  miller_amp

Vsupply  vdd  0      dc {vdd}
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40
Vinn     inn  0      dc 0.40
Cload    out  0      2p


* ---- Sweep ------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
dc vinn 0.399 0.401 1u
wrdata miller_offset_sweep.txt v(out)
let open_sweep_points = length(v(out))
echo "open_sweep_points = $&open_sweep_points"
.endc

.end
