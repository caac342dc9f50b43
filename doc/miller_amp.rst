=================================================
Lisma miller_amp: two-stage Miller error amplifier
=================================================

1. Design
=========

miller_amp is the error amplifier of the regulation loop. It compares the
divided output on INP with the reference on INN, the sides that the loop's
sign sets in the Lisma architecture, section 7.9, and drives a 2 pF load.
The first stage is a PMOS differential pair, M1 and M2, with an NMOS
current-mirror load, M3 and M4. The pair is PMOS because the input
common-mode window of 0.30 to 0.45 V sits close to ground, and its nwell is
tied to its common source, the net tail, so the pair has no body effect.
The second stage is the common-source NMOS M6 with the PMOS current source
M7. The Miller capacitor Cc joins the first-stage output, first_out, to
OUT.

IBIAS sinks 5 uA into the NMOS diode M9. M10 copies that current into the
PMOS diode M8, and M5 and M7 mirror M8 by 2 and by 12. The tail therefore
carries 10 uA and the second stage 60 uA, and the amplifier draws about
80 uA from VDD with the bias branch included.

Cc is drawn as nine cap_mim_m3_1 units of 8.95 um by 8.95 um, the unit of
the MIM array cap_miller, which reports 1503.06 fF for them. The top plate
is on first_out and the bottom plate, a met3 sheet with the larger
capacitance to the substrate, is on OUT, which is driven from a low
impedance.

The schematic is xschem/miller_amp.sch with its symbol
xschem/miller_amp.sym, drawn with the kit's xschem symbols. ``make xschem``
writes its netlist to build/xschem/miller_amp.spice, which is the LVS
schematic of the layout. The layout is built by lisma from six primitive
cells, as section 4 describes, and ``signoff`` simulates its extracted
netlist.

2. Ports
========

The ports are listed below in their netlist order, which the symbol and
the layout share.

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
     - non-inverting input, the divider side, from a low-impedance source
       for the margin rows
   * - INN
     - input
     - inverting input, the reference side
   * - OUT
     - output
     - drives 2 pF
   * - IBIAS
     - input
     - 5 uA sunk from a source tied to VDD

3. Devices
==========

Each device is drawn with the total width W, the length L and the finger
count nf that its primitive draws, as the table below gives. Dummies are left out of the schematic, because LVS drops them.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 14 12 28

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Current
     - Role and primitive
   * - M9, M10
     - nfet_01v8
     - 4 / 2 each
     - 2 each
     - 5 uA
     - IBIAS diode and its copy, NMOS mirror 1:1
   * - M8
     - pfet_01v8
     - 16 / 1
     - 4
     - 5 uA
     - bias diode, PMOS mirror 1:2:12
   * - M5
     - pfet_01v8
     - 32 / 1
     - 8
     - 10 uA
     - tail, same mirror
   * - M7
     - pfet_01v8
     - 192 / 1
     - 48
     - 60 uA
     - second-stage source, same mirror
   * - M1, M2
     - pfet_01v8
     - 80 / 1 each
     - 8 each
     - 5 uA
     - input pair, PMOS diff pair
   * - M3, M4
     - nfet_01v8
     - 4 / 4 each
     - 2 each
     - 5 uA
     - first-stage load, NMOS mirror 1:1
   * - M6
     - nfet_01v8
     - 24 / 0.5
     - 6
     - 60 uA
     - second-stage driver, switch primitive of kind nfet_01v8
   * - Cc
     - cap_mim_m3_1
     - 8.95 / 8.95
     - 9 units
     - no DC
     - Miller capacitor, MIM array

M6 is 24/0.5 where the Lisma architecture, section 7.2, gives 24/1.
Section 10 records the runs behind the change.

4. Layout
=========

4.1 Floorplan
-------------

The generator src/block/miller.rs builds miller_amp from six primitive
instances, each a GDS subcell of its own, and routes them. The cell is
82.45 um wide and 59.02 um tall, 4866.2 um2, in run L2. The NMOS band
sits on the VSS rail along the bottom edge, with the IBIAS mirror at the
left end next to the IBIAS port, the load, and the driver. The input pair
sits over the load and is centred on it. Cc sits between the bands, right
of the pair and over the driver. It is turned by 180 degrees, so that its
TOP pin lies at its lower right corner, facing the driver and the load,
and its BOT column runs along its right edge beside the OUT drop. The PMOS
bias mirror spans the whole width under the VDD rail along the top edge.

The table below gives each instance with the lower left corner of its
placed outline, its size and its orientation, as read from the built GDS
of run L2.

.. list-table::
   :header-rows: 1
   :widths: 10 20 14 16 16 12

   * - Instance
     - Cell
     - Devices
     - Corner (um)
     - Size (um)
     - Orientation
   * - bias_n
     - mirror_n_bias
     - M9, M10
     - 0, 1.00
     - 17.22 x 6.70
     - as drawn
   * - load
     - mirror_n_load
     - M3, M4
     - 18.22, 1.00
     - 29.22 x 6.70
     - as drawn
   * - driver
     - switch_m6
     - M6
     - 48.44, 1.00
     - 8.68 x 11.95
     - as drawn
   * - pair
     - diffpair_p_input
     - M1, M2
     - 23.80, 9.70
     - 18.06 x 30.17
     - as drawn
   * - cc
     - cap_miller
     - Cc
     - 42.86, 13.95
     - 34.14 x 33.66
     - turned 180 deg
   * - bias_p
     - mirror_p_bias
     - M8, M5, M7
     - 0, 48.61
     - 82.45 x 9.41
     - as drawn

The Lisma architecture, section 7.4, places Cc right of both bands. That
floorplan was built first, and in run L1 it passed every check with a
cell of 118.13 um by 53.28 um, 6294 um2, over the 5000 um2 of the stretch
row area. Below the PMOS band the pair and Cc side by side need about
78 um, which the one-row bias mirror's 82.45 um already covers, so Cc was
moved between the bands. The two-row bias mirror, mirror_p_bias_two_rows
at 43.75 um, is not used. It would save at most the last 4 um of width,
and its second output track would no longer reach the OUT drop beside Cc.
cap_miller is drawn without its ring of dummy units, because Cc is one
group whose absolute value sets the margin and the ring bought no
matching.

4.2 Routing
-----------

Every primitive keeps its own guard ring. VSS is the only net that taps
the substrate. The pair's nwell is on tail, and in the layout of run L2
it lies 8.74 um from the bias mirror's well against the 1.27 um of
nwell.2a. Routes run on met1 to met3, and no met3 of the top cell lies
over Cc's sheet. The table below
gives the path of each net between the instances.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Net
     - Path
   * - VDD
     - met1 over the top side of the bias mirror's ring, and a met2 rail
       above it joined by via1, which is the port at the top edge
   * - VSS
     - met1 over the bottom ring sides of the NMOS band, and a met2 rail
       under it joined by via1, which is the port at the bottom edge. Cc's
       straps join the top side of the driver's ring on met1, and the
       driver's source track reaches both sides of its ring on met2.
   * - IBIAS
     - met2 from the input track of bias_n to the port at the left edge
   * - bias_gate
     - met3 from the output of bias_n up the left side and across to the
       input track of bias_p
   * - INP, INN
     - met2 from the pair's gate columns to the ports at the left edge,
       equal in length, each crossing only the bias_gate riser
   * - first_out
     - met2 from the pair's D1 column over its upper row to a met3 drop
       onto the load's output, then met3 across to the driver's gate and
       to a riser that meets Cc's TOP on met2
   * - load_gate
     - met2 from the pair's D2 column over its upper row to a met3 drop
       onto the load's input track
   * - tail
     - met2 from the pair's S column past its ring to a met3 riser onto
       the first output track of bias_p
   * - OUT
     - met2 from the driver's drain track under Cc to a met3 drop right of
       Cc, up to the second output track of bias_p. One met2 line joins
       Cc's BOT column, the drop and the port at the right edge.

The six ports are pins on met2 at the cell's edge, labelled in the top
cell, in the order of section 2. The generator also writes the Rust
netlist build/spice/miller_amp.spice, in which the amplifier instantiates
the six primitive subcircuits with their dummies, and the LEF view
lef/miller_amp.lef, whose obstructions are one box a layer.

5. Runs that made the figures
=============================

Every figure in sections 6 to 14 names one of the runs below. The runs
S2, W1 to W4, T1, T2, N1 and O1 were made on commit 39755d8, and the
sizing runs A0, A2, H4 and H5 on commit bf2a4a3, whose schematic and
benches are the same. The runs A0 and A2 and the halved-capacitor runs H4
and H5 simulate a copy of the netlist with the sizes that section 10
names. The wiring runs W5 and W6 were made on commit b5f9a39, which still
had M6 at 24/1. The layout runs are L1 on commit b14dda5, with Cc right of
both bands, and L2, W7, E1 and X1 on commit 94af833, whose cells are
byte-identical to those of the later commits that add documents, the
two-row mirror cell and the checks. The runs S3, L3, C1 and C2 were made
on commit a86d54a, whose cells are again the same. The fault runs F1 and
F2 were made on copies of commit 0e2c352 and of commit cc4e344 of the
faults' branch, which adds the two fault patches to the same cells.
The Bode run B1 was made on commit f9a7211.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - What it gives
   * - S2
     - ``signoff run signoff/miller.toml``
     - Every row at schematic level at the eight corners, and the offset
       row over 40 fixed-seed mismatch samples at each.
   * - L1, L2
     - ``signoff run signoff/miller.toml``
     - drc, lvs, pex, lef and rebuilt on the built layout, and every row
       on the extracted netlist at the eight corners with 40 fixed-seed
       mismatch samples for the offset at each.
   * - S3
     - ``signoff sim signoff/miller.toml ac icmr noise --schematic
       --samples 0``
     - Every row of the three benches at schematic level at the eight
       corners, without mismatch.
   * - L3
     - ``signoff run signoff/miller.toml``
     - The run of L2 repeated, with the fault changed_driver_length.
   * - C1
     - ``make compare``
     - The ac bench on the Rust netlist and on the xschem netlist at tt,
       ss_hot and ff_cold without mismatch, then netgen on the flattened
       Rust netlist against the xschem netlist.
   * - C2
     - ``make cells xschem compare`` on a copy with
       tests/faults/changed_driver_length.patch applied
     - The comparison with M6 drawn 0.6 um long in the generator alone.
   * - F1
     - ``signoff sim signoff/miller.toml ac --corner`` with the eight
       corners and ``--samples 0``, on a copy with
       tests/faults/halved_miller_cap.patch applied and built with
       ``make cells xschem``
     - The phase margin of the extracted layout with the halved Cc.
   * - F2
     - ``signoff run signoff/miller.toml``
     - Every check with the faults halved_miller_cap and
       removed_mirror_finger, both caught.
   * - W1 to W7
     - ``make wiring WIRING="..."``
     - The ac bench at ff_cold with capacitance to VSS added on named
       nets of a copy of the schematic (design review R2). W7 is the
       default of the Makefile, all three figures of section 9 at once.
   * - E1
     - ``make wiring-read``
     - ``signoff extract`` of miller_amp, then the wiring reader
       checks/wiring.py on the extracted netlist.
   * - X1
     - awk sum of the extracted netlist's capacitor lines between
       first_out and VSS or VDD
     - The second reading of one figure of E1.
   * - B1
     - ``make bode``
     - The bode bench at tt and at ff_cold on the extracted netlist, and
       the Bode plot of section 7.1, drawn from its files by
       doc/bode_plot.py.
   * - A0, A2, H4, H5
     - ``signoff sim signoff/miller.toml ac icmr --schematic`` with
       ``-D netlist_folder=FOLDER``, where FOLDER holds a copy of the
       schematic with the sizes of section 10, netlisted by xschem as
       ``make xschem`` does
     - The rows of the ac and icmr benches at the eight corners, with
       40 samples for the offset.
   * - T1
     - ``pytest tests/test_miller_second_simulation.py``
     - The ac bench against a second simulation of the same netlist at
       tt, 1.80 V and 27 C.
   * - T2
     - ``pytest tests/test_loop_probe.py``
     - The loop-gain probe against behavioural two-pole loops.
   * - N1
     - ngspice ``noise`` of the noise bench at tt with the kit's combined
       models, printing each device's share
     - The sources of the input noise.
   * - O1
     - ngspice ``op`` of the follower at ss, 1.62 V and -40 C with the
       kit's combined models, INP at 0.40 and 0.45 V
     - The tail's headroom.

6. Operating point
==================

In run S2 the supply current lies between 77.31 uA at ss_cold and
82.84 uA at ff_hot, against the 80 uA that the four branches add up to.
At tt it is 80.47 uA.

The tail has least headroom at ss, 1.62 V and -40 C. In run O1 its
source-drain voltage is 110 mV with the inputs at 0.40 V and 67 mV at
0.45 V, against a saturation voltage of 89 mV. At the upper edge of the
window the tail has therefore left saturation, and the rows taken there
still hold, as section 8 shows.

7. Results after extraction
===========================

Run L2, ``signoff run signoff/miller.toml`` on commit 94af833, ends in
SIGNOFF PASS. The layout is clean in the kit's KLayout and Magic DRC, and
netgen matches its extraction to the xschem netlist. The rebuilt LEF
equals the committed one, the lock holds, and every binding row holds at
every corner on the extracted netlist. The table below gives each row's
worst figure over the eight corners beside the worst figure at schematic
level in run S2.

.. list-table::
   :header-rows: 1
   :widths: 18 20 18 22 22

   * - Row
     - Limit
     - S2, schematic
     - L2, extracted
     - L2 corner
   * - dc_gain
     - at least 60 dB
     - 79.76 dB
     - 79.76 dB
     - ff_hot_low
   * - ugbw
     - at least 5 MHz
     - 6.38 MHz
     - 6.10 MHz
     - ss_hot
   * - phase_margin
     - at least 55 deg
     - 62.25 deg
     - 60.92 deg
     - ff_cold
   * - supply_current
     - at most 100 uA
     - 82.84 uA
     - 82.98 uA
     - ff_hot
   * - psrr
     - at least 50 dB
     - 66.87 dB
     - 66.87 dB
     - ss_cold
   * - gain_cm_low
     - at least 60 dB
     - 76.20 dB
     - 76.22 dB
     - ff_hot_low
   * - gain_cm_high
     - at least 60 dB
     - 80.91 dB
     - 80.91 dB
     - ff_hot_low
   * - ugbw_cm_low
     - at least 5 MHz
     - 6.36 MHz
     - 6.08 MHz
     - ss_hot
   * - ugbw_cm_high
     - at least 5 MHz
     - 6.37 MHz
     - 6.09 MHz
     - ss_hot
   * - psrr_cm_high
     - at least 50 dB
     - 55.52 dB
     - 55.51 dB
     - ss_cold
   * - offset
     - -6 to 6 mV
     - -4.10 mV
     - -4.21 mV
     - ff_hot_low
   * - input_noise (stretch)
     - at most 50 nV/rtHz
     - 88.80 nV/rtHz, missed
     - 88.88 nV/rtHz, missed
     - ss_hot
   * - cmrr (stretch)
     - at least 70 dB
     - 66.28 dB, missed
     - 66.29 dB, missed
     - ss_cold
   * - area (stretch)
     - at most 5000 um2
     - not measured
     - 4866.2 um2, met
     - bounding box

Every row at each corner is given below at schematic level and after
extraction, each cell as the schematic figure, a slash and the extracted
figure. The schematic figures come from run S3, which repeats run S2
without mismatch on the same schematic. Its 48 ac figures equal those of
run S2 to the two printed decimals. The extracted figures come from run
L2. Run L3 repeated L2 on a later commit with the same cells, and its 96
figures of the two tables below equal L2's to the two printed decimals.
The offset columns give the mean and the sigma of the 40 samples, from
run S2 at schematic level and from run L2 after extraction. Those of L2
are taken from the ends of the three-sigma band that the run records. The
table below gives the figures of the ac bench.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Gain (dB)
     - UGBW (MHz)
     - PM (deg)
     - IDD (uA)
     - PSRR (dB)
     - CMRR (dB)
     - Offset mean (mV)
     - Offset sigma (mV)
   * - tt
     - 83.66 / 83.66
     - 8.57 / 8.17
     - 66.65 / 65.35
     - 80.47 / 80.47
     - 89.35 / 89.34
     - 77.23 / 77.21
     - -0.28 / -0.09
     - 1.22 / 1.32
   * - ss_hot
     - 80.64 / 80.65
     - 6.38 / 6.10
     - 68.84 / 67.55
     - 80.50 / 80.38
     - 84.78 / 84.78
     - 67.97 / 67.97
     - -0.44 / -0.25
     - 1.21 / 1.31
   * - ss_cold
     - 86.31 / 86.32
     - 8.55 / 8.17
     - 67.65 / 66.37
     - 77.31 / 77.13
     - 66.87 / 66.87
     - 66.28 / 66.29
     - -0.16 / 0.03
     - 1.21 / 1.29
   * - ff_cold
     - 85.42 / 85.42
     - 12.22 / 11.57
     - 62.25 / 60.92
     - 80.89 / 81.08
     - 92.86 / 92.85
     - 84.21 / 84.15
     - -0.18 / 0.00
     - 1.20 / 1.28
   * - ff_hot
     - 79.86 / 79.86
     - 8.53 / 8.08
     - 64.53 / 63.16
     - 82.84 / 82.98
     - 89.73 / 89.72
     - 68.72 / 68.71
     - -0.45 / -0.26
     - 1.22 / 1.31
   * - ff_hot_low
     - 79.76 / 79.76
     - 8.26 / 7.82
     - 64.80 / 63.44
     - 80.66 / 80.79
     - 85.37 / 85.37
     - 68.60 / 68.59
     - -0.44 / -0.25
     - 1.22 / 1.32
   * - ss_lowrc
     - 84.18 / 84.19
     - 9.93 / 9.38
     - 63.70 / 62.35
     - 81.64 / 81.49
     - 91.78 / 91.75
     - 77.32 / 77.33
     - -0.28 / -0.10
     - 1.21 / 1.30
   * - ff_highrc
     - 82.99 / 83.00
     - 7.39 / 7.09
     - 69.22 / 67.99
     - 79.13 / 79.29
     - 83.81 / 83.81
     - 75.91 / 75.88
     - -0.27 / -0.08
     - 1.22 / 1.33

The unity-gain frequency falls by 4 to 6 % from the schematic at every
corner, 8.57 to 8.17 MHz at tt. The coupling of 63.71 fF between first_out
and OUT in run E1 adds 4.2 % to Cc's 1503.06 fF, which accounts for most
of it. The phase margin falls by 1.3 deg at ff_cold and stays 5.92 deg
above the row. The offset sigma rises from about 1.21 mV to about 1.31 mV.
The extracted netlist holds the dummies that the schematic leaves out, so
the fixed seeds draw mismatch on a different set of devices, and the two
figures are not a like-for-like comparison of the layout.

The icmr rows and the input noise at each corner are given below in the
same form, run S3 before the slash and run L2 after it.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - Gain at 0.30 V (dB)
     - Gain at 0.45 V (dB)
     - UGBW at 0.30 V (MHz)
     - UGBW at 0.45 V (MHz)
     - PSRR at 0.45 V (dB)
     - Noise (nV/rtHz)
   * - tt
     - 80.80 / 80.81
     - 84.61 / 84.61
     - 8.58 / 8.17
     - 8.56 / 8.15
     - 88.57 / 88.55
     - 83.47 / 83.52
   * - ss_hot
     - 76.76 / 76.78
     - 81.90 / 81.91
     - 6.36 / 6.08
     - 6.37 / 6.09
     - 83.93 / 83.94
     - 88.80 / 88.88
   * - ss_cold
     - 83.94 / 83.95
     - 86.87 / 86.87
     - 8.97 / 8.57
     - 7.38 / 7.05
     - 55.52 / 55.51
     - 76.05 / 76.15
   * - ff_cold
     - 83.12 / 83.13
     - 86.19 / 86.19
     - 12.24 / 11.58
     - 12.20 / 11.55
     - 92.35 / 92.34
     - 73.47 / 73.49
   * - ff_hot
     - 76.21 / 76.22
     - 81.05 / 81.05
     - 8.49 / 8.04
     - 8.54 / 8.08
     - 89.82 / 89.81
     - 87.33 / 87.34
   * - ff_hot_low
     - 76.20 / 76.22
     - 80.91 / 80.91
     - 8.23 / 7.80
     - 8.25 / 7.81
     - 84.66 / 84.66
     - 88.33 / 88.34
   * - ss_lowrc
     - 81.16 / 81.17
     - 85.19 / 85.20
     - 9.92 / 9.37
     - 9.92 / 9.37
     - 91.51 / 91.49
     - 83.02 / 83.11
   * - ff_highrc
     - 80.33 / 80.33
     - 83.87 / 83.87
     - 7.42 / 7.12
     - 7.34 / 7.04
     - 80.22 / 80.24
     - 84.11 / 84.12

7.1 Loop gain against frequency
-------------------------------

The figure below is the Bode plot of the loop gain of the extracted
miller_amp in the unity-gain follower of the ac bench, at tt and at
ff_cold, the corner of the least phase margin in run L2. The upper panel
gives the magnitude in dB and the lower panel the phase in degrees, from
0.1 Hz to 1 GHz. The dashed lines mark 0 dB and -125 deg, the phase at
which the margin equals the 55 deg of the row phase_margin, and the dots
mark each corner's unity crossing.

.. figure:: miller_amp_bode.svg
   :alt: Magnitude and phase of the loop gain of miller_amp at tt and ff_cold
   :width: 100%

   Loop gain of the extracted miller_amp at tt and ff_cold in run B1.

Run B1 is ``make bode`` on commit f9a7211. It runs the bode bench of
section 15 with ``signoff sim`` at each corner on the extracted netlist,
which ``signoff sim`` extracts by itself, and doc/bode_plot.py draws the
figure from the two files that the bench writes. The script takes the DC
loop gain at 0.1 Hz, finds the first fall through 0 dB and reads the
phase there, interpolating linearly in frequency as the probe's measure
does. An XML comment in the SVG names the script, the command and the
commit of the run.

The table below gives the three figures at both corners as the script
reads them from the plot's data and as the bench prints them.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Corner
     - Figure
     - From the plot's data
     - Printed by the bench
   * - tt
     - DC loop gain
     - 83.663 dB
     - 83.663 dB
   * - tt
     - Unity-gain frequency
     - 8.1662 MHz
     - 8.1662 MHz
   * - tt
     - Phase margin
     - 65.352 deg
     - 65.352 deg
   * - ff_cold
     - DC loop gain
     - 85.421 dB
     - 85.421 dB
   * - ff_cold
     - Unity-gain frequency
     - 11.573 MHz
     - 11.573 MHz
   * - ff_cold
     - Phase margin
     - 60.924 deg
     - 60.924 deg

The two readings agree to the digits given, and they equal the ac
bench's figures of run L2 at the same corners, after the slash in the
first table above. At
ff_cold the loop gain crosses 0 dB at a higher frequency, where the
phase is 4.43 deg lower than at tt, which gives the least margin of the
eight corners.

8. Results at schematic level
=============================

The table below gives each row's worst figure over the eight corners in
run S2, ``signoff run signoff/miller.toml`` on commit 39755d8, with the
corner where it falls. Every binding row holds at every corner. These
are the figures before layout, and section 7 gives those after
extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 22 16 16 26

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
   * - dc_gain
     - ac.gain_db
     - at least 60 dB
     - 79.76 dB
     - ff_hot_low
   * - ugbw
     - ac.ugbw_mhz
     - at least 5 MHz
     - 6.38 MHz
     - ss_hot
   * - phase_margin
     - ac.pm_deg
     - at least 55 deg
     - 62.25 deg
     - ff_cold
   * - supply_current
     - ac.idd_ua
     - at most 100 uA
     - 82.84 uA
     - ff_hot
   * - psrr
     - ac.psrr_db
     - at least 50 dB
     - 66.87 dB
     - ss_cold
   * - gain_cm_low
     - icmr.gain_low_db
     - at least 60 dB
     - 76.20 dB
     - ff_hot_low
   * - gain_cm_high
     - icmr.gain_high_db
     - at least 60 dB
     - 80.91 dB
     - ff_hot_low
   * - ugbw_cm_low
     - icmr.ugbw_low_mhz
     - at least 5 MHz
     - 6.36 MHz
     - ss_hot
   * - ugbw_cm_high
     - icmr.ugbw_high_mhz
     - at least 5 MHz
     - 6.37 MHz
     - ss_hot
   * - psrr_cm_high
     - icmr.psrr_high_db
     - at least 50 dB
     - 55.52 dB
     - ss_cold
   * - offset
     - ac.offset_mv, mean and three sigma of 40 samples
     - -6 to 6 mV
     - -4.10 mV
     - ff_hot
   * - input_noise (stretch)
     - noise.vn_nv
     - at most 50 nV/rtHz
     - 88.80 nV/rtHz, missed
     - ss_hot
   * - cmrr (stretch)
     - ac.cmrr_db
     - at least 70 dB
     - 66.28 dB, missed
     - ss_cold
   * - area (stretch)
     - miller_amp.area_um2
     - at most 5000 um2
     - not measured
     - no layout at schematic level

Section 7 gives every row at each corner at schematic level beside the
figure after extraction.

The offset sigma of about 1.2 mV is the figure that the Lisma
architecture, section 7.2, expects from the 80/1 pair and the 4/4 load.

9. Phase margin and wiring
==========================

The schematic's phase margin is at least 62.25 deg at every corner in run
S2, and ff_cold is the lowest. Design review R2 asks for the margin with
wiring capacitance on the two high-impedance nodes at ff_cold, where the
MIM capacitance is low. The wiring runs below add capacitance to VSS on a
copy of the netlist. The first two place 60 fF and 150 fF on the two
high-impedance nodes, first_out and OUT, in both assignments. The third
places 60 fF on the mirror node load_gate and 150 fF on first_out, which
lowers the mirror pole as R2 describes.

.. list-table::
   :header-rows: 1
   :widths: 8 48 22 22

   * - Run
     - Added capacitance
     - UGBW (MHz)
     - Phase margin (deg)
   * - W4
     - none
     - 12.22
     - 62.25
   * - W1
     - first_out 60 fF, OUT 150 fF
     - 12.17
     - 61.12
   * - W2
     - first_out 150 fF, OUT 60 fF
     - 12.13
     - 60.64
   * - W3
     - load_gate 60 fF, first_out 150 fF
     - 11.96
     - 59.24
   * - W7
     - first_out 60 fF, load_gate 60 fF, OUT 150 fF
     - 11.99
     - 59.47

With M6 at 24/1, as section 7.2 of the architecture gives it, the same
wiring left less room. Run W5 (first_out 60 fF, OUT 150 fF) gave
56.92 deg and run W6 (load_gate 60 fF, first_out 150 fF) gave 55.09 deg.

Run W7 puts the three figures of the Lisma architecture, section 7.4, on
together for the first time, 60 fF on first_out and on load_gate and
150 fF on OUT, and keeps 59.47 deg at ff_cold. These figures are the
budget that the layout's wiring is held to.

Run E1 reads the wiring of the extracted layout per net with the wiring
reader checks/wiring.py, which ``make hand`` runs in CI. It counts
capacitance to VSS and to VDD only. Capacitance between two signal nets
is printed apart and not counted, and the MIM units of Cc are never
counted as wiring. The table below gives its figures against the budget.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 16 22

   * - Net
     - To VSS (fF)
     - To VDD (fF)
     - Wiring (fF)
     - Budget (fF)
     - Share of the budget
   * - first_out
     - 13.40
     - 0.12
     - 13.52
     - 60
     - 22.54 %
   * - load_gate
     - 7.62
     - 0.00
     - 7.62
     - 60
     - 12.70 %
   * - OUT
     - 29.14
     - 21.73
     - 50.87
     - 150
     - 33.91 %
   * - tail
     - 64.48
     - 3.83
     - 68.30
     - none
     - reported only
   * - INP
     - 2.14
     - 0.00
     - 2.14
     - none
     - against INN
   * - INN
     - 2.17
     - 0.00
     - 2.17
     - none
     - against INP

Every budgeted net stays under a third of its budget, so the layout's
wiring lies well inside what run W7 tried. The coupling between first_out
and OUT is 63.71 fF. It is part of Cc, not wiring, as design review R14
says, and it holds the fringe of Cc's top-plate patches to its own sheet. INP and INN
differ by 0.04 fF, inside the reader's bar of 10 % of the larger or
1 fF. tail's figure holds the pair's nwell, which is on tail, against
the substrate.

Run X1 reads one of these figures a second way. An awk sum over the
extracted netlist's capacitor lines finds two lines between first_out and
VSS or VDD, 13.40 fF and 0.12 fF, which give 13.52 fF, the figure of the
reader.

10. Sizing attempts
===================

With the sizes of the Lisma architecture, section 7.2, every binding row
held at schematic level, but the phase margin at ff_cold was 58.24 deg,
below the 60 deg that leaves room for the wiring of step 5. No row was
missed, so no limit was at stake, and the attempts below looked for that
room. Each ran the ac and icmr benches at the eight corners, with the
offset over 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 8 26 13 13 13 13 14

   * - Run
     - Change from section 7.2
     - Least PM (deg)
     - Least gain (dB)
     - Offset worst (mV)
     - Least psrr_cm_high (dB)
     - Outcome
   * - A0
     - none
     - 58.24
     - 80.06
     - -3.95
     - 55.42
     - PM under 60 deg at ff_cold
   * - A1 (S2)
     - M6 24/0.5
     - 62.25
     - 79.76
     - -4.10
     - 55.52
     - adopted
   * - A2
     - M3 and M4 4/2
     - 62.33
     - 77.76
     - 4.78
     - 53.51
     - not adopted

The shorter M6 raises its transconductance at the same 60 uA and lowers
its gate capacitance, which moves the output pole and the right-half-plane
zero up. It costs 0.3 dB of least DC gain and 0.15 mV of offset, and
leaves the supply rejection where it was. The shorter load of A2 raises
the margin by as much through the mirror pole, but its smaller gate area
raises the offset's worst figure from 3.95 to 4.78 mV and takes 1.9 dB off
the least psrr_cm_high, so it was not taken.

The fault of the brief that halves Cc must still fail the phase margin
row with A1. Run H4 draws four of the nine units and run H5 five. H4 gave
margins of 40.75 to 52.21 deg, under 55 deg at all eight corners, and H5
gave 47.61 to 57.91 deg, under 55 deg at five corners.

11. Second simulation and hand check
====================================

Run T1 compares the ac bench with a second simulation of the same
netlist at tt, in which the loop is broken by a 1e9 H inductor from OUT
to INN and the test signal enters INN through a 1 F capacitor. The
table below gives both figures and the tolerance of each test.

.. list-table::
   :header-rows: 1
   :widths: 26 18 20 18 18

   * - Figure
     - ac bench
     - Second simulation
     - Difference
     - Tolerance
   * - DC gain
     - 83.66 dB
     - 83.66 dB
     - 0.00 dB
     - 0.5 dB
   * - Unity crossing
     - 8.574 MHz
     - 8.584 MHz
     - -0.12 %
     - 3 %
   * - Phase margin
     - 66.65 deg
     - 67.20 deg
     - -0.55 deg
     - 2 deg
   * - PSRR at 1 kHz, against the open-loop gains
     - 89.35 dB
     - 89.35 dB
     - 0.00 dB
     - 1 dB
   * - CMRR at 1 kHz, against the open-loop gains
     - 77.23 dB
     - 77.23 dB
     - 0.00 dB
     - 1 dB
   * - Offset, against a DC sweep of INN
     - -0.2045 mV
     - -0.2045 mV
     - 0.0000 mV
     - 0.05 mV

The open loop leaves out the gate capacitance that INN puts on OUT, which
accounts for most of the 0.55 deg. The unity crossing of 8.574 MHz was
also compared with gm1/(2 pi Cc). At the operating point gm1 is
84.30 uS, and Cc is 1503.06 fF by the kit's coefficients of 2.00 fF/um2
and 0.19 fF/um, which gives 8.926 MHz, 3.95% above the bench, inside
the 30% tolerance.

Run T2 closes the same probe around behavioural two-pole loops whose
figures follow from their element values by the closed form. The loops
chosen for 54.5 and 55.5 deg measure 54.500 and 55.500 deg. The loop
chosen for a 7.0 MHz unity crossing measures 7.0003 MHz against 6.9999 MHz
by the closed form, and its DC gain of 60.00 dB matches. A loop with
positive feedback at DC makes the probe report an error and print no
figure.

12. Rust netlist against the xschem netlist
===========================================

The generator writes the amplifier's netlist, build/spice/miller_amp.spice,
as one subcircuit for each primitive cell and one for the block, with every
dummy device that the layout draws. The xschem netlist,
build/xschem/miller_amp.spice, is netlisted from the schematic
xschem/miller_amp.sch, which holds eleven devices and no dummies. ``make compare`` runs checks/compare.py, which proves the two to
be the same amplifier in two ways, and ``make test`` ends with it.

First, the ac bench runs on each netlist through ``signoff sim
signoff/miller.toml ac --schematic --samples 0``, with the netlist's folder
given as netlist_folder, at tt, ss_hot and ff_cold. These are six runs. The
runs have no mismatch, because the Rust netlist holds twelve dummies that
the xschem netlist lacks, and fixed seeds would then draw mismatch on
different devices (design review R12). The compared offset is therefore the
systematic one. The check reads each run's ngspice log and requires that
the run simulated the subcircuits of the netlist that it was given. The
table below gives the tolerance of each figure. A relative tolerance is
taken of the xschem figure.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Bench name
     - Tolerance
   * - DC loop gain
     - gain_db
     - 0.1 dB
   * - Unity-gain frequency
     - ugbw_mhz
     - 1 %
   * - Phase margin
     - pm_deg
     - 0.5 deg
   * - Supply current
     - idd_ua
     - 1 %
   * - Systematic offset
     - offset_mv
     - 0.05 mV
   * - PSRR at 1 kHz
     - psrr_db
     - 0.5 dB

Second, the Rust netlist is flattened, and every MOS whose drain, gate and
source share one net and every MIM unit whose plates share one net is
dropped. A switch dummy is written ``S S S VSS`` in its subcircuit, so the
flattening comes first and names every net as the block ties it (design
review R10). netgen with the kit's setup,
sky130A/libs.tech/netgen/sky130A_setup.tcl, must then match the flat
netlist to the xschem netlist uniquely, without property, pin or port
errors. netgen on the hierarchical netlist as written, with its dummies, reports
14 devices against 11 and fails pin matching, as a test case of the
comparison keeps it.

Run C1 gives the figures below, each netlist's figure at each corner. Every
difference lies inside its tolerance, and the largest is 0.034 % of the
unity-gain frequency at ff_cold. Most of the small differences come from
the drain and source areas, which the generator writes as numbers from the
drawn diffusion and xschem as the kit's formulas.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Figure
     - Corner
     - Rust netlist
     - xschem netlist
     - Difference
     - Tolerance
   * - gain_db
     - tt
     - 83.6631 dB
     - 83.6571 dB
     - 0.0060 dB
     - 0.1 dB
   * - gain_db
     - ss_hot
     - 80.6474 dB
     - 80.6387 dB
     - 0.0087 dB
     - 0.1 dB
   * - gain_db
     - ff_cold
     - 85.4216 dB
     - 85.4176 dB
     - 0.0040 dB
     - 0.1 dB
   * - ugbw_mhz
     - tt
     - 8.57575 MHz
     - 8.57358 MHz
     - 0.0253 %
     - 1 %
   * - ugbw_mhz
     - ss_hot
     - 6.37789 MHz
     - 6.37662 MHz
     - 0.0199 %
     - 1 %
   * - ugbw_mhz
     - ff_cold
     - 12.2275 MHz
     - 12.2233 MHz
     - 0.0344 %
     - 1 %
   * - pm_deg
     - tt
     - 66.6726 deg
     - 66.6538 deg
     - 0.0188 deg
     - 0.5 deg
   * - pm_deg
     - ss_hot
     - 68.8452 deg
     - 68.8367 deg
     - 0.0085 deg
     - 0.5 deg
   * - pm_deg
     - ff_cold
     - 62.2807 deg
     - 62.2475 deg
     - 0.0332 deg
     - 0.5 deg
   * - idd_ua
     - tt
     - 80.4675 uA
     - 80.4656 uA
     - 0.0024 %
     - 1 %
   * - idd_ua
     - ss_hot
     - 80.5034 uA
     - 80.5021 uA
     - 0.0016 %
     - 1 %
   * - idd_ua
     - ff_cold
     - 80.8881 uA
     - 80.8852 uA
     - 0.0036 %
     - 1 %
   * - offset_mv
     - tt
     - -0.20507 mV
     - -0.20451 mV
     - 0.00056 mV
     - 0.05 mV
   * - offset_mv
     - ss_hot
     - -0.36899 mV
     - -0.36786 mV
     - 0.00113 mV
     - 0.05 mV
   * - offset_mv
     - ff_cold
     - -0.11195 mV
     - -0.11147 mV
     - 0.00048 mV
     - 0.05 mV
   * - psrr_db
     - tt
     - 89.3375 dB
     - 89.3522 dB
     - 0.0147 dB
     - 0.5 dB
   * - psrr_db
     - ss_hot
     - 84.7787 dB
     - 84.7795 dB
     - 0.0008 dB
     - 0.5 dB
   * - psrr_db
     - ff_cold
     - 92.8418 dB
     - 92.8645 dB
     - 0.0227 dB
     - 0.5 dB

In run C1 the flat Rust netlist keeps 19 devices and drops 12 shorted
ones. They are the twelve dummies of the mirrors, the pair and the switch,
and cap_miller has no dummy units. netgen merges the nine MIM units into
one device on each side and reports that the circuits match uniquely.

The fault changed_driver_length guards the comparison. Its patch,
tests/faults/changed_driver_length.patch, draws M6 0.6 um long in
cells.toml and leaves the schematic at 0.5 um. In run C2 the comparison
then fails on both counts. The DC gain differs by up to 1.782 dB at
ff_cold and the phase margin by up to 0.863 deg at ff_cold, and netgen
reports the length of M6 as 0.6 against 0.5 um, a property error. The
comparison prints ``compare FAIL: figures, netgen``, which is the text
that the fault entry requires. Run L3 shows the fault caught.

tests/test_compare.py holds the comparison's tests. They take each figure
just inside and just past its tolerance at one corner, both orders of two
unequal differences at two corners for the worst corner, and the xschem
figure as the reference of a relative tolerance. They read a trimmed run
log and its missing, garbled, repeated, not-a-number, error and failed
measure variants, each of which must fail, and a run of another netlist.
They flatten a case block whose switch dummy is tied to S inside its
subcircuit, once with S on VSS and once on a signal net, and run netgen on
it against a drawn flat block, which must match, and against a copy with
one switch longer, which must fail. They also read netgen reports of a
match, a property error and a device mismatch, and reports with no final
result, two of them or an empty one. A stand-in signoff or netgen that
exits non-zero or writes nothing must fail, as must a missing tool.

13. Planted faults
==================

Three faults of the Miller configuration are planted in a copy of the
project by ``signoff run signoff/miller.toml``, each of which must turn a
passing check into a failing one. The table below names them with the
check that each must fail.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch
     - Must fail
   * - halved_miller_cap
     - cap_miller drawn as a 2 x 2 array of four 8.95 um units in place of
       3 x 3, 668 fF in place of 1503 fF at typical, and the xschem Cc
       given the same four units, built with ``make cells xschem``
     - spec:phase_margin
   * - removed_mirror_finger
     - the mirror generator drops the right finger of M4 in mirror_n_load
       from the layout and from the cell's netlist, after the tiler's
       checks, built with ``make cells``
     - lvs, against the xschem netlist
   * - changed_driver_length
     - M6 drawn 0.6 um long in cells.toml alone, built with
       ``make cells``
     - ``make compare``, which prints
       ``compare FAIL: figures, netgen``

The halved capacitor keeps the block clean in DRC and LVS, because the
schematic's Cc is halved alike and the block places Cc from its pins. Run
F1 gives its phase margin on the extracted layout at each corner below.
It misses 55 deg at all eight corners, by 5.0 deg at ff_highrc and by
16.4 deg at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Faulted, run F1 (deg)
     - Clean, run L2 (deg)
   * - tt
     - 45.52
     - 65.35
   * - ss_hot
     - 49.54
     - 67.55
   * - ss_cold
     - 47.32
     - 66.37
   * - ff_cold
     - 38.63
     - 60.92
   * - ff_hot
     - 42.22
     - 63.16
   * - ff_hot_low
     - 42.59
     - 63.44
   * - ss_lowrc
     - 40.73
     - 62.35
   * - ff_highrc
     - 49.98
     - 67.99

The other way to halve Cc, nine units of 6.33 um, was also built on a
copy. It was clean in DRC and LVS and gave 42.65 to 53.87 deg on the
extracted layout, so its best corner lies only 1.1 deg under the row.
Four whole units leave at least 5.0 deg, so the patch draws those.

M4 is the output device of the load mirror. One of its two fingers is
half its width, far past the 1 % size tolerance of LVS, where one finger
of M7 would be 2.1 % of its 48. In run F2 the Miller LVS of the faulted
copy reports XM4 as W=4 L=4 in the schematic and W=2 L=4 in the layout.
The primitives LVS of mirror_n_load still passes on that copy, because
the cell's own netlist loses the finger too. The fault
removed_finger_layout of the primitives configuration is the variant
that changes the layout alone.

14. Noise and common-mode rejection
===================================

The stretch row input_noise is missed at every corner, with 73.47 to
88.80 nV/rtHz in run S2 and 73.49 to 88.88 nV/rtHz after extraction in
run L2. Run N1 gives the sources at tt, where the total
is 83.47 nV/rtHz. The flicker noise of the load devices M3 and M4
contributes 53.2 and 53.5 nV/rtHz at the output, about 80% of the noise
power, and the input pair contributes 19.9 nV/rtHz each. A load of larger
gate area would lower the noise but would lower the mirror pole with it.

The stretch row cmrr is missed at four corners, with 66.28 dB at ss_cold
as the least in run S2 and 66.29 dB in run L2. Both stretch rows are printed by every run and gate
nothing.

15. Benches
===========

The four benches run the amplifier as a unity-gain follower with the 2 pF
load, INP at 0.40 V and 5 uA into IBIAS from a source on VDD. INP is
driven from an ideal voltage source. With INP driven through 10 kohm the
follower's phase margin falls below the specification's 55 deg at ff_cold,
so a follower whose source on INP has a high output impedance needs that
source buffered or bypassed to VSS. They share benches/loop_probe.inc,
which puts the double-injection probe of Tian between OUT and INN and
computes the loop gain from its two AC runs. The table below gives what
each bench prints.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Bench
     - Analyses
     - Figures
   * - ac
     - op, the probe's two AC runs at 0.40 V, AC on VDD, AC on INP and
       on the probe's series source together
     - idd_ua, offset_mv, gain_db, ugbw_mhz, pm_deg, psrr_db, cmrr_db
   * - icmr
     - the probe at 0.30 V and at 0.45 V, AC on VDD at 0.45 V
     - gain_low_db, gain_high_db, ugbw_low_mhz, ugbw_high_mhz,
       pm_low_deg, pm_high_deg, psrr_high_db
   * - noise
     - ``noise`` of the follower, referred to INP at 10 kHz
     - vn_nv
   * - bode
     - the probe's two AC runs at 0.40 V, and the loop gain's frequency,
       magnitude in dB and phase in degrees written to loop_gain.txt in
       the run's folder by ``wrdata``
     - gain_db, ugbw_mhz, pm_deg

The DC gain is the loop gain at 0.1 Hz, the probe's first frequency. The
phase margin is 180 deg plus the phase of the loop gain where it falls
through 0 dB. The supply and common-mode rejections are read at 1 kHz
from the follower's output, which carries the supply ripple divided by
the PSRR, and the common-mode signal divided by the CMRR when INP and the
probe's series source move together.

No row of the specification reads the bode bench, so ``signoff run``
notes it as not run. ``make bode`` runs it at tt and at ff_cold for the
figure of section 7.1.

16. Open items
==============

Every binding row holds after extraction in run L2, and no row of the
specification is left in signoff/pending. The stretch rows input_noise
and cmrr are missed, as section 14 gives, and the stretch row area is
met. The three faults of section 13 are caught, and the comparison of
section 12 passes, so none of them stands in signoff/pending. The sizes
of section 3 differ from the Lisma architecture, section 7.2, in M6
alone, and the floorplan of section 4 differs from its section 7.4 in the
place of Cc.

The patch of removed_mirror_finger acts on the cell named mirror_n_load
and on a right output finger that ends its diffusion island. A renamed
cell or a new finger pattern leaves the fault uncaught, which the run
reports as a failure of the faults check, so the patch is then to be
written again.

17. Layout picture and figure scripts
=====================================

``make picture`` draws the built layout of miller_amp in the kit's
KLayout layer colours into doc/miller_amp_layout.png, the picture that
the project's README shows. The target first builds the cells as ``make
cells`` does, then runs doc/layout_picture.py under $PYTHON_EXE on
build/gds/miller_amp.gds. The script reads the kit's layer properties
file from $PDK_ROOT/sky130A/libs.tech/klayout/tech at run time, and the
project holds no copy of it. Only the cell's own port labels are drawn,
because the pin labels of the primitives would cover the picture.

The table below gives the run that made the committed picture.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Run
     - Command
     - What it gives
   * - P1
     - ``make picture``
     - On commit 236a0db with KLayout 0.30.12, doc/miller_amp_layout.png
       of 1000 by 737 pixels and 62388 bytes. Its PNG text chunk named
       Description records the command and the commit.

``make test`` holds both figure scripts of this datasheet to known
cases. tests/test_layout_picture.py draws small cases with
doc/layout_picture.py, requires each refused input to fail, and reads
the committed picture's width and Description chunk.
tests/test_bode_plot.py holds doc/bode_plot.py, the script of section
7.1, to a two-pole loop whose crossing and margin follow from the closed
form, and requires each refused input to fail without writing an SVG.
