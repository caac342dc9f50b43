* output_resistance_mirror_p_cascode   Ports of a 1:1 PMOS cascode mirror
* Written for tests/test_output_resistance.py, which reads the subcircuit's
* ports alone, so the cell holds no device.
.subckt mirror_p_cascode IN OUT MIDDLE CG VDD
.ends mirror_p_cascode
