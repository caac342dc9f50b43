* cascode_behavioural   Behavioural cascode mirrors with set gains and resistances
* -----------------------------------------------------------------------------
* Behavioural stand-ins for mirror_n_cascode (ports IN OUT1 OUT2 MIDDLE1
* MIDDLE2 CG VSS) and mirror_p_cascode (ports IN OUT MIDDLE CG VDD) in
* tests/test_cascode_bench.py. The reference is a resistor between IN and the
* rail, whose current Vdiode senses, and each output's current source carries
* its gain times that current. Each output's resistor returns to Ecopy, an
* ideal copy of V(IN) that does not load IN, so it carries no current with the
* output held at V(IN), and its slope and its AC impedance are the resistor
* alone. CG and the middle nodes take the bench's currents through resistors.
* The test reads the parameters below and replaces them for its other cases.

* ---- Gains and resistances --------------------------------------------------

.param gain_out1  = 2.1
.param gain_out2  = 1.9
.param rout_out1  = 20meg
.param rout_out2  = 30meg
.param gain_out   = 1.05
.param rout_out   = 50meg

* ---- NMOS mirror ------------------------------------------------------------

.subckt mirror_n_cascode IN OUT1 OUT2 MIDDLE1 MIDDLE2 CG VSS
Rdiode   IN       diode    100k
Vdiode   diode    VSS      0
Ecopy    copy     VSS      IN     VSS     1
* A current source's current flows from its plus node through it, so each
* output's current enters its port and leaves through VSS.
Fout1    OUT1     VSS      Vdiode {gain_out1}
Fout2    OUT2     VSS      Vdiode {gain_out2}
Rout1    OUT1     copy     {rout_out1}
Rout2    OUT2     copy     {rout_out2}
Rmiddle1 MIDDLE1  VSS      1meg
Rmiddle2 MIDDLE2  VSS      1meg
Rgate    CG       VSS      100k
.ends mirror_n_cascode

* ---- PMOS mirror ------------------------------------------------------------

.subckt mirror_p_cascode IN OUT MIDDLE CG VDD
Vdiode   VDD      diode    0
Rdiode   diode    IN       100k
Ecopy    copy     VDD      IN     VDD     1
* The output's current leaves VDD and enters its port.
Fout     VDD      OUT      Vdiode {gain_out}
Rout     OUT      copy     {rout_out}
Rmiddle  MIDDLE   VDD      1meg
Rgate    VDD      CG       100k
.ends mirror_p_cascode
