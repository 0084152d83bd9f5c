v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passes levels near ground, pull-up test} 60 -60 0 0 0.2 0.2 {}
T {refills the bitline from M in 0.1 ns, 3 fF junction on BL} 360 -60 0 0 0.2 0.2 {}
T {holds M at VDDP while open} 660 -60 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=TEN}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=TENB}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=BL}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=M}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -1200 -760 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TEN}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=M}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=M}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TENB}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=BL}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TEN}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=M}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VDDP}
