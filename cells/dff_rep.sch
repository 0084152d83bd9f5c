v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {same devices and clocking as dffr} 0 -200 0 0 0.2 0.2 {}
T {RB low clears the slave in the clock low phase only, the master keeps D} 0 -160 0 0 0.2 0.2 {}
T {so Q rises one clock-to-Q after every rising edge} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=CK}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CKB}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=RB}
C {opin.sym} -600 -240 0 0 {name=p5 lab=Q}
C {opin.sym} -600 -200 0 0 {name=p6 lab=QB}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=D}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=mb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=m}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=mb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=mb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=mf}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=mf}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=m}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=mf}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=m}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=s}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=mb}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPT3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=sn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=s}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=s}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=sf}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=x2}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=RB}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=sf}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=RB}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=sf}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=sf}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPT4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 lab=sf}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=CK}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=s}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=s}
C {lab_pin.sym} 540 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=s}
C {lab_pin.sym} 800 630 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 800 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 1060 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=sn}
C {lab_pin.sym} 1320 630 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 1320 600 0 0 {name=l96 lab=VDD}
