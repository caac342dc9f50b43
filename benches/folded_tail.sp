* folded_tail   Saturation margin of folded_amp's tail on any netlist
* -----------------------------------------------------------------------------
* The follower of the saturation bench, with its loop closed directly, OUT on
* INN, a 2 pF load and 5 uA into IBIAS from a source on VDD. The replica of
* folded_tail.inc sits at the bias of the tail M5 and gives its |vds| less
* |vdsat| in mV and its |vdsat|, with INP at 0.30 V (low) and at 0.45 V
* (high), with the tail's voltage. It reads no device of the amplifier, so
* it runs on the extracted netlist as on the schematic, and no row of the
* specification reads it.

Xamp     vdd  0  inp  out  out  ibias  folded_amp

Vsupply  vdd  0      dc {vdd}
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.30
Cload    out  0  2p

.include folded_tail.inc

.control

* ---- INP at 0.30 V ----------------------------------------------------------

alter vinp dc = 0.30
op
let tail_margin_low_mv = (abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let tail_vdsat_low_mv  = abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let tail_low_v         = v(xamp.tail)
echo "tail_margin_low_mv = $&tail_margin_low_mv"
echo "tail_vdsat_low_mv = $&tail_vdsat_low_mv"
echo "tail_low_v = $&tail_low_v"

* ---- INP at 0.45 V ----------------------------------------------------------

alter vinp dc = 0.45
op
let tail_margin_high_mv = (abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let tail_vdsat_high_mv  = abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let tail_high_v         = v(xamp.tail)
echo "tail_margin_high_mv = $&tail_margin_high_mv"
echo "tail_vdsat_high_mv = $&tail_vdsat_high_mv"
echo "tail_high_v = $&tail_high_v"
.endc

.end
