* nutsa_macro

.subckt nutsa_macro CLK A0 A1 A2 A3 CEN WEN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BWEN0 BWEN1 BWEN2 BWEN3 BWEN4 BWEN5 BWEN6 BWEN7 BWEN8 BWEN9 BWEN10 BWEN11 BWEN12 BWEN13 BWEN14 BWEN15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS

* control and timing
XTIME CLK CEN WEN CENL WENL WENLB CLKI CLKD WLEN PCHB WE SAE DCLK VDD VDDA VSS nutsa_timing

* address and control latches
XLA0 A0 CLKI AL0 AL0B VDD VSS nutsa_inlatch
XLA1 A1 CLKI AL1 AL1B VDD VSS nutsa_inlatch
XLA2 A2 CLKI AL2 AL2B VDD VSS nutsa_inlatch
XLA3 A3 CLKI AL3 AL3B VDD VSS nutsa_inlatch
XLCEN CEN CLKI CENL CENLB VDD VSS nutsa_inlatch
XLWEN WEN CLKI WENL WENLB VDD VSS nutsa_inlatch

* data and mask latches, on the data clock
XLD0 D0 CLKD DL0 DLB0 VDD VSS nutsa_inlatch
XLD1 D1 CLKD DL1 DLB1 VDD VSS nutsa_inlatch
XLD2 D2 CLKD DL2 DLB2 VDD VSS nutsa_inlatch
XLD3 D3 CLKD DL3 DLB3 VDD VSS nutsa_inlatch
XLD4 D4 CLKD DL4 DLB4 VDD VSS nutsa_inlatch
XLD5 D5 CLKD DL5 DLB5 VDD VSS nutsa_inlatch
XLD6 D6 CLKD DL6 DLB6 VDD VSS nutsa_inlatch
XLD7 D7 CLKD DL7 DLB7 VDD VSS nutsa_inlatch
XLD8 D8 CLKD DL8 DLB8 VDD VSS nutsa_inlatch
XLD9 D9 CLKD DL9 DLB9 VDD VSS nutsa_inlatch
XLD10 D10 CLKD DL10 DLB10 VDD VSS nutsa_inlatch
XLD11 D11 CLKD DL11 DLB11 VDD VSS nutsa_inlatch
XLD12 D12 CLKD DL12 DLB12 VDD VSS nutsa_inlatch
XLD13 D13 CLKD DL13 DLB13 VDD VSS nutsa_inlatch
XLD14 D14 CLKD DL14 DLB14 VDD VSS nutsa_inlatch
XLD15 D15 CLKD DL15 DLB15 VDD VSS nutsa_inlatch

XLBW0 BWEN0 CLKD BWL0 BWLB0 VDD VSS nutsa_inlatch
XLBW1 BWEN1 CLKD BWL1 BWLB1 VDD VSS nutsa_inlatch
XLBW2 BWEN2 CLKD BWL2 BWLB2 VDD VSS nutsa_inlatch
XLBW3 BWEN3 CLKD BWL3 BWLB3 VDD VSS nutsa_inlatch
XLBW4 BWEN4 CLKD BWL4 BWLB4 VDD VSS nutsa_inlatch
XLBW5 BWEN5 CLKD BWL5 BWLB5 VDD VSS nutsa_inlatch
XLBW6 BWEN6 CLKD BWL6 BWLB6 VDD VSS nutsa_inlatch
XLBW7 BWEN7 CLKD BWL7 BWLB7 VDD VSS nutsa_inlatch
XLBW8 BWEN8 CLKD BWL8 BWLB8 VDD VSS nutsa_inlatch
XLBW9 BWEN9 CLKD BWL9 BWLB9 VDD VSS nutsa_inlatch
XLBW10 BWEN10 CLKD BWL10 BWLB10 VDD VSS nutsa_inlatch
XLBW11 BWEN11 CLKD BWL11 BWLB11 VDD VSS nutsa_inlatch
XLBW12 BWEN12 CLKD BWL12 BWLB12 VDD VSS nutsa_inlatch
XLBW13 BWEN13 CLKD BWL13 BWLB13 VDD VSS nutsa_inlatch
XLBW14 BWEN14 CLKD BWL14 BWLB14 VDD VSS nutsa_inlatch
XLBW15 BWEN15 CLKD BWL15 BWLB15 VDD VSS nutsa_inlatch

* mask gates, DT and DC both low on a masked bit
XMK0 DL0 DLB0 BWL0 DT0 DC0 VDD VSS nutsa_mask
XMK1 DL1 DLB1 BWL1 DT1 DC1 VDD VSS nutsa_mask
XMK2 DL2 DLB2 BWL2 DT2 DC2 VDD VSS nutsa_mask
XMK3 DL3 DLB3 BWL3 DT3 DC3 VDD VSS nutsa_mask
XMK4 DL4 DLB4 BWL4 DT4 DC4 VDD VSS nutsa_mask
XMK5 DL5 DLB5 BWL5 DT5 DC5 VDD VSS nutsa_mask
XMK6 DL6 DLB6 BWL6 DT6 DC6 VDD VSS nutsa_mask
XMK7 DL7 DLB7 BWL7 DT7 DC7 VDD VSS nutsa_mask
XMK8 DL8 DLB8 BWL8 DT8 DC8 VDD VSS nutsa_mask
XMK9 DL9 DLB9 BWL9 DT9 DC9 VDD VSS nutsa_mask
XMK10 DL10 DLB10 BWL10 DT10 DC10 VDD VSS nutsa_mask
XMK11 DL11 DLB11 BWL11 DT11 DC11 VDD VSS nutsa_mask
XMK12 DL12 DLB12 BWL12 DT12 DC12 VDD VSS nutsa_mask
XMK13 DL13 DLB13 BWL13 DT13 DC13 VDD VSS nutsa_mask
XMK14 DL14 DLB14 BWL14 DT14 DC14 VDD VSS nutsa_mask
XMK15 DL15 DLB15 BWL15 DT15 DC15 VDD VSS nutsa_mask

* rows
XROW AL0 AL0B AL1 AL1B AL2 AL2B AL3 AL3B WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDA VSS nutsa_rowdec

* wordline wire, 45 um of Metal1 across the array
XWLW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS nutsa_wlwire

* columns
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT0 DC0 SAE SO0 SOB0 BL0 BLB0 VDD VSS nutsa_column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT1 DC1 SAE SO1 SOB1 BL1 BLB1 VDD VSS nutsa_column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT2 DC2 SAE SO2 SOB2 BL2 BLB2 VDD VSS nutsa_column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT3 DC3 SAE SO3 SOB3 BL3 BLB3 VDD VSS nutsa_column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT4 DC4 SAE SO4 SOB4 BL4 BLB4 VDD VSS nutsa_column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT5 DC5 SAE SO5 SOB5 BL5 BLB5 VDD VSS nutsa_column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT6 DC6 SAE SO6 SOB6 BL6 BLB6 VDD VSS nutsa_column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT7 DC7 SAE SO7 SOB7 BL7 BLB7 VDD VSS nutsa_column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT8 DC8 SAE SO8 SOB8 BL8 BLB8 VDD VSS nutsa_column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT9 DC9 SAE SO9 SOB9 BL9 BLB9 VDD VSS nutsa_column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT10 DC10 SAE SO10 SOB10 BL10 BLB10 VDD VSS nutsa_column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT11 DC11 SAE SO11 SOB11 BL11 BLB11 VDD VSS nutsa_column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT12 DC12 SAE SO12 SOB12 BL12 BLB12 VDD VSS nutsa_column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT13 DC13 SAE SO13 SOB13 BL13 BLB13 VDD VSS nutsa_column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT14 DC14 SAE SO14 SOB14 BL14 BLB14 VDD VSS nutsa_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WE DT15 DC15 SAE SO15 SOB15 BL15 BLB15 VDD VSS nutsa_column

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
