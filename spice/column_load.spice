* input capacitance of one column at tt, from benches/block/column_inputs.sp, rounded up
.subckt column_load WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB WEN SAE D TMEN MEN VSS
cwl0 WL0 VSS 1.7f
cwl1 WL1 VSS 1.7f
cwl2 WL2 VSS 1.7f
cwl3 WL3 VSS 1.7f
cwl4 WL4 VSS 1.7f
cwl5 WL5 VSS 1.7f
cwl6 WL6 VSS 1.7f
cwl7 WL7 VSS 1.7f
cwl8 WL8 VSS 1.7f
cwl9 WL9 VSS 1.7f
cwl10 WL10 VSS 1.7f
cwl11 WL11 VSS 1.7f
cwl12 WL12 VSS 1.7f
cwl13 WL13 VSS 1.7f
cwl14 WL14 VSS 1.7f
cwl15 WL15 VSS 1.7f
cpreb PREB VSS 2.3f
cwen WEN VSS 4.8f
csae SAE VSS 10.7f
cd D VSS 9.5f
ctmen TMEN VSS 3.8f
cmen MEN VSS 1.5f
.ends column_load
