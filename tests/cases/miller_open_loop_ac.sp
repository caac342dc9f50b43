* miller_open_loop_ac   Open-loop, common-mode and supply gain of miller_amp
* -----------------------------------------------------------------------------
* The follower of the ac bench with its loop opened at INN, a second
* simulation of the probe's figures. A 1e9 H inductor carries OUT's DC level
* to INN, so the operating point is the follower's, and a 1 F capacitor
* couples the AC test source into INN. The loop gain is T = -v(OUT)/v(INN)
* over the probe's frequency grid, and 0.1 Hz stands for DC.
*
* In the probe OUT also drives the gate capacitance of INN, and here it does
* not. At tt this puts the unity crossing about 0.1 % and the phase margin
* about 0.5 deg above the probe's, well inside the test's tolerances, so OUT
* carries the 2 pF load alone. A second, identically biased amplifier with
* its INN on OUT brings both within 0.01 % and 0.01 deg of the probe's.

Xamp     vdd   0  inp  inn  out  ibias  miller_amp

Vsupply  vdd   0      dc {vdd} ac 0
Ibias    vdd   ibias  dc 5u
Vinp     inp   0      dc 0.40 ac 0
Cload    out   0      2p

* ---- Loop break -------------------------------------------------------------

* At 0.1 Hz the inductor is 0.63 Gohm and the capacitor 1.6 ohm, so OUT's
* signal reaches INN weaker than the test signal by a factor of about 4e8.
Lbreak   out   inn    1e9
Cinject  inn   test   1
Vtest    test  0      dc 0 ac 0


* ---- Operating point --------------------------------------------------------

.control
op
* the kit's transistor is a subcircuit, so its model instance is one level down
let open_gm1_us = @m.xamp.xm1.msky130_fd_pr__pfet_01v8[gm] * 1e6
echo "open_gm1_us = $&open_gm1_us"

* ---- Loop gain --------------------------------------------------------------

alter vtest acmag = 1
ac dec 100 0.1 1g
let open_gain  = -v(out) / v(inn)
let open_db    = db(open_gain)
let open_phase = 180 / pi * cph(open_gain)

* A loop that never falls through 0 dB fails the measure, and the run with it.
meas ac open_unity_hz when open_db = 0 fall = 1
meas ac open_phase_deg find open_phase at = open_unity_hz
let open_gain_db    = open_db[0]
let open_unity_mhz  = open_unity_hz / 1e6
let open_margin_deg = 180 + open_phase_deg
echo "open_gain_db = $&open_gain_db"
echo "open_unity_mhz = $&open_unity_mhz"
echo "open_margin_deg = $&open_margin_deg"
alter vtest acmag = 0

* ---- Differential, common-mode and supply gain at 1 kHz ---------------------

* Vtest carries no AC now, so the 1 F capacitor holds INN at AC ground.
alter vinp acmag = 1
ac lin 1 1k 1k
let open_differential_db = db(v(out))
echo "open_differential_db = $&open_differential_db"
alter vinp acmag = 0

* Both inputs carry the same AC, INN through the 1 F capacitor.
alter vinp acmag = 1
alter vtest acmag = 1
ac lin 1 1k 1k
let open_common_db = db(v(out))
echo "open_common_db = $&open_common_db"
alter vinp acmag = 0
alter vtest acmag = 0

alter vsupply acmag = 1
ac lin 1 1k 1k
let open_supply_db = db(v(out))
echo "open_supply_db = $&open_supply_db"
alter vsupply acmag = 0
.endc

.end
