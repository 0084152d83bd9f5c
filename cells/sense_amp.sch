v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolation, off once SAE rises} 60 -50 0 0 0.2 0.2 {}
T {and in writes, so the latch never follows a full-swing bitline} 60 -250 0 0 0.2 0.2 {}
T {input pair, 7 mV sigma, small for bitline load} 860 -50 0 0 0.2 0.2 {}
T {latch load, off while the pair decides so short is fine} 60 150 0 0 0.2 0.2 {}
T {tail} 860 150 0 0 0.2 0.2 {}
T {switches well below the common-mode dip at SAE} 1260 150 0 0 0.2 0.2 {}
T {reset gate, only while SAE is high} 1260 350 0 0 0.2 0.2 {}
T {set gate} 1260 550 0 0 0.2 0.2 {}
T {output latch, holds Q between reads} 1260 750 0 0 0.2 0.2 {}
T {output, drives 10 fF} 1260 1150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SAE}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=BL}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=BLB}
C {opin.sym} -400 -180 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=WEN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=BL}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=ia}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=SAE}
C {lab_pin.sym} 420 -30 2 0 {name=l6 lab=BLB}
C {lab_pin.sym} 420 30 2 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l8 lab=VDDP}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=SAB}
C {lab_pin.sym} 820 -30 2 0 {name=l10 lab=SA}
C {lab_pin.sym} 820 30 2 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=SA}
C {lab_pin.sym} 1220 -30 2 0 {name=l14 lab=SAB}
C {lab_pin.sym} 1220 30 2 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=SAB}
C {lab_pin.sym} 20 170 2 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=SA}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=VDDP}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 420 170 2 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 420 230 2 0 {name=l23 lab=SAB}
C {lab_pin.sym} 420 200 2 0 {name=l24 lab=VDDP}
C {lab_pin.sym} 780 200 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 820 170 2 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 820 230 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=SA}
C {lab_pin.sym} 1220 170 2 0 {name=l30 lab=NA}
C {lab_pin.sym} 1220 230 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=SA}
C {lab_pin.sym} 20 370 2 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 20 430 2 0 {name=l35 lab=NA}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=VDDP}
C {lab_pin.sym} 380 400 0 0 {name=l37 lab=SAB}
C {lab_pin.sym} 420 370 2 0 {name=l38 lab=NAB}
C {lab_pin.sym} 420 430 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 2 0 {name=l40 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l41 lab=SAB}
C {lab_pin.sym} 820 370 2 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 820 430 2 0 {name=l43 lab=NAB}
C {lab_pin.sym} 820 400 2 0 {name=l44 lab=VDDP}
C {lab_pin.sym} 1180 400 0 0 {name=l45 lab=SAE}
C {lab_pin.sym} 1220 370 2 0 {name=l46 lab=RB}
C {lab_pin.sym} 1220 430 2 0 {name=l47 lab=NR}
C {lab_pin.sym} 1220 400 2 0 {name=l48 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=NA}
C {lab_pin.sym} 20 570 2 0 {name=l50 lab=NR}
C {lab_pin.sym} 20 630 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l52 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=SAE}
C {lab_pin.sym} 420 570 2 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 420 630 2 0 {name=l55 lab=RB}
C {lab_pin.sym} 420 600 2 0 {name=l56 lab=VDDP}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=NA}
C {lab_pin.sym} 820 570 2 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 820 630 2 0 {name=l59 lab=RB}
C {lab_pin.sym} 820 600 2 0 {name=l60 lab=VDDP}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=SAE}
C {lab_pin.sym} 1220 570 2 0 {name=l62 lab=SB}
C {lab_pin.sym} 1220 630 2 0 {name=l63 lab=NS}
C {lab_pin.sym} 1220 600 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=NAB}
C {lab_pin.sym} 20 770 2 0 {name=l66 lab=NS}
C {lab_pin.sym} 20 830 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l69 lab=SAE}
C {lab_pin.sym} 420 770 2 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 420 830 2 0 {name=l71 lab=SB}
C {lab_pin.sym} 420 800 2 0 {name=l72 lab=VDDP}
C {lab_pin.sym} 780 800 0 0 {name=l73 lab=NAB}
C {lab_pin.sym} 820 770 2 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 820 830 2 0 {name=l75 lab=SB}
C {lab_pin.sym} 820 800 2 0 {name=l76 lab=VDDP}
C {lab_pin.sym} 1180 800 0 0 {name=l77 lab=SB}
C {lab_pin.sym} 1220 770 2 0 {name=l78 lab=X}
C {lab_pin.sym} 1220 830 2 0 {name=l79 lab=NX}
C {lab_pin.sym} 1220 800 2 0 {name=l80 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=XB}
C {lab_pin.sym} 20 970 2 0 {name=l82 lab=NX}
C {lab_pin.sym} 20 1030 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 2 0 {name=l84 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l85 lab=SB}
C {lab_pin.sym} 420 970 2 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 420 1030 2 0 {name=l87 lab=X}
C {lab_pin.sym} 420 1000 2 0 {name=l88 lab=VDDP}
C {lab_pin.sym} 780 1000 0 0 {name=l89 lab=XB}
C {lab_pin.sym} 820 970 2 0 {name=l90 lab=VDDP}
C {lab_pin.sym} 820 1030 2 0 {name=l91 lab=X}
C {lab_pin.sym} 820 1000 2 0 {name=l92 lab=VDDP}
C {lab_pin.sym} 1180 1000 0 0 {name=l93 lab=RB}
C {lab_pin.sym} 1220 970 2 0 {name=l94 lab=XB}
C {lab_pin.sym} 1220 1030 2 0 {name=l95 lab=NXB}
C {lab_pin.sym} 1220 1000 2 0 {name=l96 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=X}
C {lab_pin.sym} 20 1170 2 0 {name=l98 lab=NXB}
C {lab_pin.sym} 20 1230 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 2 0 {name=l100 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=RB}
C {lab_pin.sym} 420 1170 2 0 {name=l102 lab=VDDP}
C {lab_pin.sym} 420 1230 2 0 {name=l103 lab=XB}
C {lab_pin.sym} 420 1200 2 0 {name=l104 lab=VDDP}
C {lab_pin.sym} 780 1200 0 0 {name=l105 lab=X}
C {lab_pin.sym} 820 1170 2 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 820 1230 2 0 {name=l107 lab=XB}
C {lab_pin.sym} 820 1200 2 0 {name=l108 lab=VDDP}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=XB}
C {lab_pin.sym} 1220 1170 2 0 {name=l110 lab=Q}
C {lab_pin.sym} 1220 1230 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1200 2 0 {name=l112 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l113 lab=XB}
C {lab_pin.sym} 20 1370 2 0 {name=l114 lab=VDDP}
C {lab_pin.sym} 20 1430 2 0 {name=l115 lab=Q}
C {lab_pin.sym} 20 1400 2 0 {name=l116 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l200 lab=WEN}
C {lab_pin.sym} 20 -230 2 0 {name=l201 lab=ia}
C {lab_pin.sym} 20 -170 2 0 {name=l202 lab=SA}
C {lab_pin.sym} 20 -200 2 0 {name=l203 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l204 lab=WEN}
C {lab_pin.sym} 420 -230 2 0 {name=l205 lab=ib}
C {lab_pin.sym} 420 -170 2 0 {name=l206 lab=SAB}
C {lab_pin.sym} 420 -200 2 0 {name=l207 lab=VDDP}
