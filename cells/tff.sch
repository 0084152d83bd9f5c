v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum devices throughout} 60 -60 0 0 0.2 0.2 {}
T {master open while CK is low} 1260 -60 0 0 0.2 0.2 {}
T {slave open while CK is high} 1860 240 0 0 0.2 0.2 {}
T {reset forces back high, so Q low} 660 540 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=CK}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=RB}
C {opin.sym} -1200 -880 0 0 {name=p3 lab=Q}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=clockb}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=clockb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clockb}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=clock}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=clock}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clockb}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=back}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clockb}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=master}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=back}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=master}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4pa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=master}
C {lab_pin.sym} 1820 30 2 0 {name=l27 lab=masterb}
C {lab_pin.sym} 1820 0 2 0 {name=l28 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M4pb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 2120 30 2 0 {name=l31 lab=masterb}
C {lab_pin.sym} 2120 0 2 0 {name=l32 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l33 lab=masterb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=master}
C {lab_pin.sym} 20 330 2 0 {name=l35 lab=stack4}
C {lab_pin.sym} 20 300 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l37 lab=stack4}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=RB}
C {lab_pin.sym} 320 330 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 300 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M5p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=masterb}
C {lab_pin.sym} 620 330 2 0 {name=l43 lab=hold}
C {lab_pin.sym} 620 300 2 0 {name=l44 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l45 lab=hold}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=masterb}
C {lab_pin.sym} 920 330 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 2 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l49 lab=hold}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=clock}
C {lab_pin.sym} 1220 330 2 0 {name=l51 lab=master}
C {lab_pin.sym} 1220 300 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M6p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l53 lab=hold}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=clockb}
C {lab_pin.sym} 1520 330 2 0 {name=l55 lab=master}
C {lab_pin.sym} 1520 300 2 0 {name=l56 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M7n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l57 lab=masterb}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=clock}
C {lab_pin.sym} 1820 330 2 0 {name=l59 lab=back}
C {lab_pin.sym} 1820 300 2 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M7p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l61 lab=masterb}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=clockb}
C {lab_pin.sym} 2120 330 2 0 {name=l63 lab=back}
C {lab_pin.sym} 2120 300 2 0 {name=l64 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M8p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l65 lab=VDDP}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=back}
C {lab_pin.sym} 20 630 2 0 {name=l67 lab=Q}
C {lab_pin.sym} 20 600 2 0 {name=l68 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l69 lab=Q}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=back}
C {lab_pin.sym} 320 630 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 600 2 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M9pa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 620 630 2 0 {name=l75 lab=slave}
C {lab_pin.sym} 620 600 2 0 {name=l76 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M9pb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l77 lab=VDDP}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=RB}
C {lab_pin.sym} 920 630 2 0 {name=l79 lab=slave}
C {lab_pin.sym} 920 600 2 0 {name=l80 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M9na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l81 lab=slave}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1220 630 2 0 {name=l83 lab=stack9}
C {lab_pin.sym} 1220 600 2 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M9nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l85 lab=stack9}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=RB}
C {lab_pin.sym} 1520 630 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 600 2 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M10n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 2 0 {name=l89 lab=slave}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=clockb}
C {lab_pin.sym} 1820 630 2 0 {name=l91 lab=back}
C {lab_pin.sym} 1820 600 2 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M10p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 2 0 {name=l93 lab=slave}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=clock}
C {lab_pin.sym} 2120 630 2 0 {name=l95 lab=back}
C {lab_pin.sym} 2120 600 2 0 {name=l96 lab=VDDP}
