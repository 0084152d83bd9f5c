v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide, the refill current of the cap flows through it} 60 -60 0 0 0.2 0.2 {}
T {weak hold at VDDP while disconnected} 660 -60 0 0 0.2 0.2 {}
T {15 x 15 um stacked pair, 0.92 pF, ctop on the shielded middle plate} 960 -60 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -960 0 0 {name=p1 lab=MEN}
C {ipin.sym} -1200 -920 0 0 {name=p2 lab=MENB}
C {iopin.sym} -1200 -880 0 0 {name=p3 lab=BL}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MEN}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=ctop}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=36 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=ctop}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=MENB}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=BL}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=MEN}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=ctop}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VDDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 2 0 {name=l13 lab=ctop}
C {lab_pin.sym} 900 30 2 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_2 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1200 30 2 0 {name=l16 lab=ctop}
