* nutsa read noise margin: butterfly of two half-cells, wordline at VDDA

.param vdd=1.2 vdda=1.35
.csparam vsweep={vdd}

Vvdd vdd 0 {vdd}
Vvdda wl 0 {vdda}
Vin in 0 0

* both half-cells read the same input, each with its own mismatch draw
XA vdd in outa wl vdd 0 nutsa_halfcell
XB vdd in outb wl vdd 0 nutsa_halfcell

.control
set wr_singlescale
set wr_vecnames
dc vin 0 $&vsweep 2m
wrdata snm.dat all
.endc
