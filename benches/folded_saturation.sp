* folded_saturation   Saturation margins of folded_amp's signal path
* -----------------------------------------------------------------------------
* The follower of the ac bench with its loop closed directly, OUT on INN, a
* 2 pF load and 5 uA into IBIAS from a source on VDD. For each device of the
* signal path the operating point gives |vds| less |vdsat| in mV, with INP at
* 0.30 V (low) and at 0.45 V (high), the edges of the input window, with the
* tail's voltage and current, which set the headroom of M5. The device
* vectors exist only in the schematic netlist, so the bench runs with
* signoff sim --schematic, and no row of the specification reads it. The
* replica of folded_tail.inc prints M5's margin beside M5's own, as the
* tail bench prints it on the extracted netlist.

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
let margin_m1_low_mv   = (abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m2_low_mv   = (abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m5_low_mv   = (abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m3_low_mv   = (abs(@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_m4_low_mv   = (abs(@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_m3c_low_mv  = (abs(@m.xamp.xm3c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm3c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let margin_m4c_low_mv  = (abs(@m.xamp.xm4c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm4c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let margin_m11_low_mv  = (abs(@m.xamp.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm11.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m12_low_mv  = (abs(@m.xamp.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm12.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m11c_low_mv = (abs(@m.xamp.xm11c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm11c.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m12c_low_mv = (abs(@m.xamp.xm12c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm12c.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m1_low_mv = $&margin_m1_low_mv"
echo "margin_m2_low_mv = $&margin_m2_low_mv"
echo "margin_m5_low_mv = $&margin_m5_low_mv"
echo "margin_m3_low_mv = $&margin_m3_low_mv"
echo "margin_m4_low_mv = $&margin_m4_low_mv"
echo "margin_m3c_low_mv = $&margin_m3c_low_mv"
echo "margin_m4c_low_mv = $&margin_m4c_low_mv"
echo "margin_m11_low_mv = $&margin_m11_low_mv"
echo "margin_m12_low_mv = $&margin_m12_low_mv"
echo "margin_m11c_low_mv = $&margin_m11c_low_mv"
echo "margin_m12c_low_mv = $&margin_m12c_low_mv"
let tail_low_v  = v(xamp.tail)
let tail_low_ua = abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "tail_low_v = $&tail_low_v"
echo "tail_low_ua = $&tail_low_ua"
let margin_m5_replica_low_mv = (abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m5_replica_low_mv = $&margin_m5_replica_low_mv"

* ---- INP at 0.45 V ----------------------------------------------------------

alter vinp dc = 0.45
op
let margin_m1_high_mv   = (abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m2_high_mv   = (abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m5_high_mv   = (abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m3_high_mv   = (abs(@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_m4_high_mv   = (abs(@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_m3c_high_mv  = (abs(@m.xamp.xm3c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm3c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let margin_m4c_high_mv  = (abs(@m.xamp.xm4c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm4c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let margin_m11_high_mv  = (abs(@m.xamp.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm11.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m12_high_mv  = (abs(@m.xamp.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm12.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m11c_high_mv = (abs(@m.xamp.xm11c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm11c.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_m12c_high_mv = (abs(@m.xamp.xm12c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm12c.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m1_high_mv = $&margin_m1_high_mv"
echo "margin_m2_high_mv = $&margin_m2_high_mv"
echo "margin_m5_high_mv = $&margin_m5_high_mv"
echo "margin_m3_high_mv = $&margin_m3_high_mv"
echo "margin_m4_high_mv = $&margin_m4_high_mv"
echo "margin_m3c_high_mv = $&margin_m3c_high_mv"
echo "margin_m4c_high_mv = $&margin_m4c_high_mv"
echo "margin_m11_high_mv = $&margin_m11_high_mv"
echo "margin_m12_high_mv = $&margin_m12_high_mv"
echo "margin_m11c_high_mv = $&margin_m11c_high_mv"
echo "margin_m12c_high_mv = $&margin_m12c_high_mv"
let tail_high_v  = v(xamp.tail)
let tail_high_ua = abs(@m.xamp.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "tail_high_v = $&tail_high_v"
echo "tail_high_ua = $&tail_high_ua"
let margin_m5_replica_high_mv = (abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m5_replica_high_mv = $&margin_m5_replica_high_mv"
.endc

.end
