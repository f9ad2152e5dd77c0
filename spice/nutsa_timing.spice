* nutsa_timing

.subckt nutsa_timing CLK CENL WENL CLKI WLEN PCHB WE SAE DCLK VDD VDDA VSS

XCTRL CLK CENL WENL SAET CUTRT CUTWT CLKI WSTART WLEN PCHB WE SAE DCLK VDD VSS nutsa_ctrl
XCHAIN WSTART DWL SAET CUTRT CUTWT VDD VSS nutsa_delaychain

* dummy wordline: a driver that is always selected, fed by the uncut window, into the load of a real row, so the
* sense enable tracks the decoder, the level shifter and VDDA. The load is the 32 access gates alone, because a
* row of real cells with their bitlines held at VDD would draw read current all through the window.
XDWD VDD VDD WSTART DWL VDD VDDA VSS nutsa_wldrv
* the access devices of the cells holding zero on their side, channel on
XDAXON VSS DWL VSS VSS sg13_lv_nmos w=2.4u l=0.13u
* and of those holding one, channel off
XDAXOFF VDD DWL VDD VSS sg13_lv_nmos w=2.4u l=0.13u
* its wire, 7 fF against the 35 fF of a drawn row, which two stages on SAET make up for
XCDWA DWL VSS cparasitic c=3.5f
XCDWB DWL VSS cparasitic c=3.5f

.ends nutsa_timing
