v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREB or IDLEB low turns the precharge on} 60 -60 0 0 0.2 0.2 {}
T {driver for about 6 fF of gate} 1260 -60 0 0 0.2 0.2 {}
T {restores a written bitline in 0.5 ns, array load only} 1860 -60 0 0 0.2 0.2 {}
T {equalizer} 60 240 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=PREB}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=IDLEB}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=BL}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=BLB}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -1200 -760 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=charge}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IDLEB}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=charge}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=charge}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=stack1}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M1nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=stack1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IDLEB}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=charge}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=gate}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=gate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=charge}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 1820 30 2 0 {name=l27 lab=BL}
C {lab_pin.sym} 1820 0 2 0 {name=l28 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 2120 30 2 0 {name=l31 lab=BLB}
C {lab_pin.sym} 2120 0 2 0 {name=l32 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l33 lab=BLB}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 20 330 2 0 {name=l35 lab=BL}
C {lab_pin.sym} 20 300 2 0 {name=l36 lab=VDDP}
