v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage, light load on the one-shot} 60 -60 0 0 0.2 0.2 {}
T {driver for about 100 fF of refill gate} 660 -60 0 0 0.2 0.2 {}
T {36 um, refills bitline and 0.9 pF monitor cap in one pulse} 1260 -60 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=PULSEB}
C {iopin.sym} -1200 -920 0 0 {name=p2 lab=BL}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=BLB}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PULSEB}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=pulse}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=pulse}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PULSEB}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2n L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pulse}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2p L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pulse}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=gate}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=36 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=BL}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=36 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=BLB}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VDDP}
