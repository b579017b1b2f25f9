* ---------------------------------------------------------------------------
* gibfold_analog.spice: the converter's analog part, pins to comparator bits
* ---------------------------------------------------------------------------

.subckt gibfold_analog VDD VSS INP INN VREFP VREFN CLK
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 MSB_HI MSB_LO CLK_BUF

* Front end
xfront VDD VSS INP INN VREFP VREFN
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ HIP HIN LOP LON VBT0 VBT1 VBT2 VBC gibfold_frontend

* Clock
xclock VDD VSS CLK CLK_BUF gibfold_clock_driver

* Fine slices, trim unit scaled by interpolation position k mod 4
xslice0  VDD VSS S0P S0N CLK_BUF C0 CB0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBT0 VBC gibfold_slice
xslice1  VDD VSS S1P S1N CLK_BUF C1 CB1 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 VBT1 VBC gibfold_slice
xslice2  VDD VSS S2P S2N CLK_BUF C2 CB2 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 VBT2 VBC gibfold_slice
xslice3  VDD VSS S3P S3N CLK_BUF C3 CB3 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 VBT1 VBC gibfold_slice
xslice4  VDD VSS S4P S4N CLK_BUF C4 CB4 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 VBT0 VBC gibfold_slice
xslice5  VDD VSS S5P S5N CLK_BUF C5 CB5 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 VBT1 VBC gibfold_slice
xslice6  VDD VSS S6P S6N CLK_BUF C6 CB6 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 VBT2 VBC gibfold_slice
xslice7  VDD VSS S7P S7N CLK_BUF C7 CB7 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 VBT1 VBC gibfold_slice
xslice8  VDD VSS S8P S8N CLK_BUF C8 CB8 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 VBT0 VBC gibfold_slice
xslice9  VDD VSS S9P S9N CLK_BUF C9 CB9 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 VBT1 VBC gibfold_slice
xslice10 VDD VSS S10P S10N CLK_BUF C10 CB10 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 VBT2 VBC gibfold_slice
xslice11 VDD VSS S11P S11N CLK_BUF C11 CB11 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 VBT1 VBC gibfold_slice
xslice12 VDD VSS S12P S12N CLK_BUF C12 CB12 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 VBT0 VBC gibfold_slice
xslice13 VDD VSS S13P S13N CLK_BUF C13 CB13 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 VBT1 VBC gibfold_slice
xslice14 VDD VSS S14P S14N CLK_BUF C14 CB14 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 VBT2 VBC gibfold_slice
xslice15 VDD VSS S15P S15N CLK_BUF C15 CB15 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 VBT1 VBC gibfold_slice

* Coarse comparators, each with a trim DAC held at mid code (16) so that its
* input node carries the same current and load as a fine comparator's
xmsbhi    VDD VSS HIP HIN CLK_BUF MSB_HI VBC gibfold_msb_comparator
xmsblo    VDD VSS LOP LON CLK_BUF MSB_LO VBC gibfold_msb_comparator
xdummyhi  VDD VSS VSS VSS VSS VSS VDD HIP HIN VBT0 gibfold_trimdac
xdummylo  VDD VSS VSS VSS VSS VSS VDD LOP LON VBT0 gibfold_trimdac

* ---------------------------------------------------------------------------
* Wire load estimates
* ---------------------------------------------------------------------------

* Floorplan: one row of 18 comparator cells at a 35 um pitch (630 um), MSB_LO
* at the left end, slices 0 to 15 in order, MSB_HI at the right end. The
* clock driver and the encoder sit below the middle of the row, 80 um from
* it, and the bias cell 200 um from its end. Wires are taken at 0.15 fF/um.
* Each line is lumped on its net, because no wire resistance is modelled.

* Clock, 80 um up from the driver, 630 um along the row, 80 um to the encoder
cwclk     CLK_BUF  VSS  118.5f  $ 790 um

* Bias lines from the bias cell along the whole row
cwvbt0    VBT0     VSS  124.5f  $ 830 um
cwvbt1    VBT1     VSS  124.5f  $ 830 um
cwvbt2    VBT2     VSS  124.5f  $ 830 um
cwvbc     VBC      VSS  124.5f  $ 830 um

* Links from the dummy DACs to the coarse comparators, as in a slice
cwhip     HIP      VSS  3f      $ 20 um
cwhin     HIN      VSS  3f      $ 20 um
cwlop     LOP      VSS  3f      $ 20 um
cwlon     LON      VSS  3f      $ 20 um

* Comparator outputs to the encoder
cwmsblo   MSB_LO   VSS   57f    $ 380 um
cwc0      C0       VSS   51f    $ 340 um
cwc1      C1       VSS   46.5f  $ 310 um
cwc2      C2       VSS   40.5f  $ 270 um
cwc3      C3       VSS   36f    $ 240 um
cwc4      C4       VSS   30f    $ 200 um
cwc5      C5       VSS   25.5f  $ 170 um
cwc6      C6       VSS   19.5f  $ 130 um
cwc7      C7       VSS   15f    $ 100 um
cwc8      C8       VSS   15f    $ 100 um
cwc9      C9       VSS   19.5f  $ 130 um
cwc10     C10      VSS   25.5f  $ 170 um
cwc11     C11      VSS   30f    $ 200 um
cwc12     C12      VSS   36f    $ 240 um
cwc13     C13      VSS   40.5f  $ 270 um
cwc14     C14      VSS   46.5f  $ 310 um
cwc15     C15      VSS   51f    $ 340 um
cwmsbhi   MSB_HI   VSS   57f    $ 380 um
.ends gibfold_analog
