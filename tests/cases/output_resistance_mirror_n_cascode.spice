* output_resistance_mirror_n_cascode   Ports of a 1:2:2 NMOS cascode mirror
* Written for tests/test_output_resistance.py, which reads the subcircuit's
* ports alone, so the cell holds no device.
.subckt mirror_n_cascode IN OUT1 OUT2 MIDDLE1 MIDDLE2 CG VSS
.ends mirror_n_cascode
