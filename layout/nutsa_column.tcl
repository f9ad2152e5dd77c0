set out build/layout
file mkdir $out
cd $out
# load would read back a cell left by an earlier run
file delete {*}[glob -nocomplain *.mag *.gds]
random seed 1
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a cut centred on x y, metal grown as the kit's via procedures grow it
proc via {kind x y {dir horz}} {
    set lower [dict get {1 m1 2 m2 3 m3} $kind]
    set upper [dict get {1 m2 2 m3 3 m4} $kind]
    set cut [dict get {1 via1 2 via2 3 via3} $kind]
    set x1 [expr {$x - 0.1}]
    set y1 [expr {$y - 0.1}]
    set x2 [expr {$x + 0.1}]
    set y2 [expr {$y + 0.1}]
    if {$dir eq "horz"} {
        rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.005}] [expr {$x2 + 0.05}] [expr {$y2 + 0.005}]
        rect $upper $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    } elseif {$dir eq "tall"} {
        rect $lower [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
        rect $upper $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    } else {
        rect $lower [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
        rect $upper [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc polycontact {x y {dir vert}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$dir eq "vert"} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
}

# one device cell for each size, centred on its gate, without vias or labels
proc device {cell kind w l {extra {}} {well 1}} {
    load $cell -silent
    box values 0 0 0 0
    set defaults [sg13g2::sg13_lv_${kind}_defaults]
    set params [dict merge $defaults {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 topc 0 botc 0 nf 1 m 1} \
        [list w $w l $l] $extra]
    sg13g2::sg13_lv_${kind}_draw $params
    if {!$well} {
        box values -5um -5um 5um 5um
        erase nwell
    }
    save $cell
}

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# sizes as in the leaf schematics; placed turned by 90 so that source and drain stack along the bitlines
device dev_n015 nmos 0.15 0.13
device dev_n060 nmos 0.60 0.13
device dev_p015 pmos 0.15 0.13
device dev_n300l050 nmos 3.00 0.50
device dev_n100l050 nmos 1.00 0.50
device dev_n070l013 nmos 0.70 0.13
# the sense amplifier's p devices share one well drawn across the column, so that none reaches past its sides
device dev_p100l050 pmos 1.00 0.50 {} 0
device dev_p100l026 pmos 1.00 0.26 {} 0

# bitcell pitch and the x of its four device columns
set W 4.30
set H 1.60
set x1 0.75
set x2 1.85
set x3 2.45
set x4 3.55

# half-cell, the B side is the same cell turned by 180 degrees about the centre
load half -silent
# access at the bitline contact, shared with the mirrored row below
place dev_n015 $x1 0.285 90
# pull-down at the ground contact, shared with the mirrored row above
place dev_n060 $x1 [expr {$H - 0.255}] 90
# pull-up at the supply contact, shared with the mirrored row above
place dev_p015 $x2 [expr {$H - 0.285}] 90
rect nwell 1.39 0 2.91 $H

# wordline gate, dropped from the Metal3 ladder
# The wordline runs on Metal3 alone, as a ladder of two lines across the cell joined at both ends, because the
# cross-coupled nodes take Metal1 across the cell. Each half's line spans the full width, so columns abut.
polycontact 0.26 0.285
rect poly 0.40 0.22 0.50 0.35
via 1 0.26 0.285 horz
rect m1 0.11 0.12 0.41 0.45
via 2 0.26 0.62 vert
# Metal2 landing grown to the minimum area, upwards only, away from the mirrored row
rect m2 0.155 0.135 0.365 0.835
rect m3 0 0.135 $W 0.435
rect m3 0.115 0.135 0.405 [expr {$H - 0.135}]

# input gate, pull-down to pull-up, then to the other side's output
rect poly [expr {$x1 + 0.37}] [expr {$H - 0.35}] [expr {$x2 - 0.22}] [expr {$H - 0.19}]
rect poly [expr {$x2 + 0.245}] [expr {$H - 0.35}] $x3 [expr {$H - 0.22}]
polycontact $x3 [expr {$H - 0.46}]

# output node
rect m1 [expr {$x1 - 0.08}] 0.57 [expr {$x1 + 0.08}] [expr {$H - 0.51}]
rect m1 [expr {$x1 - 0.08}] 0.49 [expr {$x2 + 0.08}] 0.65
rect m1 [expr {$x2 - 0.08}] 0.38 [expr {$x2 + 0.08}] [expr {$H - 0.57}]

# bitline
via 1 $x1 0 horz
# pad grown inwards to the minimum area where no mirrored row shares it
rect m1 [expr {$x1 - 0.15}] 0 [expr {$x1 + 0.15}] 0.2
rect m2 [expr {$x1 - 0.1}] 0 [expr {$x1 + 0.1}] $H

# ground
rect m1 $x1 [expr {$H - 0.13}] 1.45 [expr {$H + 0.13}]
via 1 1.45 $H vert
rect m2 1.35 0 1.55 $H

# supply, on the centre track that both halves share
rect m1 2.045 [expr {$H - 0.15}] [expr {$x2 + 0.08}] [expr {$H + 0.15}]
via 1 2.15 $H vert
rect m2 2.05 0 2.25 $H
save half

load bitcell -silent
place half 0 0
place half $W $H 180
save bitcell


# periphery: devices 2 or 3 um wide centred on the column, their own gate contacts at the column's sides
set centre 2.15
set left 0.43
set right 3.87

# gate of a device w wide at y, taken out to a contact at x
proc gate {x y w l {centre {}}} {
    if {$centre eq ""} {set centre $::centre}
    set h [expr {$l < 0.3 ? $l : 0.3}]
    set inner [expr {$x < $centre ? $centre - $w / 2.0 - 0.1 : $centre + $w / 2.0 + 0.1}]
    rect poly [expr {min($x, $inner)}] [expr {$y - $h / 2.0}] [expr {max($x, $inner)}] [expr {$y + $h / 2.0}]
    polycontact $x $y
}

proc track {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# via onto a track, Metal1 grown to the minimum area, Metal2 no wider than the track
proc landing {x y} {
    via 1 $x $y tall
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
}

# supply rail: tap strip and Metal1, and unless stack is none a Metal3 twin that meets its strap
proc rail {net y {x1 0.25} {x2 4.05} {stack 2.15}} {
    set tap [expr {$net eq "VSS" ? "psd" : "nsd"}]
    set cut [expr {$net eq "VSS" ? "psc" : "nsc"}]
    rect $tap $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cut [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $::W [expr {$y + 0.15}]
    if {$stack eq "none"} {return}
    rect m3 0 [expr {$y - 0.15}] $::W [expr {$y + 0.15}]
    via 1 [expr {$stack - 0.25}] $y horz
    rect m2 [expr {$stack - 0.35}] [expr {$y - 0.15}] [expr {$stack + 0.355}] [expr {$y + 0.15}]
    via 2 [expr {$stack + 0.25}] $y vert
    set strap [expr {$net eq "VSS" ? $::vss_strap : $::vdd_strap}]
    via 3 $strap $y horz
}
# Metal4 straps join every rail of the column
set vss_strap 1.50
set vdd_strap 2.80

# sense amplifier, the left half and its mirror about the centre line, which swaps BL and BLB, XL and XR, SO and SOB
set track_xl 0.39
set track_sob 1.27
set track_so 1.71

# two nets change sides, one on Metal1 and the other on Metal3. Each crossover is placed again mirrored, so that
# each net takes each layer once.
proc crossover {cell low high} {
    load $cell -silent
    set far_low [expr {$::W - $high}]
    set far_high [expr {$::W - $low}]
    via 1 $high 0 horz
    via 1 $far_high 0 horz
    rect m1 [expr {$high - 0.15}] -0.08 [expr {$far_high + 0.15}] 0.08
    via 2 $low 0 vert
    via 2 $far_low 0 vert
    rect m3 [expr {$low - 0.145}] -0.1 [expr {$far_low + 0.145}] 0.1
    save $cell
}
crossover cross_latch $track_sob $track_so

load sense_half -silent

# latch pull-up MPL with the reset MRSOB outside it, one strip with MPR and MRSO, ending on supply contacts
place dev_p100l050 1.71 0
place dev_p100l026 0.95 0
landing $track_sob 0
rect poly 1.46 -1.20 1.96 -0.50
polycontact 1.71 -1.30
landing $track_so -1.30
rect m1 0.50 -1.95 0.76 0
rect m1 2.02 -1.95 2.28 0

# both resets' gates joined over the strip and taken to SAE on the centre line
rect poly 0.82 0.50 1.08 1.80
rect poly 0.82 1.50 2.15 1.80
polycontact 2.15 1.65
rect m1 2.00 1.50 2.30 1.80
via 1 2.15 1.65 horz

# supply tie of the ground rail below the latch
via 1 0.39 3.20 horz
rect m2 0.285 3.055 0.495 3.80
via 2 0.39 3.65 vert

# latch pull-down MNL, one 3 um finger, its gate contacted below so that SO's track stops short of SOB's drain
place dev_n300l050 0.83 5.90
rect poly 0.58 3.95 1.08 4.40
polycontact 0.83 3.95 horz
rect m1 0.70 3.87 1.815 4.03
landing $track_so 3.95
landing $track_xl 5.90
landing $track_sob 5.90

# tracks, the latch's down to the outputs at the column's edge
track $track_sob -2.90 6.05
track $track_so -2.90 4.10
track $track_xl 5.75 10.00
rect m2 0.29 9.80 1.37 10.00
track 1.27 9.80 11.05
track 2.15 1.50 20.90

# input device MINL, four 1 um fingers stacked along the centre line, drains XL outside and the tail node inside
# Each finger takes its own length error, which sets as much of the offset as the threshold error of one 4 um
# finger, so the device is not drawn as fewer fingers.
foreach y {11.50 14.00 16.50 19.00} {place dev_n100l050 1.71 $y}
foreach y {12.00 14.50 17.00} {
    rect poly 1.46 $y 1.96 [expr {$y + 1.50}]
    rect m1 1.14 [expr {$y - 0.10}] 1.40 [expr {$y + 1.60}]
    rect m1 2.02 [expr {$y - 0.10}] 2.28 [expr {$y + 1.60}]
}
rect m1 1.14 10.70 1.40 11.10
landing 1.27 10.90
rect poly 1.46 19.50 1.96 20.20
rect poly 0.28 20.15 1.96 20.45
polycontact 0.43 20.30
landing 0.43 20.30
rect m1 2.02 19.40 2.28 21.10

# tail gate taken out to SAE on this side
gate 0.90 21.30 0.7 0.13
landing 0.90 21.30
rect m2 0.795 20.60 1.005 21.445
via 2 0.90 20.75 vert
save sense_half

load sense -silent
place sense_half 0 0
place sense_half $W 0 h
place cross_latch 0 2.65
place cross_latch $W -2.50 h
rect nwell 0 -2.90 $W 1.60

# supply rails, each Metal3 twin on its strap
rail VDD -1.95 0.25 4.05 none
via 1 2.15 -1.95 horz
rect m2 2.045 -2.095 2.255 -1.35
via 2 2.15 -1.50 vert
rect m3 0 -1.65 $W -1.35
via 3 $vdd_strap -1.50 horz
rail VSS 3.20 0.25 4.05 none
rect m3 0 3.50 $W 3.80
via 3 $vss_strap 3.65 horz

# tail, its gate contacted from both sides, SAE's Metal3 line over its contacts
place dev_n070l013 2.15 21.30 90
rect m3 0 20.60 $W 20.90
via 2 2.15 20.75 vert

# BLB's track reaches 2.05 um further down than BL's, to make up the load that the array's end rows put on BL
# alone. The length was set on the offset bench.
track $right 18.10 20.30

rect m1 2.02 21.50 2.28 25.90
rail VSS 25.94
save sense

# write driver and precharge, sizes as in the leaf schematics
device dev_n100 nmos 1.00 0.13
device dev_p080 pmos 0.80 0.13
device dev_p040 pmos 0.40 0.13

load drive_half -silent

# write driver, MNWL and MNDL in one strip across the column with MNWR and MNDR in the mirror, sharing the ground
# contact on the centre line
place dev_n100 1.385 27.65
place dev_n100 1.895 27.65

# WE gate contacted below the strip, onto WE's line
polycontact 1.385 26.85
via 1 1.385 26.85 tall
rect m1 1.28 26.55 1.49 27.00
rect m2 1.28 26.30 1.49 27.00
via 2 1.385 26.45 vert

# bitline contact out to the track
via 1 1.13 27.65 horz
rect m2 0.33 27.55 1.23 27.75

# data gate contacted above the strip, out to its Metal4 track, down to the pin at the bottom edge
# The track runs outside the straps, 0.5 um from the ground strap, and so carries about 5 fF. Between the straps,
# beside its mirror at the minimum spacing, it carried 14 fF.
set data_track 0.80
polycontact 1.895 28.45
via 1 1.895 28.45 tall
rect m1 1.79 28.30 2.00 28.75
rect m2 1.79 28.30 2.00 29.00
via 2 1.895 28.85 vert
rect m3 0.70 28.70 2.01 29.00
via 3 $data_track 28.85 vert
rect m4 [expr {$data_track - 0.1}] -2.90 [expr {$data_track + 0.1}] 29.00
save drive_half

load drive -silent
place drive_half 0 0
place drive_half $W 0 h

# shared ground contact down to the rail, WE's line
rect m1 2.02 25.94 2.28 27.22
rect m3 0 26.30 $W 26.60

# precharge and equalize on PCHB, the well tied by the rail above
# MEQ has contacts of its own, as its narrow gate between the wide contacts of a shared stack would break Gat.d
rect nwell 0 29.00 $W 33.02
place dev_p080 2.15 29.735 90
place dev_p040 2.15 30.755 90
place dev_p080 2.15 31.775 90
gate 1.53 29.735 0.8 0.13
gate 1.53 30.755 0.4 0.13
gate 1.53 31.775 0.8 0.13
rect m1 1.45 29.735 1.61 31.775
via 1 1.53 29.735 vert
rect m2 1.425 29.21 1.635 29.91
via 2 1.53 29.36 vert
rect m3 0 29.21 $W 29.51
rect m1 2.48 29.35 3.98 29.61
rect m1 3.82 29.35 3.98 32.63
rect m1 2.02 29.99 2.28 30.50
rect m1 2.02 31.01 2.28 31.52
via 1 2.35 29.99 vert
rect m2 2.35 29.89 3.97 30.09
via 1 1.95 31.52 vert
rect m2 0.33 31.42 1.95 31.62
rect m1 1.82 32.03 2.48 32.63
rail VDD 32.63

# bitlines from the array's tracks to the periphery's
track $left 20.15 32.73
track $right 20.15 32.73
rect m2 0.33 32.53 0.85 32.73
rect m2 3.45 32.53 3.97 32.73
rect m2 0.65 32.53 0.85 34.01
rect m2 3.45 32.53 3.65 34.01
track 2.15 32.63 34.01
save drive

# tie strip under the array, mirrored over it; every n device of the array is within 14 um of one
load ties -silent
rect psd 0.2 -0.75 1.08 -0.45
rect psc 0.27 -0.68 1.01 -0.52
rect m1 0.2 -0.75 1.31 -0.45
rect psd 3.22 -0.75 4.1 -0.45
rect psc 3.29 -0.68 4.03 -0.52
rect m1 2.99 -0.75 4.1 -0.45
rect nwell 1.39 -0.99 2.91 0
rect nsd 1.63 -0.75 2.67 -0.45
rect nsc 1.8 -0.68 2.5 -0.52
via 1 2.15 -0.6 vert
rect m2 2.05 -0.6 2.25 0
via 1 1.16 -0.6 horz
rect m2 1.06 -0.745 1.55 -0.455
rect m2 1.35 -0.745 1.55 0
via 1 3.14 -0.6 horz
rect m2 2.75 -0.745 3.24 -0.455
rect m2 2.75 -0.745 2.95 0
rect m3 1.3 -0.75 3.0 -0.45
via 2 1.45 -0.6 horz
via 2 2.85 -0.6 horz
via 3 1.8 -0.6 horz
rect m4 1.4 -0.745 1.9 -0.455
save ties

# a port's label on a piece of its own wire, drawn again in the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

load nutsa_column -silent
place sense 0 0
place drive 0 0
set base 34.01
set top [expr {$base + 16 * $H}]
place ties 0 $base
place ties 0 $top v
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$base + $row * $H}]
    if {$row % 2} {
        place bitcell 0 [expr {$y + $H}] v
        set wl [expr {$y + $H - 0.285}]
    } else {
        place bitcell 0 $y
        set wl [expr {$y + 0.285}]
    }
    pin WL$row m3 0.1 $wl
}

# the top strip's supply reaches its strap through Metal3
rect m2 2.05 [expr {$top + 0.6}] 2.25 [expr {$top + 1.35}]
via 2 2.15 [expr {$top + 1.2}] vert
rect m3 2.045 [expr {$top + 1.05}] 3.005 [expr {$top + 1.35}]
via 3 $vdd_strap [expr {$top + 1.2}] vert

# straps
rect m4 [expr {$vss_strap - 0.1}] -2.90 [expr {$vss_strap + 0.1}] [expr {$top + 1.4}]
rect m4 [expr {$vdd_strap - 0.1}] -2.90 [expr {$vdd_strap + 0.1}] [expr {$top + 1.4}]

pin PCHB m3 0.1 29.36
pin WE m3 0.1 26.45
pin SAE m3 0.1 20.75
pin DC m4 $data_track -2.8
pin DT m4 [expr {$W - $data_track}] -2.8
pin SO m2 $track_so -2.8
pin SOB m2 [expr {$W - $track_so}] -2.8
pin BL m2 $left 24
pin BLB m2 $right 24
pin VDD m4 $vdd_strap 20
pin VSS m4 $vss_strap 20
save nutsa_column
gds write nutsa_column.gds
quit -noprompt
