v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miller_amp   Two-stage Miller error amplifier, PMOS input pair} -200 -520 0 0 0.5 0.5 {}
T {Devices and sizes of the Lisma architecture, section 7.2. W is the total width in um, nf the finger count.} -200 -470 0 0 0.3 0.3 {}
T {Cc is nine cap_mim_m3_1 units of 8.95 um, the unit of the MIM array cap_miller. Its top plate c0 is on first_out.} -200 440 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -240 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M10 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=bias_gate}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M8 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=bias_gate}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=bias_gate}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=bias_gate}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M7 L=1 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 980 -200 0 0 {name=l18 lab=bias_gate}
C {lab_pin.sym} 1020 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=first_out}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=load_gate}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=first_out}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=load_gate}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=load_gate}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=load_gate}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cc model=cap_mim_m3_1 W=8.95 L=8.95 MF=9 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l37 lab=first_out}
C {lab_pin.sym} 800 30 0 1 {name=l38 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 L=0.5 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=first_out}
C {lab_pin.sym} 1020 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l42 lab=VSS}
