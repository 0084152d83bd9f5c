v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum} 60 -60 0 0 0.2 0.2 {}
T {set by S, or held set while idle} 660 -60 0 0 0.2 0.2 {}
T {cleared while the delay line is high} 60 240 0 0 0.2 0.2 {}
T {PULSEB low on TMEN and (armed or S and ready), so S reaches it in one stage} 1260 240 0 0 0.2 0.2 {}
T {6 um stack for the precharge NAND load} 60 540 0 0 0.2 0.2 {}
T {long devices set the pulse width and track the precharge pMOS} 1260 540 0 0 0.2 0.2 {}
T {weak pull-down stretches the gap so S can fall before the next pulse} 60 840 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=S}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=TMEN}
C {opin.sym} -1200 -880 0 0 {name=p3 lab=PULSEB}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TMEN}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=idle}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=idle}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TMEN}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2pa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=S}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=stack2}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2pb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=stack2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=idle}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=stack2b}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2pc L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=stack2b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=armed}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=request}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2na L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=request}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=S}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2nb L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l25 lab=request}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=idle}
C {lab_pin.sym} 1820 30 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M2nc L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 lab=request}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=armed}
C {lab_pin.sym} 2120 30 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l33 lab=VDDP}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=done}
C {lab_pin.sym} 20 330 2 0 {name=l35 lab=stack3}
C {lab_pin.sym} 20 300 2 0 {name=l36 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M3pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l37 lab=stack3}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=request}
C {lab_pin.sym} 320 330 2 0 {name=l39 lab=armed}
C {lab_pin.sym} 320 300 2 0 {name=l40 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M3na L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l41 lab=armed}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=done}
C {lab_pin.sym} 620 330 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 300 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M3nb L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l45 lab=armed}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=request}
C {lab_pin.sym} 920 330 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 2 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=TMEN}
C {lab_pin.sym} 1220 330 2 0 {name=l51 lab=PULSEB}
C {lab_pin.sym} 1220 300 2 0 {name=l52 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l53 lab=upper}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=armed}
C {lab_pin.sym} 1520 330 2 0 {name=l55 lab=PULSEB}
C {lab_pin.sym} 1520 300 2 0 {name=l56 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=S}
C {lab_pin.sym} 1820 330 2 0 {name=l59 lab=upper}
C {lab_pin.sym} 1820 300 2 0 {name=l60 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=ready}
C {lab_pin.sym} 2120 330 2 0 {name=l63 lab=upper}
C {lab_pin.sym} 2120 300 2 0 {name=l64 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l65 lab=PULSEB}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=TMEN}
C {lab_pin.sym} 20 630 2 0 {name=l67 lab=lower}
C {lab_pin.sym} 20 600 2 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l69 lab=lower}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=armed}
C {lab_pin.sym} 320 630 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 600 2 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l73 lab=lower}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=S}
C {lab_pin.sym} 620 630 2 0 {name=l75 lab=middle}
C {lab_pin.sym} 620 600 2 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 2 0 {name=l77 lab=middle}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=ready}
C {lab_pin.sym} 920 630 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 600 2 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M12p L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 2 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=PULSEB}
C {lab_pin.sym} 1220 630 2 0 {name=l83 lab=delay1}
C {lab_pin.sym} 1220 600 2 0 {name=l84 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M12n L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l85 lab=delay1}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=PULSEB}
C {lab_pin.sym} 1520 630 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 600 2 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M13p L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 2 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=delay1}
C {lab_pin.sym} 1820 630 2 0 {name=l91 lab=delay2}
C {lab_pin.sym} 1820 600 2 0 {name=l92 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M13n L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 2 0 {name=l93 lab=delay2}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=delay1}
C {lab_pin.sym} 2120 630 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 600 2 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14p L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l97 lab=VDDP}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=delay2}
C {lab_pin.sym} 20 930 2 0 {name=l99 lab=done}
C {lab_pin.sym} 20 900 2 0 {name=l100 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M14n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 2 0 {name=l101 lab=done}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=delay2}
C {lab_pin.sym} 320 930 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 900 2 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M15p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 2 0 {name=l105 lab=VDDP}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=done}
C {lab_pin.sym} 620 930 2 0 {name=l107 lab=ready}
C {lab_pin.sym} 620 900 2 0 {name=l108 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M15n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 2 0 {name=l109 lab=ready}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=done}
C {lab_pin.sym} 920 930 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 900 2 0 {name=l112 lab=VSS}
