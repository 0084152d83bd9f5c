v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gates, buffered output} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=I0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=I1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=S}
C {opin.sym} -600 -280 0 0 {name=p4 lab=Y}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=sb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNT0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=I0}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPT0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=I0}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=S}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=S}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=I1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=I1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=mb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=m}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=m}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=VDD}
