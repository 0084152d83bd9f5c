.subckt rowdec AQ0 AQ1 AQ2 AQ3 WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* address complements
xab0 AQ0 ab0 VDDP VSS inv
xab1 AQ1 ab1 VDDP VSS inv
xab2 AQ2 ab2 VDDP VSS inv
xab3 AQ3 ab3 VDDP VSS inv

* predecode, low pair AQ1 AQ0 and high pair AQ3 AQ2
xpln0 ab1 ab0 plb0 VDDP VSS nand2
xpl0 plb0 pl0 VDDP VSS inv
xpln1 ab1 AQ0 plb1 VDDP VSS nand2
xpl1 plb1 pl1 VDDP VSS inv
xpln2 AQ1 ab0 plb2 VDDP VSS nand2
xpl2 plb2 pl2 VDDP VSS inv
xpln3 AQ1 AQ0 plb3 VDDP VSS nand2
xpl3 plb3 pl3 VDDP VSS inv
xphn0 ab3 ab2 phb0 VDDP VSS nand2
xph0 phb0 ph0 VDDP VSS inv
xphn1 ab3 AQ2 phb1 VDDP VSS nand2
xph1 phb1 ph1 VDDP VSS inv
xphn2 AQ3 ab2 phb2 VDDP VSS nand2
xph2 phb2 ph2 VDDP VSS inv
xphn3 AQ3 AQ2 phb3 VDDP VSS nand2
xph3 phb3 ph3 VDDP VSS inv

* row gates and drivers, WLEN last to arrive so it sits nearest the output
xg0 WLEN ph0 pl0 wlb0 VDDP VSS nand3
xd0 wlb0 WL0 VDDP VSS wl_driver
xg1 WLEN ph0 pl1 wlb1 VDDP VSS nand3
xd1 wlb1 WL1 VDDP VSS wl_driver
xg2 WLEN ph0 pl2 wlb2 VDDP VSS nand3
xd2 wlb2 WL2 VDDP VSS wl_driver
xg3 WLEN ph0 pl3 wlb3 VDDP VSS nand3
xd3 wlb3 WL3 VDDP VSS wl_driver
xg4 WLEN ph1 pl0 wlb4 VDDP VSS nand3
xd4 wlb4 WL4 VDDP VSS wl_driver
xg5 WLEN ph1 pl1 wlb5 VDDP VSS nand3
xd5 wlb5 WL5 VDDP VSS wl_driver
xg6 WLEN ph1 pl2 wlb6 VDDP VSS nand3
xd6 wlb6 WL6 VDDP VSS wl_driver
xg7 WLEN ph1 pl3 wlb7 VDDP VSS nand3
xd7 wlb7 WL7 VDDP VSS wl_driver
xg8 WLEN ph2 pl0 wlb8 VDDP VSS nand3
xd8 wlb8 WL8 VDDP VSS wl_driver
xg9 WLEN ph2 pl1 wlb9 VDDP VSS nand3
xd9 wlb9 WL9 VDDP VSS wl_driver
xg10 WLEN ph2 pl2 wlb10 VDDP VSS nand3
xd10 wlb10 WL10 VDDP VSS wl_driver
xg11 WLEN ph2 pl3 wlb11 VDDP VSS nand3
xd11 wlb11 WL11 VDDP VSS wl_driver
xg12 WLEN ph3 pl0 wlb12 VDDP VSS nand3
xd12 wlb12 WL12 VDDP VSS wl_driver
xg13 WLEN ph3 pl1 wlb13 VDDP VSS nand3
xd13 wlb13 WL13 VDDP VSS wl_driver
xg14 WLEN ph3 pl2 wlb14 VDDP VSS nand3
xd14 wlb14 WL14 VDDP VSS wl_driver
xg15 WLEN ph3 pl3 wlb15 VDDP VSS nand3
xd15 wlb15 WL15 VDDP VSS wl_driver

* clamps, gate on the always-on rail
xc0 CLAMP WL0 VSS wl_clamp
xc1 CLAMP WL1 VSS wl_clamp
xc2 CLAMP WL2 VSS wl_clamp
xc3 CLAMP WL3 VSS wl_clamp
xc4 CLAMP WL4 VSS wl_clamp
xc5 CLAMP WL5 VSS wl_clamp
xc6 CLAMP WL6 VSS wl_clamp
xc7 CLAMP WL7 VSS wl_clamp
xc8 CLAMP WL8 VSS wl_clamp
xc9 CLAMP WL9 VSS wl_clamp
xc10 CLAMP WL10 VSS wl_clamp
xc11 CLAMP WL11 VSS wl_clamp
xc12 CLAMP WL12 VSS wl_clamp
xc13 CLAMP WL13 VSS wl_clamp
xc14 CLAMP WL14 VSS wl_clamp
xc15 CLAMP WL15 VSS wl_clamp
.ends
