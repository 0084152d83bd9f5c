v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {access, long for matching and leakage} 60 -150 0 0 0.2 0.2 {}
T {pull-down, cell ratio 3} 60 40 0 0 0.2 0.2 {}
T {pull-up, long to stay weak for writes} 60 -290 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 1 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -80 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 30 -80 2 0 {name=l3 lab=Q}
C {lab_pin.sym} 0 -80 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 1 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -80 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 400 -120 0 0 {name=l6 lab=WL}
C {lab_pin.sym} 430 -80 2 0 {name=l7 lab=BLB}
C {lab_pin.sym} 400 -80 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M3 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 120 20 2 0 {name=l10 lab=Q}
C {lab_pin.sym} 120 80 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 50 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 1 {name=M4 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 2 0 {name=l13 lab=Q}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 280 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -250 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 120 -280 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 120 -220 2 0 {name=l19 lab=Q}
C {lab_pin.sym} 120 -250 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 1 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -250 2 0 {name=l21 lab=Q}
C {lab_pin.sym} 280 -280 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 280 -220 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 280 -250 0 0 {name=l24 lab=VDD}
