v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low vt puts the falling trip near 0.6 VDD, 8/0.5 for 3 mV sigma} 60 -60 0 0 0.2 0.2 {}
T {pull-down stack sets the trip against the pMOS} 360 -60 0 0 0.2 0.2 {}
T {feedback, hysteresis and regeneration} 960 -60 0 0 0.2 0.2 {}
T {strong n, switches early on the slow trip node} 1260 -60 0 0 0.2 0.2 {}
T {drives the one-shot and the first divider} 1260 240 0 0 0.2 0.2 {}
T {two half stacks in opposite order, so BL and BLB see the same NAND input} 1800 240 0 0 0.2 0.2 {}
T {footer, no crowbar on accesses} 2460 -60 0 0 0.2 0.2 {}
T {trip nodes high while off} 2760 -60 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -960 0 0 {name=p1 lab=BL}
C {iopin.sym} -1200 -920 0 0 {name=p2 lab=BLB}
C {opin.sym} -1200 -880 0 0 {name=p3 lab=S}
C {iopin.sym} -1200 -840 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -1200 -800 0 0 {name=p5 lab=VSS}
C {ipin.sym} -1200 -760 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Ma1 L=0.5 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=trip_a}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Ma2 L=0.5 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=trip_a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=lower_a}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Ma3 L=0.5 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=lower_a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=foot_a}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Ma4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=trip_a}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=lower_a}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Ma5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=trip_a}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=full_a}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Ma5n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=full_a}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=trip_a}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mb1 L=0.5 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=BLB}
C {lab_pin.sym} 1820 30 2 0 {name=l27 lab=trip_b}
C {lab_pin.sym} 1820 0 2 0 {name=l28 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mb2 L=0.5 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 lab=trip_b}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=BLB}
C {lab_pin.sym} 2120 30 2 0 {name=l31 lab=lower_b}
C {lab_pin.sym} 2120 0 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mb3 L=0.5 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l33 lab=lower_b}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=BLB}
C {lab_pin.sym} 20 330 2 0 {name=l35 lab=foot_b}
C {lab_pin.sym} 20 300 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mb4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=trip_b}
C {lab_pin.sym} 320 330 2 0 {name=l39 lab=lower_b}
C {lab_pin.sym} 320 300 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mb5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=trip_b}
C {lab_pin.sym} 620 330 2 0 {name=l43 lab=full_b}
C {lab_pin.sym} 620 300 2 0 {name=l44 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mb5n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l45 lab=full_b}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=trip_b}
C {lab_pin.sym} 920 330 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 2 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M6pa L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=full_a}
C {lab_pin.sym} 1220 330 2 0 {name=l51 lab=S}
C {lab_pin.sym} 1220 300 2 0 {name=l52 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M6pb L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=full_b}
C {lab_pin.sym} 1520 330 2 0 {name=l55 lab=S}
C {lab_pin.sym} 1520 300 2 0 {name=l56 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M6na L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=lM6nad lab=S}
C {lab_pin.sym} 1780 300 0 0 {name=lM6nag lab=full_a}
C {lab_pin.sym} 1820 330 2 0 {name=lM6nas lab=stack_a}
C {lab_pin.sym} 1820 300 2 0 {name=lM6nab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M6nb L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=lM6nbd lab=stack_a}
C {lab_pin.sym} 2080 300 0 0 {name=lM6nbg lab=full_b}
C {lab_pin.sym} 2120 330 2 0 {name=lM6nbs lab=VSS}
C {lab_pin.sym} 2120 300 2 0 {name=lM6nbb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M6nc L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 2 0 {name=lM6ncd lab=S}
C {lab_pin.sym} 2380 600 0 0 {name=lM6ncg lab=full_b}
C {lab_pin.sym} 2420 630 2 0 {name=lM6ncs lab=stack_b}
C {lab_pin.sym} 2420 600 2 0 {name=lM6ncb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M6nd L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 570 2 0 {name=lM6ndd lab=stack_b}
C {lab_pin.sym} 2680 600 0 0 {name=lM6ndg lab=full_a}
C {lab_pin.sym} 2720 630 2 0 {name=lM6nds lab=VSS}
C {lab_pin.sym} 2720 600 2 0 {name=lM6ndb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Maf L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 2 0 {name=lMafd lab=foot_a}
C {lab_pin.sym} 2380 0 0 0 {name=lMafg lab=EN}
C {lab_pin.sym} 2420 30 2 0 {name=lMafs lab=VSS}
C {lab_pin.sym} 2420 0 2 0 {name=lMafb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=Mbf L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 2 0 {name=lMbfd lab=foot_b}
C {lab_pin.sym} 2380 300 0 0 {name=lMbfg lab=EN}
C {lab_pin.sym} 2420 330 2 0 {name=lMbfs lab=VSS}
C {lab_pin.sym} 2420 300 2 0 {name=lMbfb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=Mau L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 2 0 {name=lMaud lab=VDDP}
C {lab_pin.sym} 2680 0 0 0 {name=lMaug lab=EN}
C {lab_pin.sym} 2720 30 2 0 {name=lMaus lab=trip_a}
C {lab_pin.sym} 2720 0 2 0 {name=lMaub lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=Mbu L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 2 0 {name=lMbud lab=VDDP}
C {lab_pin.sym} 2680 300 0 0 {name=lMbug lab=EN}
C {lab_pin.sym} 2720 330 2 0 {name=lMbus lab=trip_b}
C {lab_pin.sym} 2720 300 2 0 {name=lMbub lab=VDDP}
