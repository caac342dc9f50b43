=====================================================
Lisma folded_amp: folded-cascode error amplifier
=====================================================

This datasheet gives folded_amp at schematic level. The layout is not
drawn yet, so every figure below is taken on the xschem netlist, and none
is taken after extraction.

1. Design
=========

folded_amp is the second error amplifier of the regulation loop, with the
interface of miller_amp. It compares the reference on INP with the divided
output on INN and drives a 2 pF load. It has one stage. The PMOS input
pair M1 and M2 is that of miller_amp, and its nwell is tied to its common
source, the net tail. The pair's drains X1 and X2 fold into the sources of
the NMOS cascodes M3C and M4C, which sit on the current sinks M3 and M4. A
wide-swing PMOS cascode mirror, M11 and M11C on the reference side and M12
and M12C on the output side, turns the two branches into one output. The
2 pF load is the only compensation, so the cell holds no capacitor.

IBIAS sinks 5 uA into the NMOS diode M9. M10 copies that current into the
PMOS diode M8, and M13 pulls a copy of it out of the PMOS bias stack of
PCG. M8 feeds the tail M5 with 12 uA, the NMOS bias stack of NCG with
3 uA through M15 and the reference of the NMOS cascode mirror, nref, with
3 uA through M16. The sinks carry three times the reference, 9 uA each.
Each pair device carries 6 uA, so each cascode and each load device
carries 3 uA. The amplifier draws 39 uA from VDD by design, with the bias
branch included.

Each cascode gate comes from a bias stack that one current sets. The
stack of NCG is the diode MNSC, an nfet_01v8_lvt of the cascodes' finger
and current density, over MNS, an nfet_01v8 in fingers of the sinks whose
gate is also on NCG. MNS works in triode and holds the node ncg_middle,
and with it the sinks' drains X1 and X2, near the saturation voltage of a
sink. The stack of PCG is the PMOS diode MPSC over MPS in the same way,
and it sets the drains of M11 and M12. The reference MNR and its cascode
MNRC form the wide-swing input of the NMOS mirror, with the gate of MNR on
the cascode's drain nref.

The schematic is xschem/folded_amp.sch with its symbol
xschem/folded_amp.sym, drawn with the kit's xschem symbols. ``make
xschem`` writes its netlist to build/xschem/folded_amp.spice, which
signoff/folded.toml simulates and which will be the LVS schematic of the
layout.

2. Ports
========

The ports are listed below in their netlist order, which the symbol
shares and the layout will share.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - INP
     - input
     - non-inverting input, the reference side
   * - INN
     - input
     - inverting input, the divider side
   * - OUT
     - output
     - drives 2 pF
   * - IBIAS
     - input
     - 5 uA sunk from a source tied to VDD

3. Devices
==========

Each device is drawn with the total width W, the length L and the finger
count nf that its primitive will draw, as the table below gives with the
width of one finger. The currents are those that the mirror ratios set
from 5 uA in IBIAS. Dummies are left out of the schematic, because LVS
drops them. The NMOS bodies are on VSS, the PMOS bodies on VDD, and the
bodies of M1 and M2 on tail.

.. list-table::
   :header-rows: 1
   :widths: 11 16 14 9 10 9 31

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Finger W (um)
     - Current
     - Role
   * - M9
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - IBIAS diode
   * - M10
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - feed of the PMOS bias diode
   * - M13
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - pull of the PCG stack
   * - M8
     - pfet_01v8
     - 40 / 1
     - 5
     - 8
     - 5 uA
     - PMOS bias diode
   * - M5
     - pfet_01v8
     - 96 / 1
     - 12
     - 8
     - 12 uA
     - tail
   * - M15
     - pfet_01v8
     - 24 / 1
     - 3
     - 8
     - 3 uA
     - feed of the NCG stack
   * - M16
     - pfet_01v8
     - 24 / 1
     - 3
     - 8
     - 3 uA
     - feed of nref
   * - M1, M2
     - pfet_01v8
     - 80 / 1 each
     - 8 each
     - 10
     - 6 uA
     - input pair
   * - MNR
     - nfet_01v8
     - 80 / 4
     - 8
     - 10
     - 3 uA
     - reference of the NMOS cascode mirror
   * - M3, M4
     - nfet_01v8
     - 240 / 4 each
     - 24 each
     - 10
     - 9 uA
     - current sinks at the fold
   * - MNRC
     - nfet_01v8_lvt
     - 40 / 1
     - 8
     - 5
     - 3 uA
     - cascode of the reference
   * - M3C, M4C
     - nfet_01v8_lvt
     - 120 / 1 each
     - 24 each
     - 5
     - 3 uA
     - NMOS cascodes
   * - MNSC
     - nfet_01v8_lvt
     - 120 / 1
     - 24
     - 5
     - 3 uA
     - diode of the NCG stack
   * - MNS
     - nfet_01v8
     - 30 / 4
     - 3
     - 10
     - 3 uA
     - triode device of the NCG stack
   * - M11, M12
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3 uA
     - PMOS load
   * - M11C, M12C
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3 uA
     - PMOS cascodes of the load
   * - MPSC
     - pfet_01v8
     - 19.5 / 1.5
     - 13
     - 1.5
     - 5 uA
     - diode of the PCG stack
   * - MPS
     - pfet_01v8
     - 1.5 / 1.5
     - 1
     - 1.5
     - 5 uA
     - triode device of the PCG stack

The sizes differ from the starting sizes of the Lisma architecture,
section 7.5, in the tail of 12 uA, the sinks of 9 uA and their length of
4 um, and the load of 12/1.5. Section 11 records the attempts behind them.
The NMOS mirror row and the cascodes over it are drawn in fingers of
10 um and 5 um, because fingers of 16 um put the mirror row of
mirror_n_cascode past the kit's latch-up distance of 15 um from a tap,
rules LU.2 and LU.3. MNS is 30/4 in three fingers of the sinks' 10 um,
which is 0.375 of the NMOS mirror's unit W/L of 80/4, near the third that
the architecture names. MPS is an eighth of the PMOS unit's W/L, because
the third left M11 and M12 at the edge of saturation, as section 11
gives, and the PMOS side has headroom to spare. MNSC runs at the current
density of M3C and M4C, 3 uA in 24 fingers, and MPSC at about that of
M11C and M12C, 5 uA in 13 fingers against 3 uA in 8.

4. Primitive cells
==================

The devices fall into two cascode mirror cells, the input pair and two
bias mirrors, which the layout will place. The table below gives the
parameters of each cell in the form of cells.toml, with w and l the width
and length of one finger in um and fingers the fingers of one unit of the
ratio, and the size of each cell's LEF at commit c0a4989.
mirror_n_cascode, mirror_p_cascode and diffpair_p_input are cells of
cells.toml with these parameters. The bias mirrors bias_n and bias_p are
not cells yet, and the layout step builds them. Their rows give the
parameters that the devices of section 3 imply.

.. list-table::
   :header-rows: 1
   :widths: 17 23 44 16

   * - Instance
     - Devices
     - Parameters
     - LEF size (um)
   * - bias_n
     - M9, M10, M13
     - device nfet_01v8, w 2.0, l 2.0, fingers 2, ratio [1, 1, 1]
     - not a cell yet
   * - bias_p
     - M8, M5, M15, M16
     - device pfet_01v8, w 8.0, l 1.0, fingers 1, ratio [5, 12, 3, 3]
     - not a cell yet
   * - pair
     - M1, M2
     - diffpair_p_input as miller_amp uses it, device pfet_01v8, w 10.0,
       l 1.0, fingers 8, rows 2, dummies 1
     - 18.06 x 30.17
   * - mirror_n_cascode
     - MNR, M3, M4 under MNRC, M3C, M4C, and MNSC over MNS
     - device nfet_01v8, w 10.0, l 4.0, fingers 8, ratio [1, 3, 3],
       dummies 1, cascode_device nfet_01v8_lvt, cascode_w 5.0,
       cascode_l 1.0, stack_lower_fingers 3, stack_diode_fingers 24
     - 299.44 x 23.88
   * - mirror_p_cascode
     - M11, M12 under M11C, M12C, and MPSC over MPS
     - device pfet_01v8, w 1.5, l 1.5, fingers 8, ratio [1, 1],
       dummies 1, cascode_device pfet_01v8, cascode_w 1.5,
       cascode_l 1.5, stack_lower_fingers 1, stack_diode_fingers 13
     - 64.06 x 10.79

The devices hold 3232 um2 of gate together, 2360 um2 of it in the mirror
row of mirror_n_cascode, which is 59 fingers 10 um wide and 4 um long.
mirror_n_cascode alone takes about 7150 um2 with its ring, while the
stretch row area allows 5000 um2 for the bounding box of folded_amp with
its rings. The layout step measures that row, and it will be missed
unless the sinks shrink.

5. Runs that made the figures
=============================

Every figure in sections 6 to 11 names one of the runs below. Runs R2,
S2, U2, N2, W3 and W4 were made on commit c0a4989, whose schematic is
that of commit abbefeb, and they repeat on it the runs R1, S1, U1, N1, W1
and W2 of the schematic before that commit, whose figures this datasheet
no longer gives. The sizing attempts F1 to F12 simulate copies of the
xschem netlist with edited sizes through ``-D netlist_folder=FOLDER``. F1
is the netlist of commit e7eb4db as it is and F9 the netlist of commit
df932ca, whose sizes section 11 gives. Each other attempt is a copy of
one of the two with the sizes of section 11.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gives
   * - R2
     - ``signoff run signoff/folded.toml -j 4``
     - Every row on the schematic at the eight corners, and the offset
       over 40 fixed-seed mismatch samples at tt.
   * - S2
     - ``signoff sim signoff/folded.toml saturation --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The saturation margins of section 7.
   * - U2
     - ``signoff sim signoff/folded.toml startup --schematic --corner
       tt,ss_cold,ff_hot --samples 0``
     - The start-up of section 8.
   * - W3, W4
     - ``make wiring WIRING_CELL=folded_amp WIRING_CONFIG=folded
       WIRING_BENCH="ac icmr" WIRING_CORNER=ss_hot,ff_cold,ff_hot_low
       WIRING="..."``
     - The rows of section 9 with capacitance to VSS added on named nets
       of a copy of the netlist.
   * - W5
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner CORNER
       --samples 0 -D netlist_folder=FOLDER`` for the ac and icmr benches
       at ss_hot and ff_cold, on commit d145de5, with FOLDER holding a copy
       of the netlist to which capacitors to VSS were added as ``make
       wiring`` adds them
     - The rows of section 9 with the wiring of the two cascode cells on
       X1, X2, load_in and OUT.
   * - N2
     - ``signoff sim signoff/folded.toml noise_parts --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The sources of the input noise in section 10.
   * - F1 to F12
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner
       CORNER --samples 0 -D netlist_folder=FOLDER``
     - The icmr bench at the eight corners, the ac bench at tt, ss_hot
       and ff_cold, the noise bench at tt and ss_hot, and in every
       attempt but F3 the saturation bench at ss_hot, ff_hot_low and
       ss_cold.

6. Results at schematic level
=============================

Run R2 ended in SIGNOFF OPEN. The binding row supply_current holds on the
schematic at the eight corners, and its item on the extracted netlist is
open because no layout exists, which signoff/pending lists. Every other
row is a stretch row, printed and gating nothing. The table below gives
each row's worst and best figure over the eight corners in run R2 with
the corner where it falls.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 13 16 13 8

   * - Row
     - Limit
     - Worst
     - Corner
     - Best
     - Corner
     - Result
   * - dc_gain
     - at least 60 dB
     - 66.45 dB
     - ss_hot
     - 69.97 dB
     - ff_cold
     - met
   * - ugbw
     - at least 5 MHz
     - 5.42 MHz
     - ss_hot
     - 8.28 MHz
     - ff_cold
     - met
   * - phase_margin
     - at least 55 deg
     - 58.88 deg
     - ss_hot
     - 62.01 deg
     - ff_highrc
     - met
   * - supply_current
     - at most 100 uA
     - 40.64 uA
     - ff_hot
     - 37.99 uA
     - ss_cold
     - met
   * - psrr
     - at least 50 dB
     - 68.79 dB
     - ss_cold
     - 72.97 dB
     - ff_cold
     - met
   * - gain_cm_low
     - at least 60 dB
     - 61.21 dB
     - ff_hot
     - 67.91 dB
     - ff_cold
     - met
   * - gain_cm_high
     - at least 60 dB
     - 67.25 dB
     - ss_hot
     - 70.46 dB
     - ff_cold
     - met
   * - ugbw_cm_low
     - at least 5 MHz
     - 5.32 MHz
     - ss_hot
     - 8.24 MHz
     - ff_cold
     - met
   * - ugbw_cm_high
     - at least 5 MHz
     - 5.43 MHz
     - ss_hot
     - 8.27 MHz
     - ff_cold
     - met
   * - psrr_cm_high
     - at least 50 dB
     - 63.99 dB
     - ss_cold
     - 72.94 dB
     - ff_cold
     - met
   * - input_noise
     - at most 50 nV/rtHz
     - 66.81 nV/rtHz
     - ss_hot
     - 49.29 nV/rtHz
     - ff_cold
     - missed
   * - cmrr
     - at least 70 dB
     - 98.10 dB
     - ss_cold
     - 116.66 dB
     - ff_hot_low
     - met

The offset row runs at tt alone, as the locked specification gives. Run
R2 records the band of the mean plus and minus three sigma over its 40
samples, from -3.23 to 3.75 mV against the limits of -6 and 6 mV, so the
offset has a mean of 0.26 mV and a sigma of 1.16 mV. The stretch row
area is not measured, because the layout is not drawn. The input noise is
met at ff_cold alone, and section 10 gives its analysis.

The table below gives every row that runs at the eight corners, at each
corner, from the file spec/values.csv that run R2 wrote. The corners are
those of Lisma architecture, section 8.2.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Row (unit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - dc_gain (dB)
     - 68.52
     - 66.45
     - 68.59
     - 69.97
     - 67.37
     - 67.27
     - 68.12
     - 68.79
   * - ugbw (MHz)
     - 6.58
     - 5.42
     - 7.46
     - 8.28
     - 5.77
     - 5.57
     - 6.64
     - 6.49
   * - phase_margin (deg)
     - 60.70
     - 58.88
     - 60.03
     - 59.98
     - 60.79
     - 60.94
     - 59.58
     - 62.01
   * - supply_current (uA)
     - 39.43
     - 39.48
     - 37.99
     - 39.65
     - 40.64
     - 39.65
     - 39.90
     - 38.90
   * - psrr (dB)
     - 71.16
     - 69.36
     - 68.79
     - 72.97
     - 71.97
     - 70.46
     - 71.51
     - 70.52
   * - gain_cm_low (dB)
     - 65.68
     - 61.52
     - 67.17
     - 67.91
     - 61.21
     - 61.23
     - 65.48
     - 65.76
   * - gain_cm_high (dB)
     - 69.08
     - 67.25
     - 67.65
     - 70.46
     - 68.31
     - 68.18
     - 68.68
     - 69.34
   * - ugbw_cm_low (MHz)
     - 6.53
     - 5.32
     - 7.62
     - 8.24
     - 5.61
     - 5.43
     - 6.59
     - 6.45
   * - ugbw_cm_high (MHz)
     - 6.58
     - 5.43
     - 6.73
     - 8.27
     - 5.78
     - 5.58
     - 6.64
     - 6.47
   * - psrr_cm_high (dB)
     - 71.12
     - 69.31
     - 63.99
     - 72.94
     - 71.98
     - 70.42
     - 71.49
     - 70.42
   * - input_noise (nV/rtHz)
     - 58.63
     - 66.81
     - 51.68
     - 49.29
     - 65.71
     - 66.55
     - 58.19
     - 59.32
   * - cmrr (dB)
     - 107.20
     - 108.25
     - 98.10
     - 106.46
     - 113.89
     - 116.66
     - 105.14
     - 111.25

The table below sets each row's worst figure of folded_amp in run R2
beside that of miller_amp in run L2, the sign-off of miller_amp after
extraction on commit 94af833 (datasheet Lisma miller_amp: two-stage
Miller error amplifier, section 7). The figures of miller_amp are taken
on the extracted netlist and those of folded_amp on the schematic. Each
offset is the end of the three-sigma band farther from zero, over the
eight corners for miller_amp and at tt alone for folded_amp. In miller_amp
every row but input_noise, cmrr and area is binding, and in folded_amp
supply_current alone is binding.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 12 18 12 6

   * - Row
     - Limit
     - miller_amp, L2, extracted
     - Corner
     - folded_amp, R2, schematic
     - Corner
     - Result
   * - dc_gain
     - at least 60 dB
     - 79.76 dB
     - ff_hot_low
     - 66.45 dB
     - ss_hot
     - both met
   * - ugbw
     - at least 5 MHz
     - 6.10 MHz
     - ss_hot
     - 5.42 MHz
     - ss_hot
     - both met
   * - phase_margin
     - at least 55 deg
     - 60.92 deg
     - ff_cold
     - 58.88 deg
     - ss_hot
     - both met
   * - supply_current
     - at most 100 uA
     - 82.98 uA
     - ff_hot
     - 40.64 uA
     - ff_hot
     - both met
   * - psrr
     - at least 50 dB
     - 66.87 dB
     - ss_cold
     - 68.79 dB
     - ss_cold
     - both met
   * - gain_cm_low
     - at least 60 dB
     - 76.22 dB
     - ff_hot_low
     - 61.21 dB
     - ff_hot
     - both met
   * - gain_cm_high
     - at least 60 dB
     - 80.91 dB
     - ff_hot_low
     - 67.25 dB
     - ss_hot
     - both met
   * - ugbw_cm_low
     - at least 5 MHz
     - 6.08 MHz
     - ss_hot
     - 5.32 MHz
     - ss_hot
     - both met
   * - ugbw_cm_high
     - at least 5 MHz
     - 6.09 MHz
     - ss_hot
     - 5.43 MHz
     - ss_hot
     - both met
   * - psrr_cm_high
     - at least 50 dB
     - 55.51 dB
     - ss_cold
     - 63.99 dB
     - ss_cold
     - both met
   * - offset
     - -6 to 6 mV
     - -4.21 mV
     - ff_hot_low
     - 3.75 mV
     - tt
     - both met
   * - input_noise
     - at most 50 nV/rtHz
     - 88.88 nV/rtHz
     - ss_hot
     - 66.81 nV/rtHz
     - ss_hot
     - both missed
   * - cmrr
     - at least 70 dB
     - 66.29 dB
     - ss_cold
     - 98.10 dB
     - ss_cold
     - miller_amp missed
   * - area
     - at most 5000 um2
     - 4866.2 um2
     - bounding box
     - not measured
     - no layout
     - miller_amp met

7. Saturation margins
=====================

The saturation bench prints the magnitude of vds less that of vdsat of
each device of the signal path in the follower, with INP at 0.30 V and at 0.45 V. The first
table below gives the margins in mV of run S2 with INP at 0.30 V, where
OUT leaves least room for M4 and M4C.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - M1
     - 1060
     - 871
     - 1227
     - 1187
     - 831
     - 834
     - 1077
     - 1044
   * - M2
     - 1066
     - 877
     - 1229
     - 1194
     - 842
     - 841
     - 1085
     - 1048
   * - M5
     - 439
     - 403
     - 138
     - 520
     - 786
     - 429
     - 604
     - 273
   * - M3
     - 108
     - 102
     - 99
     - 115
     - 119
     - 114
     - 104
     - 111
   * - M4
     - 102
     - 96
     - 96
     - 108
     - 108
     - 108
     - 96
     - 107
   * - M3C
     - 532
     - 468
     - 268
     - 634
     - 835
     - 481
     - 703
     - 362
   * - M4C
     - 100
     - 75
     - 128
     - 116
     - 63
     - 63
     - 106
     - 95
   * - M11
     - 144
     - 164
     - 125
     - 126
     - 160
     - 157
     - 149
     - 138
   * - M12
     - 144
     - 164
     - 125
     - 126
     - 161
     - 158
     - 150
     - 138
   * - M11C
     - 683
     - 472
     - 848
     - 829
     - 458
     - 461
     - 686
     - 680
   * - M12C
     - 1120
     - 870
     - 991
     - 1354
     - 1240
     - 885
     - 1291
     - 951

The second table gives the margins in mV of run S2 with INP at 0.45 V,
where the tail has least headroom.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - M1
     - 1210
     - 1021
     - 1377
     - 1337
     - 981
     - 984
     - 1227
     - 1194
   * - M2
     - 1214
     - 1024
     - 1377
     - 1342
     - 989
     - 988
     - 1232
     - 1195
   * - M5
     - 289
     - 254
     - -5
     - 371
     - 637
     - 280
     - 455
     - 124
   * - M3
     - 107
     - 102
     - 93
     - 115
     - 118
     - 114
     - 104
     - 110
   * - M4
     - 104
     - 98
     - 93
     - 110
     - 111
     - 110
     - 98
     - 109
   * - M3C
     - 532
     - 467
     - 260
     - 634
     - 834
     - 480
     - 702
     - 361
   * - M4C
     - 248
     - 223
     - 281
     - 264
     - 210
     - 211
     - 254
     - 243
   * - M11
     - 142
     - 162
     - 105
     - 125
     - 159
     - 155
     - 148
     - 135
   * - M12
     - 143
     - 162
     - 105
     - 125
     - 160
     - 156
     - 148
     - 135
   * - M11C
     - 684
     - 474
     - 864
     - 830
     - 459
     - 463
     - 687
     - 682
   * - M12C
     - 970
     - 721
     - 843
     - 1204
     - 1090
     - 736
     - 1141
     - 801

Every margin is positive except that of the tail M5 at ss_cold with INP at
0.45 V, which is -5 mV. There run S2 puts tail at 1.563 V, so the pair
needs 1.113 V from source to gate and leaves M5 57 mV from source to
drain, and the tail delivers 9.60 uA of its 12 uA. That is under the
saturation voltage of any size of M5, because the pair is in weak
inversion there and its source-gate voltage falls little with its current.
Attempt F11 drew the PMOS bias mirror twice as wide and turned the margin
to 5 mV with 56 mV across M5 and 9.93 uA in the tail, so it bought no real
margin and was not taken. The upper edge of the window is set by this
headroom, as the Lisma architecture, section 7.1, gives. The rows at that
point still hold, with ugbw_cm_high at 6.73 MHz and psrr_cm_high at 63.99
dB at ss_cold in run R2. The least margin of the NMOS cascodes is that
of M4C at ff_hot with INP at 0.30 V, 63 mV, and the least of the sinks
are those of M3 and M4 at ss_cold with INP at 0.45 V, 93 mV each.

8. Start-up
===========

The startup bench ramps VDD from 0 V to the corner's supply in 10 us with
INP at 0.40 V, the follower closed and 5 uA into IBIAS, and reads OUT and
the cascode gates at 50 us. It also prints the DC operating point at the
full supply. The table below gives both for run U2.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - OUT at 50 us (V)
     - OUT, DC (V)
     - NCG at 50 us (V)
     - NCG, DC (V)
     - PCG at 50 us (V)
     - PCG, DC (V)
   * - tt
     - 0.4001
     - 0.4001
     - 0.5712
     - 0.5712
     - 0.4153
     - 0.4153
   * - ss_cold
     - 0.4000
     - 0.4000
     - 0.6319
     - 0.6319
     - 0.1660
     - 0.1660
   * - ff_hot
     - 0.4002
     - 0.4002
     - 0.4942
     - 0.4942
     - 0.7090
     - 0.7090

Both cascode gates come up from their feeds to their DC values at the
three corners, and OUT follows INP, so the cell needs no start-up device.

9. Phase margin and wiring
==========================

The nets X1, X2, load_in and OUT carry the high impedances of the signal
path. Runs W3 and W4 add capacitance to VSS on them in a copy of the
netlist. W3 puts 30 fF on each of X1, X2 and load_in and 150 fF on OUT,
and W4 puts 20 fF on each of the first three and 60 fF on OUT. The table
below gives the rows that move, at ss_hot, where the unity-gain frequency
is least, and at ff_cold, where it is greatest. The figure of W3 for
ugbw_cm_low at ss_hot is given to three decimals, because it lies within
5 kHz of the limit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Row
     - R2, ss_hot
     - W3, ss_hot
     - W4, ss_hot
     - R2, ff_cold
     - W3, ff_cold
     - W4, ff_cold
   * - ugbw (MHz)
     - 5.42
     - 5.09
     - 5.27
     - 8.28
     - 7.76
     - 8.05
   * - ugbw_cm_low (MHz)
     - 5.32
     - 4.997
     - 5.18
     - 8.24
     - 7.73
     - 8.01
   * - ugbw_cm_high (MHz)
     - 5.43
     - 5.09
     - 5.28
     - 8.27
     - 7.75
     - 8.04
   * - phase_margin (deg)
     - 58.88
     - 59.41
     - 58.80
     - 59.98
     - 60.46
     - 59.86

The unity-gain frequency at ss_hot is the row with least room. With the
wiring of W3 the frequency at VCM 0.30 V falls to 4.997 MHz, under the 5
MHz of the row, and with that of W4 it holds at 5.18 MHz. The layout
should therefore keep its wiring to VSS and VDD near that of W4, with
OUT near 60 fF. Lisma architecture, section 7.5, lets the tail grow to
12 uA, which it now carries, and the pair's transconductance at 6 uA and
125 C sets the frequency with the 2 pF load.
The phase margin changes by less than 1 deg with either wiring. At
ff_hot_low the frequencies at VCM 0.30 V are 5.10 MHz in W3 and 5.29 MHz
in W4.

The primitive cells bring wiring of their own. Summing the extracted
capacitors of each net of mirror_n_cascode and mirror_p_cascode, from
``signoff extract signoff/primitives.toml mirror_n_cascode
mirror_p_cascode`` on commit ba6708c, gives 85.5 fF on X1 and 73.7 fF on
X2, the middle nodes of mirror_n_cascode, 92.5 fF on load_in (70.0 fF on
OUT1 and 22.5 fF on the PMOS cell's IN) and 66.2 fF on OUT (58.9 fF and
7.3 fF). That sum is a reading outside the project's checks, and it
counts coupling to every net, not only to VSS and VDD. Run W5 put those
figures on the four nets in a copy of the netlist, as runs W3 and W4 do,
and ran the ac and icmr benches at ss_hot and ff_cold on commit d145de5,
whose schematic is that of run R2. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - R2, ss_hot
     - W5, ss_hot
     - R2, ff_cold
     - W5, ff_cold
   * - ugbw (MHz)
     - 5.42
     - 5.18
     - 8.28
     - 7.90
   * - ugbw_cm_low (MHz)
     - 5.32
     - 5.08
     - 8.24
     - 7.87
   * - phase_margin (deg)
     - 58.88
     - 56.47
     - 59.98
     - 57.40
   * - gain_cm_low (dB)
     - 61.52
     - 61.52
     - 67.91
     - 67.91

The two cascode cells alone therefore leave 80 kHz of room on
ugbw_cm_low at ss_hot and 1.5 deg on the phase margin, before the
block's own routing adds to them. mirror_n_cascode is 299.44 um long, and
its middle tracks and output tracks run its whole length, so the layout
step has the choice of shorter sinks, which cost gain at the window's
lower edge (sizing attempts F1 and F8), or of a sink row folded in two,
which the cascode form does not draw yet.

10. Noise
=========

The stretch row input_noise is missed at seven corners, with 49.29 to
66.81 nV/rtHz in run R2. Run N2 gives each device's share at 10 kHz,
referred to INP. The table below gives them at ss_hot, where the noise
is greatest, and at tt, for one device of each symmetric pair.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - Flicker, ss_hot
     - Thermal, ss_hot
     - Flicker, tt
     - Thermal, tt
   * - M1 (and M2)
     - 17.52 nV/rtHz
     - 13.31 nV/rtHz
     - 16.25 nV/rtHz
     - 10.29 nV/rtHz
   * - M3 (and M4)
     - 25.30 nV/rtHz
     - 27.55 nV/rtHz
     - 24.30 nV/rtHz
     - 22.45 nV/rtHz
   * - M11 (and M12)
     - 15.69 nV/rtHz
     - 10.24 nV/rtHz
     - 13.82 nV/rtHz
     - 8.13 nV/rtHz

At ss_hot the channel thermal noise of the six devices alone comes to 45.6
nV/rtHz, and the flicker noise of the pair alone to 24.8 nV/rtHz, which
together already pass 50 nV/rtHz. The sinks give most of it. They work in
weak inversion so that M4 and M4C both stay saturated in the 0.30 V that
OUT leaves at VCM 0.30 V, and there their gm of about 1/(n UT) per unit of
current is greatest, so their thermal noise is greatest too. Sinks in
moderate inversion have less gm but less gate area, and attempt F8 gave
80.26 nV/rtHz with them, with the NCG stack of F9 unchanged, and lost the
gain at the window's lower edge. The three recorded attempts for this row
are F3, F7 and F8 of section 11. F7 gave the least noise, 61.38 nV/rtHz at
ss_hot, with sinks of 8 uA, and lost 8 deg of phase margin. The row stands
in signoff/pending with the figure of run R2.

11. Sizing attempts
===================

The starting sizes of the Lisma architecture, section 7.5, missed
gain_cm_low and ugbw at the hot corners and input_noise everywhere, so
the attempts below moved the sizes. The table gives each attempt's least
gain at VCM 0.30 V, least unity-gain frequency and least phase margin
over the benches that the attempt ran, its greatest input noise, and the
corner of each.

.. list-table::
   :header-rows: 1
   :widths: 7 33 12 12 12 12 12

   * - Run
     - Change
     - gain_cm_low (dB)
     - Least ugbw (MHz)
     - Least PM (deg)
     - Noise (nV/rtHz)
     - Outcome
   * - F1
     - the starting sizes of section 7.5, tail 10 uA, sinks 128/2 in 16
       fingers at 10 uA, cascodes 128/1 in 16, load 16/2 under 16/2, MNS
       24/2 in 3, MPS 4/2 in 1
     - 56.61, ff_hot_low
     - 4.70, ss_hot
     - 68.15, ss_cold
     - 109.57, ss_hot
     - M11 and M12 at -9 mV at ss_cold, VCM 0.45 V
   * - F2
     - F1 with the tail at 12 uA, the PMOS bias mirror in fingers of
       3.2/1
     - 57.89, ff_hot_low
     - 5.46, ss_hot
     - 63.06, ss_cold
     - 94.00, ss_hot
     - not taken
   * - F3
     - F2 with sinks 256/4 in 32 fingers, MNR 128/4 in 16, MNS 40/4 in
       5, cascodes 128/1 in 32, MNRC 64/1 in 16, MNSC 160/1 in 40, and
       the PMOS rows in fingers of 2/2 with MPS 2/2
     - 60.19, ff_hot
     - 5.34, ss_hot
     - 58.80, ss_cold
     - 69.24, ss_hot
     - not taken
   * - F4
     - F3 with sinks in 16 fingers of 16/4, cascodes in 16 fingers of
       8/1, MNS 64/4 in 4, MNSC 160/1 in 20
     - 59.99, ss_hot
     - 5.25, ss_hot
     - 57.20, ss_hot
     - 69.31, ss_hot
     - not taken
   * - F5
     - F4 with cascodes, MNRC and MNSC 2 um long, MNS 32/4 in 2
     - 61.68, ff_hot
     - 5.02, ss_hot
     - 50.58, ff_cold
     - 69.18, ss_hot
     - margin lost
   * - F6
     - F4 with the PMOS bias mirror in fingers of 8/1
     - 59.96, ss_hot
     - 5.27, ss_hot
     - 57.25, ss_hot
     - 69.33, ss_hot
     - not taken
   * - F7
     - F6 with sinks of 8 uA, M15 and M16 at 2 uA, MNR 64/4 in 4, M3
       and M4 256/4 in 16, MNS 32/4 in 2, MNRC 32/1 in 4, MNSC 128/1 in
       16, the load 12/1.5 as in section 3 with MPSC 12/1.5 in 8
     - 63.17, ff_hot
     - 5.00, ss_hot
     - 49.87, ss_hot
     - 61.38, ss_hot
     - margin lost
   * - F8
     - F9 with sinks in moderate inversion, MNR 20/4, M3 and M4 60/4,
       MNS 8/4
     - 47.15, ff_hot
     - 5.10, ss_hot
     - 65.83, ff_cold
     - 80.26, ss_hot
     - M4C at -9 mV at ff_hot_low
   * - F9
     - the sizes of section 3 in fingers of 16 um and 8 um, MNR 80/4 in
       5, M3 and M4 240/4 in 15, MNS 32/4 in 2, MNRC 40/1 in 5, M3C, M4C
       and MNSC 120/1 in 15
     - 61.79, ff_hot
     - 5.29, ss_hot
     - 58.09, ss_hot
     - 66.83, ss_hot
     - adopted
   * - F10
     - F9 with cascodes, MNRC and MNSC 1.5 um long
     - 62.98, ff_hot
     - 5.14, ss_hot
     - 53.25, ss_cold
     - 66.86, ss_hot
     - margin lost
   * - F11
     - F9 with the PMOS bias mirror in fingers of 16/1
     - 61.78, ff_hot
     - 5.30, ss_hot
     - 58.13, ss_hot
     - 66.83, ss_hot
     - not taken, section 7
   * - F12
     - F9 with the PMOS load and cascodes 8/1 in 8 fingers of 1/1, MPSC
       8/1 in 8, MPS 1/1
     - 61.78, ff_hot
     - 5.32, ss_hot
     - 60.38, ss_hot
     - 70.76, ss_hot
     - not taken

The tail of 12 uA raises the pair's gm, which the unity-gain frequency at
ss_hot needs. The gain at VCM 0.30 V is set by the 0.30 V that OUT leaves
for M4 and M4C at 125 C. Both devices are in weak inversion, where the
output conductance grows as the drain voltage nears a few thermal
voltages, so the gain follows the ratio of the pair's current to the
sink's current and the devices' length. The sinks of 9 uA under cascodes
of 3 uA raise that ratio from F4's 0.6 to 0.67, and F9 keeps a phase
margin of 58 deg, where F7's sinks of 8 uA and F10's longer cascodes
raise the gain further but take the margin under 55 deg. The load of
12/1.5 holds the mirror's poles high enough for that margin with less
noise and offset than F12's 8/1. The attempts F1 to F8 screened sizes on
fewer corners than run R2, as section 5 gives.

F9's sizes were drawn again in 10 um fingers at commit abbefeb, with MNS
at 30/4, because 16 um fingers put the mirror row of mirror_n_cascode past
the kit's latch-up distance of 15 um from a tap, rules LU.2 and LU.3, and
runs R2 and on were made on that schematic.

12. Benches
===========

The ac, icmr and noise benches of folded_amp are benches/folded_ac.sp,
benches/folded_icmr.sp and benches/folded_noise.sp. Each holds its title
line and the instance of folded_amp, and includes benches/ac.inc,
benches/icmr.inc or benches/noise.inc, which miller_amp's benches include
too. The follower, its sources, its probe and its analyses are therefore
those of the datasheet Lisma miller_amp: two-stage Miller error
amplifier, section 15. The three benches below are read by no row, so
``signoff run`` notes them as not run, and each runs with ``signoff sim
signoff/folded.toml BENCH --schematic``, because they read device vectors
or inner nets of the schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Bench
     - Analyses
     - Figures
   * - saturation
     - op of the follower with INP at 0.30 V and at 0.45 V
     - margin_DEVICE_low_mv and margin_DEVICE_high_mv for M1, M2, M5, M3,
       M4, M3C, M4C, M11, M12, M11C and M12C
   * - noise_parts
     - ``noise`` of the follower at 10 kHz with each device's
       contributions
     - vn_nv, noise_DEVICE_flicker_nv and noise_DEVICE_thermal_nv for M1,
       M2, M3, M4, M11 and M12
   * - startup
     - op at the full supply, then a transient from a 10 us supply ramp
     - out_op_v, ncg_op_v, pcg_op_v, out_50us_v, ncg_50us_v, pcg_50us_v

13. Open items
==============

The layout of folded_amp is not drawn, so signoff/pending holds the row
folded:spec:supply_current for the item on the extracted netlist, and
drc, lvs, pex and lef are not applicable in run R2. The stretch row
input_noise is missed and stands in signoff/pending with its analysis in
section 10. The unity-gain frequency at ss_hot leaves room for the wiring
of W4 and not for that of W3, as section 9 gives. mirror_n_cascode alone
takes about 7150 um2, so the stretch row area will be missed unless the
sinks shrink, as section 4 gives. Every figure here is taken on the
schematic and is to be taken again after extraction.
