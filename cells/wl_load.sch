v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica word-line load, 2 fF, smallest MIM, still over 0.2 V of split at SAE} 0 -120 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
