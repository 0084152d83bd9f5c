v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series n doubled} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=B}
C {opin.sym} -600 -320 0 0 {name=p3 lab=Y}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
