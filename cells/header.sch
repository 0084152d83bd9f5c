v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {high Vt for the off leakage} 0 -160 0 0 0.2 0.2 {}
T {80 um: VDDP within 5 % in under 2 ns at ss_cold into 3 pF, 2 % drop at 0.5 mA} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=G}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDDP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=80 nf=16 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
