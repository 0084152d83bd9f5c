v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising EN passes only long devices, L 4 um, READY about 16 ns after EN at ss_cold} 0 -200 0 0 0.2 0.2 {}
T {falling EN passes the short ones, so the line clears in under 1 ns} 0 -160 0 0 0.2 0.2 {}
T {READY is EN and the delayed EN, so it falls with EN at once} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -600 -360 0 0 {name=p2 lab=READY}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND0 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPD0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=d0}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPD1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MND2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=d3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPD3 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 280 230 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 540 230 0 0 {name=l35 lab=x1}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=rb}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=d3}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=rb}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=READY}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=rb}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MP1 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=READY}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=VDD}
