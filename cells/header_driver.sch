v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper of four into about 150 fF of header gate} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -600 -360 0 0 {name=p2 lab=G}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP2 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN3 L=0.15 W=6.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=G}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP3 L=0.15 W=13.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=G}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
