* nutsa_timing

.subckt nutsa_timing CLK CEN WEN CENL WENL WENLB CLKI CLKD WLEN PCHB WE SAE DCLK VDD VDDA VSS

XCTRL CLK CEN WEN CENL WENL WENLB RY DWL CUTWB CLKI CLKD WSTART WLEN PCHB WE SAE DCLK VDD VSS nutsa_ctrl
XCHAIN PCHB CUTWB VDD VSS nutsa_delaychain

* replica row: a row driver, selected on every read and never cut, into the load of a real row, so SAE and the read
* cut follow the decoder's last gate, the level shifter, VDDA and the row's RC. Its cells are tied off, because real
* cells with their bitlines held at VDD would draw read current through the whole window.
XRWD WENL VDD WSTART DWL RY VDD VDDA VSS nutsa_rowrep

* access gates of the cells, one holding zero on its side (channel on), one holding one (channel off)
XRAX0 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX1 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX2 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX3 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX4 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX5 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX6 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX7 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX8 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX9 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX10 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX11 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX12 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX13 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX14 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX15 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX16 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX17 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX18 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX19 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX20 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX21 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX22 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX23 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX24 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX25 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX26 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX27 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX28 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX29 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX30 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRAX31 VDD DWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u

* the row's wire, 16 columns of 2.5 fF (extracted, 2.2 to 2.8 fF a column) and the driver's stub, less the 11 fF
* of SAE's gate on this row, in two halves
XCRA DWL VSS cparasitic c=14.5f
XCRB DWL VSS cparasitic c=14.5f

.ends nutsa_timing
