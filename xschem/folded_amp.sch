v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded_amp   Folded-cascode error amplifier, PMOS input pair} -200 -720 0 0 0.5 0.5 {}
T {Topology of the Lisma architecture, section 7.5. W is the total width in um, nf the finger count.} -200 -670 0 0 0.3 0.3 {}
T {Each cascode has the finger count of the device under it. MNS and MPS work in triode and set the drains of the mirror devices.} -200 640 0 0 0.3 0.3 {}
T {Currents: tail 13 uA, sinks 10 uA, cascodes and load 3.5 uA, NCG feed 5 uA, nref feed 4 uA, PCG pull 5 uA, IBIAS 5 uA.} -200 680 0 0 0.3 0.3 {}
T {The NMOS cascodes are drawn in islands of two fingers, one over each drain of the device under it, so each finger has a drain of its own. Their ad, as, pd and ps are those areas and perimeters in um2 and um.} -200 720 0 0 0.3 0.3 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -440 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 530 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M10 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 180 500 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 530 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M13 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l9 lab=PCG}
C {lab_pin.sym} 380 500 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 420 530 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M8 L=1 W=40 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -20 -500 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 20 -530 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M5 L=1 W=104 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 220 -530 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -500 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M15 L=1 W=40 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l21 lab=NCG}
C {lab_pin.sym} 380 -500 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 420 -530 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -500 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M16 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l25 lab=nref}
C {lab_pin.sym} 580 -500 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 620 -530 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -500 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.7 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l29 lab=X1}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 220 -130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M2 L=0.7 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 -130 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 420 -100 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNR L=4 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l37 lab=nref_middle}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 620 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M3 L=4 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l41 lab=X1}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=nref}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M4 L=4 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l45 lab=X2}
C {lab_pin.sym} 980 500 0 0 {name=l46 lab=nref}
C {lab_pin.sym} 1020 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNS L=4 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 lab=ncg_middle}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=NCG}
C {lab_pin.sym} 1220 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MNRC L=1 W=40 nf=8 ad=11.6 as=5.8 pd=84.64 ps=42.32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l53 lab=nref}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=NCG}
C {lab_pin.sym} 620 330 0 1 {name=l55 lab=nref_middle}
C {lab_pin.sym} 620 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M3C L=1 W=100 nf=20 ad=29 as=14.5 pd=211.6 ps=105.8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l57 lab=load_in}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=NCG}
C {lab_pin.sym} 820 330 0 1 {name=l59 lab=X1}
C {lab_pin.sym} 820 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M4C L=1 W=100 nf=20 ad=29 as=14.5 pd=211.6 ps=105.8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=NCG}
C {lab_pin.sym} 1020 330 0 1 {name=l63 lab=X2}
C {lab_pin.sym} 1020 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MNSC L=1 W=120 nf=24 ad=18.85 as=17.4 pd=137.54 ps=126.96 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l65 lab=NCG}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=NCG}
C {lab_pin.sym} 1220 330 0 1 {name=l67 lab=ncg_middle}
C {lab_pin.sym} 1220 300 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M11 L=1.5 W=12 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l69 lab=load_middle}
C {lab_pin.sym} 780 -500 0 0 {name=l70 lab=load_in}
C {lab_pin.sym} 820 -530 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 820 -500 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M12 L=1.5 W=12 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l73 lab=out_middle}
C {lab_pin.sym} 980 -500 0 0 {name=l74 lab=load_in}
C {lab_pin.sym} 1020 -530 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1020 -500 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MPS L=1.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l77 lab=pcg_middle}
C {lab_pin.sym} 1180 -500 0 0 {name=l78 lab=PCG}
C {lab_pin.sym} 1220 -530 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 -500 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M11C L=1.5 W=12 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l81 lab=load_in}
C {lab_pin.sym} 780 -300 0 0 {name=l82 lab=PCG}
C {lab_pin.sym} 820 -330 0 1 {name=l83 lab=load_middle}
C {lab_pin.sym} 820 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M12C L=1.5 W=12 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 980 -300 0 0 {name=l86 lab=PCG}
C {lab_pin.sym} 1020 -330 0 1 {name=l87 lab=out_middle}
C {lab_pin.sym} 1020 -300 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPSC L=1.5 W=19.5 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l89 lab=PCG}
C {lab_pin.sym} 1180 -300 0 0 {name=l90 lab=PCG}
C {lab_pin.sym} 1220 -330 0 1 {name=l91 lab=pcg_middle}
C {lab_pin.sym} 1220 -300 0 1 {name=l92 lab=VDD}
