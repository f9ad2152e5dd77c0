* nutsa_column

.subckt nutsa_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WE DT DC SAE SO SOB BL BLB VDD VSS

* array, row 0 nearest the periphery
XR0 BL BLB WL0 VDD VSS nutsa_bitcell
XR1 BL BLB WL1 VDD VSS nutsa_bitcell
XR2 BL BLB WL2 VDD VSS nutsa_bitcell
XR3 BL BLB WL3 VDD VSS nutsa_bitcell
XR4 BL BLB WL4 VDD VSS nutsa_bitcell
XR5 BL BLB WL5 VDD VSS nutsa_bitcell
XR6 BL BLB WL6 VDD VSS nutsa_bitcell
XR7 BL BLB WL7 VDD VSS nutsa_bitcell
XR8 BL BLB WL8 VDD VSS nutsa_bitcell
XR9 BL BLB WL9 VDD VSS nutsa_bitcell
XR10 BL BLB WL10 VDD VSS nutsa_bitcell
XR11 BL BLB WL11 VDD VSS nutsa_bitcell
XR12 BL BLB WL12 VDD VSS nutsa_bitcell
XR13 BL BLB WL13 VDD VSS nutsa_bitcell
XR14 BL BLB WL14 VDD VSS nutsa_bitcell
XR15 BL BLB WL15 VDD VSS nutsa_bitcell

* periphery
XPRE BL BLB PCHB VDD nutsa_precharge
XWD BL BLB DT DC WE VDD VSS nutsa_writedrv
XSA BL BLB SAE SO SOB VDD VSS nutsa_senseamp

.ends nutsa_column
