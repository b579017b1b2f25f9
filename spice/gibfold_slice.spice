* ---------------------------------------------------------------------------
* gibfold_slice.spice: one fine comparator with its trim DAC
* ---------------------------------------------------------------------------

.subckt gibfold_slice VDD VSS INP INN CLK Q QB CODE0 CODE1 CODE2 CODE3 CODE4 VBT VBC
xtrim VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 INP INN VBT gibfold_trimdac
xcomp VDD VSS INP INN CLK Q QB VBC gibfold_comparator

* Wire load estimates inside the 35 um slice, at 0.15 fF/um: bias stubs from
* the lines along the row, and the links from the DAC to the comparator
cwvbt  VBT  VSS  4.5f  $ 30 um
cwvbc  VBC  VSS  4.5f  $ 30 um
cwinp  INP  VSS  3f    $ 20 um
cwinn  INN  VSS  3f    $ 20 um
.ends gibfold_slice
