* nutsa write margin: butterfly of two half-cells with the true bitline at ground

.param vdd=1.2 vdda=1.35
.csparam vsweep={vdd}

Vvdd vdd 0 {vdd}
Vvdda wl 0 {vdda}
Vin in 0 0

* half-cell A is written low through its bitline, B keeps its bitline high
XA 0 in outa wl vdd 0 nutsa_halfcell
XB vdd in outb wl vdd 0 nutsa_halfcell

.control
set wr_singlescale
set wr_vecnames
dc vin 0 $&vsweep 2m
wrdata wm.dat all
.endc
