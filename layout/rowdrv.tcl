# nailrf row driver: read and write wordline drivers of one row

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
load rowdrv -force
drc off

# row pitch of the bitcell; VSS on the foot edge, VDD on the head edge, shared with the
# neighbouring rows (odd rows are placed mirrored, as the array's)
set H 3.08

# NMOS diffusions stand on y_n, PMOS diffusions hang from y_p, so gate ends keep the poly
# spacing from the mirrored neighbour's; gate contacts sit between them at y_g, the driver's gate
# bar at y_bar
set y_n 0.235
set y_p [expr {$H - 0.235}]
set y_g 1.68
set y_bar 1.45

# met2 tracks of the P inputs, met1 of the NAND outputs, and the wordlines at the height where
# the column's end (WWL 0.405 um over the VSS edge, RWL 0.46 um under the other edge)
set y_t0 0.42
set y_t1 0.84
set y_t2 1.26
set y_t3 2.45
set y_sel 2.45
set y_wwl 0.405
set y_rwl [expr {$H - 0.46}]

proc coord {v} {format %.3f $v}

proc rect {layer x0 y0 x1 y1} {
    box values [coord $x0]um [coord $y0]um [coord $x1]um [coord $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {text layer x y} {
    box values [coord $x]um [coord $y]um [coord $x]um [coord $y]um
    label $text c $layer
}

# li to met1 contact
proc mcon_at {x y} {
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# via1 on a vertical met1 riser and a horizontal met2 track
proc via1_at {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# gate contact left of a gate at x: poly pad from the gate, contact, li pad, mcon
proc gate_contact {x y} {
    set xc [expr {$x - 0.3}]
    rect poly [expr {$xc - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.075}] [expr {$y + 0.135}]
    square pc $xc $y 0.085
    rect li [expr {$xc - 0.165}] [expr {$y - 0.085}] [expr {$xc + 0.165}] [expr {$y + 0.085}]
    mcon_at $xc $y
    return $xc
}

# met1 riser from a gate contact to a met2 track
proc riser {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
    via1_at $x $y1
}

# one generator cell for each device size, without gate contacts; its gate centre in the
# cell's own um
proc device {kind w} {
    global devices
    set key "$kind $w"
    if {[info exists devices($key)]} {return $devices($key)}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 newdev w $w l 0.15 nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
    set cell [instance list celldef newdev]
    select cell newdev
    delete
    load $cell
    box values -10um -10um 10um 10um
    units microns
    select area $kind
    lassign [select bbox] gx0 gy0 gx1 gy1
    units default
    select clear
    load rowdrv
    set devices($key) [list $cell [expr {($gx0 + $gx1) / 2.0}] [expr {($gy0 + $gy1) / 2.0}]]
    return $devices($key)
}

# a device column at gate x: NMOS of width wn on y_n, PMOS of width wp from y_p (0: none),
# the gate poly joined between them down to the contact row; drains right, sources left
proc column {x wn wp} {
    global y_n y_p y_g
    set lo [expr {$y_g - 0.135}]
    set hi [expr {$y_g + 0.135}]
    if {$wn > 0} {
        lassign [device nfet $wn] cell gx gy
        getcell $cell child [coord $gx]um [coord $gy]um parent [coord $x]um [coord [expr {$y_n + $wn / 2.0}]]um
        set lo [expr {$y_n + $wn + 0.1}]
    }
    if {$wp > 0} {
        lassign [device pfet $wp] cell gx gy
        getcell $cell child [coord $gx]um [coord $gy]um parent [coord $x]um [coord [expr {$y_p - $wp / 2.0}]]um
        set hi [expr {$y_p - $wp - 0.1}]
    }
    rect poly [expr {$x - 0.075}] [expr {min($lo, $y_g - 0.135)}] [expr {$x + 0.075}] [expr {max($hi, $y_g + 0.135)}]
}

# source strips to the rails: li down to VSS, up to VDD, one mcon on the rail
proc to_vss {x} {
    global y_n
    rect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] [expr {$y_n + 0.1}]
    square mcon $x 0 0.085
}
proc to_vdd {x} {
    global y_p H
    rect li [expr {$x - 0.085}] [expr {$y_p - 0.1}] [expr {$x + 0.085}] [expr {$H + 0.085}]
    square mcon $x $H 0.085
}

# li between drain and source strips of neighbouring columns, or up across the gate row
proc li_h {x0 x1 y} {rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]}
proc li_v {x y0 y1} {rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1}

# substrate and well taps straddling the two rails
proc taps {x} {
    global H
    foreach {diff cont y} [list psd psc 0 nsd nsc $H] {
        rect $diff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
        square $cont $x $y 0.085
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        square mcon $x $y 0.085
    }
}

# NAND3 and its driver, first gate at x0; returns the driver's first drain
#   N stack from VSS: p1, p0, en; PMOS of p1, p0, en (two fingers of 0.63), drains on met1 at
#   y_sel; the NAND output (sel) crosses the gate row in li to the driver's gate bar
#   driver: five PMOS fingers of 1.0 (W=5), NMOS fingers of 0.5 under the first four (W=2)
proc half {x0 sel} {
    global y_n y_p y_g y_bar y_sel
    set wn 1.12
    set c1 $x0
    set c2 [expr {$x0 + 1.0}]
    set c3 [expr {$x0 + 2.0}]
    set c4 [expr {$x0 + 3.0}]
    column $c1 $wn 0.84
    column $c2 $wn 0.84
    column $c3 $wn 0.63
    column $c4 0 0.63

    # stack: VSS, two inner nodes, sel
    to_vss [expr {$c1 - 0.22}]
    li_h [expr {$c1 + 0.22}] [expr {$c2 - 0.22}] 0.75
    li_h [expr {$c2 + 0.22}] [expr {$c3 - 0.22}] 0.75
    li_v [expr {$c3 + 0.22}] [expr {$y_n + $wn}] [expr {$y_p - 0.63}]

    # pull-ups: sources on VDD, drains joined on met1
    foreach c [list $c1 $c2 $c3 $c4] {
        to_vdd [expr {$c - 0.22}]
        mcon_at [expr {$c + 0.22}] $y_sel
    }
    rect m1 [expr {$c1 + 0.105}] [expr {$y_sel - 0.145}] [expr {$c4 + 0.335}] [expr {$y_sel + 0.145}]
    tag $sel m1 [expr {($c2 + $c3) / 2.0}] $y_sel

    # gate contacts; en's gate bridged in poly to its second PMOS finger
    set x1 [gate_contact $c1 $y_g]
    set x2 [gate_contact $c2 $y_g]
    set x3 [gate_contact $c3 $y_g]
    rect poly $c3 [expr {$y_g - 0.135}] [expr {$c4 + 0.075}] [expr {$y_g + 0.135}]

    # driver, its first finger 0.7 um clear of the bar's contact (licon to PMOS diffusion)
    set px [expr {$c4 + 0.5}]
    set d1 [expr {$c4 + 1.2}]
    set drains {}
    for {set k 0} {$k < 5} {incr k} {
        set d [expr {$d1 + $k}]
        column $d [expr {$k < 4 ? 0.5 : 0}] 1.0
        to_vdd [expr {$d - 0.22}]
        if {$k < 4} {
            to_vss [expr {$d - 0.22}]
            li_v [expr {$d + 0.22}] [expr {$y_n + 0.3}] [expr {$y_p - 0.9}]
        }
        lappend drains [expr {$d + 0.22}]
    }

    # gate bar under the PMOS row, its contact joined in li to sel
    set dl [expr {$d1 + 4}]
    rect poly [expr {$px - 0.165}] [expr {$y_bar - 0.135}] [expr {$dl + 0.075}] [expr {$y_bar + 0.135}]
    rect poly [expr {$px - 0.165}] [expr {$y_g - 0.135}] [expr {$px + 0.165}] [expr {$y_g + 0.135}]
    square pc $px $y_g 0.085
    li_h [expr {$c3 + 0.135}] [expr {$px + 0.165}] $y_g
    return [list $x1 $x2 $x3 $drains]
}

# taps, write half, taps, read half, then the array's edge; a half spans 8.2 um between its
# first and last gates, and each diffusion keeps 0.28 um from the taps
set x_tap0 0.4
set wx0 1.25
set x_tap1 [expr {$wx0 + 8.2 + 0.365 + 0.28 + 0.205}]
set rx0 [expr {$x_tap1 + 0.205 + 0.28 + 0.365}]
set W [expr {$rx0 + 8.2 + 0.365 + 0.3}]

taps $x_tap0
lassign [half $wx0 WSELB] xw1 xw0 xwen wdrains
taps $x_tap1
lassign [half $rx0 RSELB] xr1 xr0 xren rdrains

# rails
rect m1 0 -0.14 $W 0.14
rect m1 0 [expr {$H - 0.14}] $W [expr {$H + 0.14}]
tag VSS m1 [expr {$W / 2.0}] 0
tag VDD m1 [expr {$W / 2.0}] $H

# n-well over the PMOS row, to the taps on the head edge
rect nwell 0 [expr {$y_p - 0.84 - 0.31}] $W [expr {$H + 0.33}]

# WWL: driver drains joined on met1 at the PMOS and at the NMOS, out along the array's WWL height
foreach d $wdrains {
    mcon_at $d $y_rwl
}
rect m1 [expr {[lindex $wdrains 0] - 0.115}] [expr {$y_rwl - 0.115}] [expr {[lindex $wdrains end] + 0.115}] [expr {$y_rwl + 0.115}]
foreach d [lrange $wdrains 0 3] {
    square mcon $d $y_wwl 0.085
}
rect m1 [expr {[lindex $wdrains 0] - 0.145}] [expr {$y_wwl - 0.115}] $W [expr {$y_wwl + 0.115}]
tag WWL m1 [expr {$W - 0.1}] $y_wwl

# RWL: driver drains joined at the PMOS, out along the array's RWL height
foreach d $rdrains {
    mcon_at $d $y_rwl
}
rect m1 [expr {[lindex $rdrains 0] - 0.115}] [expr {$y_rwl - 0.115}] $W [expr {$y_rwl + 0.115}]
tag RWL m1 [expr {$W - 0.1}] $y_rwl

# P inputs: met2 tracks from the left edge, met1 risers to the gate contacts
foreach {name x y} [list WP0 $xw0 $y_t0 RP1 $xr1 $y_t1 RP0 $xr0 $y_t2 WP1 $xw1 $y_t3] {
    riser $x $y_g $y
    rect m2 0 [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    tag $name m2 0.1 $y
}

# enables: met3 through the cell edge to edge, stacked down to the gate contacts
foreach {name x} [list WEN $xwen REN $xren] {
    square via1 $x $y_g 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y_g - 0.16}] [expr {$x + 0.13}] [expr {$y_g + 0.16}]
    rect m2 [expr {$x - 0.185}] [expr {$y_g - 0.14}] [expr {$x + 0.185}] [expr {$y_g + 0.14}]
    square via2 $x $y_g 0.14
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $H
    tag $name m3 $x [expr {$H / 2.0}]
}

# write the layout
select top cell
gds write rowdrv.gds
puts "rowdrv: [coord $W] x [coord $H] um"
quit -noprompt
