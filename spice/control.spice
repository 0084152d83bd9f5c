.subckt control CLK A0 A1 A2 A3 WE TM MCAP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY AQ0 AQ1 AQ2 AQ3 WLEN PREB WEN SAE TMEN MEN AEN DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDP VSS

* clock, both phases shared by every flop
xc1 CLK clkb VDDP VSS inv
xc2 clkb ck VDDP VSS inv4
xc3 clkb clkd VDDP VSS inv
xc4 clkd ckb VDDP VSS inv4

* address, held while the registered TM is high
xam0 A0 AQ0 tmq am0 VDDP VSS mux2
xaq0 am0 ck ckb VDDP AQ0 aqb0 VDDP VSS dffr
xam1 A1 AQ1 tmq am1 VDDP VSS mux2
xaq1 am1 ck ckb VDDP AQ1 aqb1 VDDP VSS dffr
xam2 A2 AQ2 tmq am2 VDDP VSS mux2
xaq2 am2 ck ckb VDDP AQ2 aqb2 VDDP VSS dffr
xam3 A3 AQ3 tmq am3 VDDP VSS mux2
xaq3 am3 ck ckb VDDP AQ3 aqb3 VDDP VSS dffr

* write data and test-mode mask, clocked only when WE or TM is up at the edge
xdgo WE TM wetmb VDDP VSS nor2
xdgi wetmb wetm VDDP VSS inv
xdgl wetm ck ckb wel VDDP VSS dlatch
xdgn ckb wel dclk VDDP VSS nor2
xdgb dclk dckb VDDP VSS inv4
xdgk dclk dclkb VDDP VSS inv
xdgc dclkb dck VDDP VSS inv4
xdq0 D0 dck dckb VDDP DQ0 dqb0 VDDP VSS dffr
xdq1 D1 dck dckb VDDP DQ1 dqb1 VDDP VSS dffr
xdq2 D2 dck dckb VDDP DQ2 dqb2 VDDP VSS dffr
xdq3 D3 dck dckb VDDP DQ3 dqb3 VDDP VSS dffr
xdq4 D4 dck dckb VDDP DQ4 dqb4 VDDP VSS dffr
xdq5 D5 dck dckb VDDP DQ5 dqb5 VDDP VSS dffr
xdq6 D6 dck dckb VDDP DQ6 dqb6 VDDP VSS dffr
xdq7 D7 dck dckb VDDP DQ7 dqb7 VDDP VSS dffr
xdq8 D8 dck dckb VDDP DQ8 dqb8 VDDP VSS dffr
xdq9 D9 dck dckb VDDP DQ9 dqb9 VDDP VSS dffr
xdq10 D10 dck dckb VDDP DQ10 dqb10 VDDP VSS dffr
xdq11 D11 dck dckb VDDP DQ11 dqb11 VDDP VSS dffr
xdq12 D12 dck dckb VDDP DQ12 dqb12 VDDP VSS dffr
xdq13 D13 dck dckb VDDP DQ13 dqb13 VDDP VSS dffr
xdq14 D14 dck dckb VDDP DQ14 dqb14 VDDP VSS dffr
xdq15 D15 dck dckb VDDP DQ15 dqb15 VDDP VSS dffr

* mode and access enable, cleared while READY is low
xweq WE ck ckb READY weq weqb VDDP VSS dffr
xtmq TM ck ckb READY tmq tmqb VDDP VSS dffr
xmcq MCAP ck ckb READY mcapq mcapqb VDDP VSS dffr
xaen READY ck ckb READY AEN aenb VDDP VSS dffr
xtmp tmq ck ckb READY tmp tmpb VDDP VSS dffr

* Previous TM once more, sampled on the falling clock. It is already low at the rising edge after the
* precharge-only cycle, so PREB rises straight from the clock there. Only PREB uses it, as WLEN would race it.
xtmf tmq ckb ck READY tmf tmfb VDDP VSS dffr

* test mode and monitor switch
xtmn tmq AEN tmenb VDDP VSS nand2
xtm1 tmenb tm1 VDDP VSS inv
xtm2 tm1 tm2 VDDP VSS inv4
xtme tm2 TMEN VDDP VSS inv16
xmnn TMEN mcapq menn VDDP VSS nand2
xme1 menn me1 VDDP VSS inv
xme2 me1 me2 VDDP VSS inv4
xmen me2 MEN VDDP VSS inv16

* replica of the address path
* The replica flop loads a 1 and is cleared while CLK is low, except in test mode where it stays set and
* keeps WLEN up. Its QB falls one inverter after a real address bit settles, which is the WLEN margin.
xrep VDDP ck ckb TMEN repq repqb VDDP VSS dff_rep
xr1 repqb rep1 VDDP VSS inv
xr2 VDDP rep1 rep2 VDDP VSS nand2
xr3 rep2 repd VDDP VSS inv

* replica loads, as on AQ, its complement and a predecode line
xlq0 repqb VSS lq0 VDDP VSS nand2
xlq1 VSS repqb lq1 VDDP VSS nand2
xlc0 VSS rep1 lc0 VDDP VSS nand2
xlp0 VSS VSS repd lp0 VDDP VSS nand3
xlp1 VSS VSS repd lp1 VDDP VSS nand3
xlp2 VSS VSS repd lp2 VDDP VSS nand3

* word-line enable, ended early by a read's sense enable
xok tmqb tmp okn VDDP VSS nand2
xokb okn okb VDDP VSS inv
xokw okb sa1 okw VDDP VSS nor2
xwlg repd AEN okw wlenb VDDP VSS nand3
xwle wlenb WLEN VDDP VSS inv4

* replica word line
xwrg WLEN VDDP VDDP wrb VDDP VSS nand3
xwrd wrb wlrep VDDP VSS wl_driver
xwrc wlrep VSS wl_load

* precharge, released from the clock edge and held off until the replica word line is low
xpc ck AEN tmfb pclk VDDP VSS nand3
xpw wlrep wlrepb VDDP VSS inv_low
xpg pclk tmenb wlrepb preon VDDP VSS nand3
xpb1 preon prebb VDDP VSS inv4
xpb2 prebb PREB VDDP VSS inv16

* write enable, normal access only
xnt tmq tmp normal VDDP VSS nor2
xwg WLEN weq normal wenn VDDP VSS nand3
xwen wenn WEN VDDP VSS inv4

* sense enable, normal read once the replica word line is up
* latched until the replica clears after CLK falls, since the word line it ends also ends saen;
* a latch cleared by CLK itself let WLEN pulse before the replica fell
xnti normal normalb VDDP VSS inv
xrd weq normalb read VDDP VSS nor2
xsg wlrep WLEN read saen VDDP VSS nand3
xsl1 saen sab sa1 VDDP VSS nand2
xsl2 repd AEN sa1 sab VDDP VSS nand3
xsa2 sa1 sa2 VDDP VSS inv4
xsae sa2 SAE VDDP VSS inv16
.ends
