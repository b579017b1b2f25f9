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

* Coarse comparators
xmsbhi VDD VSS HIP HIN CLK_BUF MSB_HI gibfold_msb_comparator
xmsblo VDD VSS LOP LON CLK_BUF MSB_LO gibfold_msb_comparator
.ends gibfold_analog
