* nutsa_macro

.subckt nutsa_macro CLK A0 A1 A2 A3 CEN WEN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS

* control and timing
XTIME CLK CENL WENL WENLB CLKI WLEN PCHB WE SAE DCLK VDD VDDA VSS nutsa_timing

* input latches
XLA0 A0 CLKI AL0 AL0B VDD VSS nutsa_inlatch
XLA1 A1 CLKI AL1 AL1B VDD VSS nutsa_inlatch
XLA2 A2 CLKI AL2 AL2B VDD VSS nutsa_inlatch
XLA3 A3 CLKI AL3 AL3B VDD VSS nutsa_inlatch
XLCEN CEN CLKI CENL CENLB VDD VSS nutsa_inlatch
XLWEN WEN CLKI WENL WENLB VDD VSS nutsa_inlatch
XLD0 D0 CLKI DL0 DLB0 VDD VSS nutsa_inlatch
XLD1 D1 CLKI DL1 DLB1 VDD VSS nutsa_inlatch
XLD2 D2 CLKI DL2 DLB2 VDD VSS nutsa_inlatch
XLD3 D3 CLKI DL3 DLB3 VDD VSS nutsa_inlatch
XLD4 D4 CLKI DL4 DLB4 VDD VSS nutsa_inlatch
XLD5 D5 CLKI DL5 DLB5 VDD VSS nutsa_inlatch
XLD6 D6 CLKI DL6 DLB6 VDD VSS nutsa_inlatch
XLD7 D7 CLKI DL7 DLB7 VDD VSS nutsa_inlatch
XLD8 D8 CLKI DL8 DLB8 VDD VSS nutsa_inlatch
XLD9 D9 CLKI DL9 DLB9 VDD VSS nutsa_inlatch
XLD10 D10 CLKI DL10 DLB10 VDD VSS nutsa_inlatch
XLD11 D11 CLKI DL11 DLB11 VDD VSS nutsa_inlatch
XLD12 D12 CLKI DL12 DLB12 VDD VSS nutsa_inlatch
XLD13 D13 CLKI DL13 DLB13 VDD VSS nutsa_inlatch
XLD14 D14 CLKI DL14 DLB14 VDD VSS nutsa_inlatch
XLD15 D15 CLKI DL15 DLB15 VDD VSS nutsa_inlatch

* rows
XROW AL0 AL0B AL1 AL1B AL2 AL2B AL3 AL3B WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDA VSS nutsa_rowdec

* wordline wire, 45 um of Metal1 across the array
XWLW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS nutsa_wlwire

* columns
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL0 SAE SO0 SOB0 BL0 BLB0 VDD VSS nutsa_column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL1 SAE SO1 SOB1 BL1 BLB1 VDD VSS nutsa_column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL2 SAE SO2 SOB2 BL2 BLB2 VDD VSS nutsa_column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL3 SAE SO3 SOB3 BL3 BLB3 VDD VSS nutsa_column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL4 SAE SO4 SOB4 BL4 BLB4 VDD VSS nutsa_column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL5 SAE SO5 SOB5 BL5 BLB5 VDD VSS nutsa_column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL6 SAE SO6 SOB6 BL6 BLB6 VDD VSS nutsa_column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL7 SAE SO7 SOB7 BL7 BLB7 VDD VSS nutsa_column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL8 SAE SO8 SOB8 BL8 BLB8 VDD VSS nutsa_column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL9 SAE SO9 SOB9 BL9 BLB9 VDD VSS nutsa_column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL10 SAE SO10 SOB10 BL10 BLB10 VDD VSS nutsa_column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL11 SAE SO11 SOB11 BL11 BLB11 VDD VSS nutsa_column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL12 SAE SO12 SOB12 BL12 BLB12 VDD VSS nutsa_column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL13 SAE SO13 SOB13 BL13 BLB13 VDD VSS nutsa_column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL14 SAE SO14 SOB14 BL14 BLB14 VDD VSS nutsa_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DL15 SAE SO15 SOB15 BL15 BLB15 VDD VSS nutsa_column

* output latches
XQ0 SO0 SOB0 DCLK Q0 VDD VSS nutsa_outlatch
XQ1 SO1 SOB1 DCLK Q1 VDD VSS nutsa_outlatch
XQ2 SO2 SOB2 DCLK Q2 VDD VSS nutsa_outlatch
XQ3 SO3 SOB3 DCLK Q3 VDD VSS nutsa_outlatch
XQ4 SO4 SOB4 DCLK Q4 VDD VSS nutsa_outlatch
XQ5 SO5 SOB5 DCLK Q5 VDD VSS nutsa_outlatch
XQ6 SO6 SOB6 DCLK Q6 VDD VSS nutsa_outlatch
XQ7 SO7 SOB7 DCLK Q7 VDD VSS nutsa_outlatch
XQ8 SO8 SOB8 DCLK Q8 VDD VSS nutsa_outlatch
XQ9 SO9 SOB9 DCLK Q9 VDD VSS nutsa_outlatch
XQ10 SO10 SOB10 DCLK Q10 VDD VSS nutsa_outlatch
XQ11 SO11 SOB11 DCLK Q11 VDD VSS nutsa_outlatch
XQ12 SO12 SOB12 DCLK Q12 VDD VSS nutsa_outlatch
XQ13 SO13 SOB13 DCLK Q13 VDD VSS nutsa_outlatch
XQ14 SO14 SOB14 DCLK Q14 VDD VSS nutsa_outlatch
XQ15 SO15 SOB15 DCLK Q15 VDD VSS nutsa_outlatch

.ends nutsa_macro
