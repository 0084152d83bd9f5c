.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN SAE D TMEN MEN Q MON VDD VDDP VSS

* cells, word 0 nearest the periphery
xr0 bl blb WL0 VDD VSS bitcell
xr1 bl blb WL1 VDD VSS bitcell
xr2 bl blb WL2 VDD VSS bitcell
xr3 bl blb WL3 VDD VSS bitcell
xr4 bl blb WL4 VDD VSS bitcell
xr5 bl blb WL5 VDD VSS bitcell
xr6 bl blb WL6 VDD VSS bitcell
xr7 bl blb WL7 VDD VSS bitcell
xr8 bl blb WL8 VDD VSS bitcell
xr9 bl blb WL9 VDD VSS bitcell
xr10 bl blb WL10 VDD VSS bitcell
xr11 bl blb WL11 VDD VSS bitcell
xr12 bl blb WL12 VDD VSS bitcell
xr13 bl blb WL13 VDD VSS bitcell
xr14 bl blb WL14 VDD VSS bitcell
xr15 bl blb WL15 VDD VSS bitcell

* test-mode mask, D is registered with TM
xdi D db VDDP VSS inv
xtn TMEN D tenb VDDP VSS nand2
xte tenb ten VDDP VSS inv4
xid TMEN db idleb VDDP VSS nand2
xmn MEN D menn VDDP VSS nand2
xme menn menc VDDP VSS inv4
xmb1 menn mb1 VDDP VSS inv4
xmb2 mb1 mencb VDDP VSS inv16

* array precharge stays on in an idle column during test mode
xpre PREB idleb bl blb VDDP VSS precharge
xwd WEN D bl blb VDDP VSS write_driver
xsa SAE bl blb Q VDDP VSS WEN sense_amp

* monitor on m and mb, behind switches that close in an enabled column
xms ten tenb bl m VDDP VSS monitor_switch
xmsb ten tenb blb mb VDDP VSS monitor_switch
xmc menc mencb m VDDP VSS monitor_cap
xmcb menc mencb mb VDDP VSS monitor_cap
xls m mb s VDDP VSS ten level_sensor
xos s ten pulseb VDDP VSS one_shot
xrf pulseb m mb VDDP VSS refill

* divider counts sensor edges, so a re-fired pulse is not counted
xd0 s ten m0 VDDP VSS tff
xd1 m0 ten m1 VDDP VSS tff
xd2 m1 ten m2 VDDP VSS tff
xd3 m2 ten MON VDDP VSS tff
.ends column
