* ---------------------------------------------------------------------------
* gibfold_slice.spice: one fine comparator with its trim DAC
* ---------------------------------------------------------------------------

.subckt gibfold_slice VDD VSS INP INN CLK Q QB CODE0 CODE1 CODE2 CODE3 CODE4 VBT VBC
xtrim VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 INP INN VBT gibfold_trimdac
xcomp VDD VSS INP INN CLK Q QB VBC gibfold_comparator
.ends gibfold_slice
