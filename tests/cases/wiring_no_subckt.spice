* wiring_no_subckt   A test input written for tests/test_wiring.py
* Capacitor lines with no .subckt around them.
Cw0 first_out VSS 20f
Cw1 OUT VSS 80f
