v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data inverter} 60 -50 0 0 0.2 0.2 {}
T {enable inverter} 860 -50 0 0 0.2 0.2 {}
T {enable on the bitline side, off leaves one junction} 60 150 0 0 0.2 0.2 {}
T {pull-down stack, flips a cell in 0.5 ns at fs_cold} 460 150 0 0 0.2 0.2 {}
T {pull-up enable} 60 350 0 0 0.2 0.2 {}
T {keeper, holds the high bitline} 460 350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=WEN}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=BL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=BLB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=DB}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=D}
C {lab_pin.sym} 420 -30 2 0 {name=l6 lab=DB}
C {lab_pin.sym} 420 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=WEN}
C {lab_pin.sym} 820 -30 2 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 820 30 2 0 {name=l11 lab=WENB}
C {lab_pin.sym} 820 0 2 0 {name=l12 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=WEN}
C {lab_pin.sym} 1220 -30 2 0 {name=l14 lab=WENB}
C {lab_pin.sym} 1220 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=WEN}
C {lab_pin.sym} 20 170 2 0 {name=l18 lab=BL}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=NBL}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l21 lab=DB}
C {lab_pin.sym} 420 170 2 0 {name=l22 lab=NBL}
C {lab_pin.sym} 420 230 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l25 lab=WEN}
C {lab_pin.sym} 820 170 2 0 {name=l26 lab=BLB}
C {lab_pin.sym} 820 230 2 0 {name=l27 lab=NBLB}
C {lab_pin.sym} 820 200 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1220 170 2 0 {name=l30 lab=NBLB}
C {lab_pin.sym} 1220 230 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=WENB}
C {lab_pin.sym} 20 370 2 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 20 430 2 0 {name=l35 lab=PBL}
C {lab_pin.sym} 20 400 2 0 {name=l36 lab=VDDP}
C {lab_pin.sym} 380 400 0 0 {name=l37 lab=BLB}
C {lab_pin.sym} 420 370 2 0 {name=l38 lab=PBL}
C {lab_pin.sym} 420 430 2 0 {name=l39 lab=BL}
C {lab_pin.sym} 420 400 2 0 {name=l40 lab=VDDP}
C {lab_pin.sym} 780 400 0 0 {name=l41 lab=WENB}
C {lab_pin.sym} 820 370 2 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 820 430 2 0 {name=l43 lab=PBLB}
C {lab_pin.sym} 820 400 2 0 {name=l44 lab=VDDP}
C {lab_pin.sym} 1180 400 0 0 {name=l45 lab=BL}
C {lab_pin.sym} 1220 370 2 0 {name=l46 lab=PBLB}
C {lab_pin.sym} 1220 430 2 0 {name=l47 lab=BLB}
C {lab_pin.sym} 1220 400 2 0 {name=l48 lab=VDDP}
