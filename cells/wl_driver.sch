v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sized for 130 fF of word line} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {opin.sym} -600 -360 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
