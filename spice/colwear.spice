.subckt colwear VDD VSS EN READY CLK A0 A1 A2 A3 WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM MCAP MON0 MON1 MON2 MON3 MON4 MON5 MON6 MON7 MON8 MON9 MON10 MON11 MON12 MON13 MON14 MON15

xaon EN aen READY clamp vddp VDD VSS aon
xctl CLK A0 A1 A2 A3 WE TM MCAP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY aq0 aq1 aq2 aq3 wlen preb wen sae tmen men aen dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vddp VSS control
xdec aq0 aq1 aq2 aq3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp VSS rowdec

* columns
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq0 tmen men Q0 MON0 VDD vddp VSS column
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq1 tmen men Q1 MON1 VDD vddp VSS column
xc2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq2 tmen men Q2 MON2 VDD vddp VSS column
xc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq3 tmen men Q3 MON3 VDD vddp VSS column
xc4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq4 tmen men Q4 MON4 VDD vddp VSS column
xc5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq5 tmen men Q5 MON5 VDD vddp VSS column
xc6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq6 tmen men Q6 MON6 VDD vddp VSS column
xc7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq7 tmen men Q7 MON7 VDD vddp VSS column
xc8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq8 tmen men Q8 MON8 VDD vddp VSS column
xc9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq9 tmen men Q9 MON9 VDD vddp VSS column
xc10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq10 tmen men Q10 MON10 VDD vddp VSS column
xc11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq11 tmen men Q11 MON11 VDD vddp VSS column
xc12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq12 tmen men Q12 MON12 VDD vddp VSS column
xc13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq13 tmen men Q13 MON13 VDD vddp VSS column
xc14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq14 tmen men Q14 MON14 VDD vddp VSS column
xc15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 preb wen sae dq15 tmen men Q15 MON15 VDD vddp VSS column

* word lines: poly strapped in metal 1 across 16 columns of 5 um, 80 um at 0.15 fF/um
cwwl0 wl0 VSS 12f
cwwl1 wl1 VSS 12f
cwwl2 wl2 VSS 12f
cwwl3 wl3 VSS 12f
cwwl4 wl4 VSS 12f
cwwl5 wl5 VSS 12f
cwwl6 wl6 VSS 12f
cwwl7 wl7 VSS 12f
cwwl8 wl8 VSS 12f
cwwl9 wl9 VSS 12f
cwwl10 wl10 VSS 12f
cwwl11 wl11 VSS 12f
cwwl12 wl12 VSS 12f
cwwl13 wl13 VSS 12f
cwwl14 wl14 VSS 12f
cwwl15 wl15 VSS 12f

* control nets: metal 3 along the periphery, 90 um at 0.15 fF/um
cwpreb preb VSS 14f
cwwen wen VSS 14f
cwsae sae VSS 14f
cwtmen tmen VSS 14f
cwmen men VSS 14f
.ends colwear
