.subckt aon EN AEN READY CLAMP VDDP VDD VSS

* header and its driver
xhd EN hg VDD VSS header_driver
xh hg VDD VDDP header

* wake timer
xwt EN READY VDD VSS wake_timer

* word-line clamp, released once READY and the access enable are both up
xcl READY AEN CLAMP VDD VSS nand2
.ends
