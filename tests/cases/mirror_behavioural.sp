* mirror_behavioural   Behavioural mirror_p_bias with set output gains
* -----------------------------------------------------------------------------
* A behavioural stand-in for mirror_p_bias in tests/test_mirror_bench.py, with
* the ports IN OUT1 OUT2 VDD. The diode is a resistor from VDD to IN, whose
* current Vdiode senses. Fout1 and Fout2 drive gain_out1 and gain_out2 times
* that current out of VDD into OUT1 and OUT2. Rout1 and Rout2 tie each output
* to IN, so they carry current only when the bench holds an output away from
* V(IN), and then both the output and the diode current move. With the
* bench's 5 uA reference and ratios of 2 and 12, the gains 2.1 and 11.4 give
* errors of +5 % and -5 %. The test reads the gains below and replaces them
* for its other cases.

* ---- Gains ------------------------------------------------------------------

.param gain_out1 = 2.1
.param gain_out2 = 11.4

* ---- Mirror -----------------------------------------------------------------

.subckt mirror_p_bias IN OUT1 OUT2 VDD
Vdiode  VDD    diode  0
Rdiode  diode  IN     100k
* A current source's current flows from its plus node through it, so each
* output's current leaves VDD and enters its port.
Fout1   VDD    OUT1   Vdiode  {gain_out1}
Fout2   VDD    OUT2   Vdiode  {gain_out2}
Rout1   IN     OUT1   1meg
Rout2   IN     OUT2   1meg
.ends mirror_p_bias
