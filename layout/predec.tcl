# nailrf predecoder: address complements and two 2-to-4 predecoders with their line drivers

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
load predec -force
drc off

# two rows of the row driver's height: A1 A0 to P0_* at the foot, A3 A2 to P1_* over it,
# mirrored so the two share the VDD rail and n-well
set H 3.08

# NMOS diffusions stand on y_n, PMOS diffusions hang from y_p, so gate ends keep the poly
# spacing from the other row's; gate contacts at y_g, the line driver's gate bar at y_bar
set y_n 0.235
set y_p [expr {$H - 0.235}]
set y_g 1.68
set y_bar 1.45

# met2 tracks of each row: hi, hi complement, lo complement, lo; NAND outputs and line
# drivers' drains on met1
set y_t0 0.42
set y_t1 0.84
set y_t2 1.26
set y_t3 2.45
set y_sel 2.45
set y_out [expr {$H - 0.46}]

proc coord {v} {format %.3f $v}

# row-local coordinates: x from the cell's left edge, y from the row's VSS edge
proc ly {y} {
    global cy cm
    if {$cm} {return [expr {$cy - $y}]} else {return [expr {$cy + $y}]}
}
proc rect {layer x0 y0 x1 y1} {
    set a [ly $y0]
    set b [ly $y1]
    box values [coord $x0]um [coord [expr {min($a, $b)}]]um [coord $x1]um [coord [expr {max($a, $b)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {text layer x y} {
    set y [ly $y]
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

# met1 riser from a contact row to a met2 track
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
    load predec
    set devices($key) [list $cell [expr {($gx0 + $gx1) / 2.0}] [expr {($gy0 + $gy1) / 2.0}]]
    return $devices($key)
}

# a device column at gate x: NMOS of width wn on y_n, PMOS of width wp from y_p (0: none),
# the gate poly joined between them through the contact row; drains right, sources left.
# The generator's devices are symmetric in y, so a mirrored row places them unturned.
proc column {x wn wp} {
    global y_n y_p y_g
    set lo [expr {$y_g - 0.135}]
    set hi [expr {$y_g + 0.135}]
    if {$wn > 0} {
        lassign [device nfet $wn] cell gx gy
        getcell $cell child [coord $gx]um [coord $gy]um parent [coord $x]um [coord [ly [expr {$y_n + $wn / 2.0}]]]um
        set lo [expr {$y_n + $wn + 0.1}]
    }
    if {$wp > 0} {
        lassign [device pfet $wp] cell gx gy
        getcell $cell child [coord $gx]um [coord $gy]um parent [coord $x]um [coord [ly [expr {$y_p - $wp / 2.0}]]]um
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

# substrate tap on the row's VSS edge, well tap on its VDD edge
proc taps {x} {
    global H
    foreach {diff cont y} [list psd psc 0 nsd nsc $H] {
        rect $diff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
        square $cont $x $y 0.085
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        square mcon $x $y 0.085
    }
}

# one row: complements of lo and hi, then the four lines P<group>_v = (hi or its complement)
# and (lo or its complement). Tracks: hi t0, hi complement t1, lo complement t2, lo t3.
# NAND2: N stack from VSS b (lo side) then a (hi side), PMOS drains on met1 at y_sel, the output
# across the gate row in li to the line driver's gate bar. Line driver: PMOS fingers of 1.0
# (W=2), NMOS fingers of 0.5 under both (W=1). Each line leaves on met3 from its driver finger `out`
# (0 or 1), so the lines of the two rows stand 1 um apart.
proc row {mirrored y0 lo hi group out} {
    global cy cm y_n y_p y_g y_bar y_sel y_out y_t0 y_t1 y_t2 y_t3 H lines
    set cy $y0
    set cm $mirrored

    # complements: lo's gate from t3, output to t2; hi's gate from t0, output to t1
    set i0 1.25
    set i1 2.25
    column $i0 0.42 0.84
    column $i1 0.42 0.84
    foreach {i gate_t out_t} [list $i0 $y_t3 $y_t2 $i1 $y_t0 $y_t1] {
        to_vss [expr {$i - 0.22}]
        to_vdd [expr {$i - 0.22}]
        li_v [expr {$i + 0.22}] [expr {$y_n + 0.3}] [expr {$y_p - 0.7}]
        riser [gate_contact $i $y_g] $y_g $gate_t
        mcon_at [expr {$i + 0.22}] $out_t
        via1_at [expr {$i + 0.22}] $out_t
    }
    set track_x [dict create t0 0 t1 [expr {$i1 + 0.04}] t2 [expr {$i0 + 0.04}] t3 0]
    set track_end [dict create t0 0 t1 0 t2 0 t3 0]
    foreach {t y} [list t0 $y_t0 t1 $y_t1 t2 $y_t2 t3 $y_t3] {set track_y($t) $y}

    for {set v 0} {$v < 4} {incr v} {
        set c1 [expr {3.25 + 5.2 * $v}]
        set c2 [expr {$c1 + 1.0}]
        set tb [expr {$v & 1 ? "t3" : "t2"}]
        set ta [expr {$v & 2 ? "t0" : "t1"}]
        column $c1 0.84 0.84
        column $c2 0.84 0.84

        # stack: VSS, inner node, output across the gate row
        to_vss [expr {$c1 - 0.22}]
        li_h [expr {$c1 + 0.22}] [expr {$c2 - 0.22}] 0.5
        li_v [expr {$c2 + 0.22}] [expr {$y_n + 0.84}] [expr {$y_p - 0.84}]

        # pull-ups: sources on VDD, drains joined on met1
        foreach c [list $c1 $c2] {
            to_vdd [expr {$c - 0.22}]
            mcon_at [expr {$c + 0.22}] $y_sel
        }
        rect m1 [expr {$c1 + 0.105}] [expr {$y_sel - 0.145}] [expr {$c2 + 0.335}] [expr {$y_sel + 0.145}]

        # gates from their tracks
        set xb [gate_contact $c1 $y_g]
        set xa [gate_contact $c2 $y_g]
        riser $xb $y_g $track_y($tb)
        riser $xa $y_g $track_y($ta)
        dict set track_end $tb [expr {$xb + 0.18}]
        dict set track_end $ta [expr {$xa + 0.18}]

        # line driver and its gate bar, the bar's contact joined in li to the NAND output
        set px [expr {$c2 + 0.5}]
        set d1 [expr {$c2 + 1.2}]
        set d2 [expr {$c2 + 2.2}]
        column $d1 0.5 1.0
        column $d2 0.5 1.0
        foreach d [list $d1 $d2] {
            to_vss [expr {$d - 0.22}]
            li_v [expr {$d + 0.22}] [expr {$y_n + 0.3}] [expr {$y_p - 0.9}]
            to_vdd [expr {$d - 0.22}]
            mcon_at [expr {$d + 0.22}] $y_out
        }
        rect m1 [expr {$d1 + 0.105}] [expr {$y_out - 0.115}] [expr {$d2 + 0.335}] [expr {$y_out + 0.115}]
        rect poly [expr {$px - 0.165}] [expr {$y_bar - 0.135}] [expr {$d2 + 0.075}] [expr {$y_bar + 0.135}]
        rect poly [expr {$px - 0.165}] [expr {$y_g - 0.135}] [expr {$px + 0.165}] [expr {$y_g + 0.135}]
        square pc $px $y_g 0.085
        li_h [expr {$c2 + 0.135}] [expr {$px + 0.165}] $y_g

        # the line: met1 down from the drains to a via stack in the gate row, met3 to the top edge
        set x [expr {($out ? $d2 : $d1) + 0.22}]
        rect m1 [expr {$x - 0.13}] [expr {$y_g - 0.16}] [expr {$x + 0.13}] $y_out
        square via1 $x $y_g 0.13
        rect m2 [expr {$x - 0.185}] [expr {$y_g - 0.14}] [expr {$x + 0.185}] [expr {$y_g + 0.14}]
        square via2 $x $y_g 0.14
        lappend lines P${group}_$v $x [ly $y_g]
    }

    # tracks, with the address pins on the left edge
    foreach t {t0 t1 t2 t3} {
        rect m2 [dict get $track_x $t] [expr {$track_y($t) - 0.13}] [dict get $track_end $t] [expr {$track_y($t) + 0.13}]
    }
    tag $lo m2 0.1 $y_t3
    tag $hi m2 0.1 $y_t0
    taps 0.4
    taps [expr {3.25 + 5.2 * 3 + 3.2 + 0.85}]
}

set W [expr {3.25 + 5.2 * 3 + 3.2 + 0.85 + 0.385}]
set lines {}
row 0 0 A0 A1 0 0
row 1 [expr {2 * $H}] A2 A3 1 1

# rails: VSS on the foot and head edges, VDD between the rows
set cy 0
set cm 0
rect m1 0 -0.14 $W 0.14
rect m1 0 [expr {$H - 0.14}] $W [expr {$H + 0.14}]
rect m1 0 [expr {2 * $H - 0.14}] $W [expr {2 * $H + 0.14}]
tag VSS m1 [expr {$W / 2.0}] 0
tag VDD m1 [expr {$W / 2.0}] $H

# the two VSS rails joined on met2 at the right edge
set x_vss [expr {$W - 0.25}]
foreach y [list 0 [expr {2 * $H}]] {
    square via1 $x_vss $y 0.13
    rect m1 [expr {$x_vss - 0.16}] [expr {$y - 0.13}] [expr {$x_vss + 0.16}] [expr {$y + 0.13}]
}
rect m2 [expr {$x_vss - 0.13}] -0.18 [expr {$x_vss + 0.13}] [expr {2 * $H + 0.18}]

# one n-well over both PMOS rows
rect nwell 0 [expr {$y_p - 0.84 - 0.31}] $W [expr {2 * $H - $y_p + 0.84 + 0.31}]

# P lines up to the top edge on met3
foreach {name x y} $lines {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {2 * $H}]
    tag $name m3 $x [expr {2 * $H - 0.2}]
}

# write the layout
select top cell
gds write predec.gds
puts "predec: [coord $W] x [coord [expr {2 * $H}]] um"
quit -noprompt
