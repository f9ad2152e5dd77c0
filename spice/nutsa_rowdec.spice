* nutsa_rowdec

.subckt nutsa_rowdec A0 A0B A1 A1B A2 A2B A3 A3B WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDDA VSS

* predecoders, low and high address pairs
XPL A1 A1B A0 A0B PL0 PL1 PL2 PL3 VDD VSS nutsa_predec
XPH A3 A3B A2 A2B PH0 PH1 PH2 PH3 VDD VSS nutsa_predec

* wordline drivers, row 4h+l on PH(h) and PL(l)
XW0 PL0 PH0 WLEN WL0 VDD VDDA VSS nutsa_wldrv
XW1 PL1 PH0 WLEN WL1 VDD VDDA VSS nutsa_wldrv
XW2 PL2 PH0 WLEN WL2 VDD VDDA VSS nutsa_wldrv
XW3 PL3 PH0 WLEN WL3 VDD VDDA VSS nutsa_wldrv
XW4 PL0 PH1 WLEN WL4 VDD VDDA VSS nutsa_wldrv
XW5 PL1 PH1 WLEN WL5 VDD VDDA VSS nutsa_wldrv
XW6 PL2 PH1 WLEN WL6 VDD VDDA VSS nutsa_wldrv
XW7 PL3 PH1 WLEN WL7 VDD VDDA VSS nutsa_wldrv
XW8 PL0 PH2 WLEN WL8 VDD VDDA VSS nutsa_wldrv
XW9 PL1 PH2 WLEN WL9 VDD VDDA VSS nutsa_wldrv
XW10 PL2 PH2 WLEN WL10 VDD VDDA VSS nutsa_wldrv
XW11 PL3 PH2 WLEN WL11 VDD VDDA VSS nutsa_wldrv
XW12 PL0 PH3 WLEN WL12 VDD VDDA VSS nutsa_wldrv
XW13 PL1 PH3 WLEN WL13 VDD VDDA VSS nutsa_wldrv
XW14 PL2 PH3 WLEN WL14 VDD VDDA VSS nutsa_wldrv
XW15 PL3 PH3 WLEN WL15 VDD VDDA VSS nutsa_wldrv

.ends nutsa_rowdec
