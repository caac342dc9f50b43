* -----------------------------------------------------------------------------
* folded_tail.inc   Replica of folded_amp's tail M5 for its margin
* -----------------------------------------------------------------------------
* A pfet of M5's size, 104/1 in 13 fingers with the kit symbol's diffusion
* figures, with its source and body on VDD. Two voltage-controlled sources
* drive its gate to v(xamp.pbias) and its drain to v(xamp.tail), so it sits
* at M5's bias and its vectors give M5's margin on any netlist. The replica
* draws its current from those sources and loads neither net.
*
* The deck that includes this file names the supply node vdd and the
* amplifier Xamp, and reads
*
*     @m.xtail_replica.msky130_fd_pr__pfet_01v8[vds]
*     @m.xtail_replica.msky130_fd_pr__pfet_01v8[vdsat]
*
* after an operating point.

Xtail_replica  tail_replica_drain  tail_replica_gate  vdd  vdd  sky130_fd_pr__pfet_01v8
+ L=1 W=104 nf=13 ad=16.24 as=16.24 pd=116.06 ps=116.06
+ nrd='0.29 / 104' nrs='0.29 / 104' sa=0 sb=0 sd=0 mult=1 m=1

Etail_replica_gate   tail_replica_gate   0  xamp.pbias  0  1
Etail_replica_drain  tail_replica_drain  0  xamp.tail   0  1
