# nailrf read column: 16 bitcells over the sense

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
load column -force
drc off

# column pitch, cell height
set col_w 5.0
set H 3.08

# met2 tracks, left to right: VSS, WBL, RVG, RBL, VDD, WBLB.
# RBL lies between RVG and VDD, so no write line runs beside it.
set x_vss 0.25
set x_wbl 0.73
set x_rvg 1.65
set x_rbl 2.40
set x_vdd 3.10
set x_wblb 4.65

# device columns: read stack, PG_Q, inverter stacks at xa and xb, PG_QB
set x_rs 1.00
set x_pg 0.95
set x_a 2.30
set x_b 3.42
set x_pgb 4.43

# device rows: WWL, NMOS, QB and Q gate contacts, PMOS
set y_w 0.405
set y_n 0.955
set y_1 1.575
set y_2 1.915
set y_p 2.45

proc coord {v} {format %.3f $v}

proc rect {layer x0 y0 x1 y1} {
    box values [coord $x0]um [coord $y0]um [coord $x1]um [coord $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} {
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# via1 with met1 and met2 ends extended for their end-of-line rules
proc via1_at {x y} {
    square via1 $x $y 0.13
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc tag {text layer x y} {
    box values [coord $x]um [coord $y]um [coord $x]um [coord $y]um
    label $text c $layer
}

# one generator cell for each device size; its gate centre in the cell's own um
proc device {kind w l topc botc viagate {extra {}}} {
    global devices
    set key "$kind $w $l $topc $botc $viagate $extra"
    if {[info exists devices($key)]} {return $devices($key)}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 newdev w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate $viagate {*}$extra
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
    load column
    set devices($key) [list $cell [expr {($gx0 + $gx1) / 2.0}] [expr {($gy0 + $gy1) / 2.0}]]
    return $devices($key)
}

# place a device with its gate centre at (x, y)
proc place {dev orient x y} {
    lassign $dev cell gx gy
    getcell $cell $orient child [coord $gx]um [coord $gy]um parent [coord $x]um [coord $y]um
}

# cell-local coordinates: x from the cell's left edge, y from its VSS edge
proc lx {x} {
    global cx
    return [expr {$cx + $x}]
}
proc ly {y} {
    global cy cm H
    if {$cm} {return [expr {$cy + $H - $y}]} else {return [expr {$cy + $y}]}
}
proc lrect {layer x0 y0 x1 y1} {
    set a [ly $y0]
    set b [ly $y1]
    rect $layer [lx $x0] [expr {min($a, $b)}] [lx $x1] [expr {max($a, $b)}]
}
proc lmcon {x y} {mcon_at [lx $x] [ly $y]}
proc lvia1 {x y} {via1_at [lx $x] [ly $y]}
proc ltag {text layer x y} {tag $text $layer [lx $x] [ly $y]}
proc lplace {dev orient x y} {place $dev $orient [lx $x] [ly $y]}

# one 8T cell, row r, lower left corner at (x0, y0); mirrored puts VSS at the top, RVG at the foot
proc bitcell_draw {r x0 y0 mirrored} {
    global cx cy cm H col_w
    global x_vss x_wbl x_rvg x_rbl x_vdd x_wblb x_rs x_pg x_a x_b x_pgb y_w y_n y_1 y_2 y_p
    set cx $x0
    set cy $y0
    set cm $mirrored
    set flip [expr {$mirrored ? "v" : "0"}]

    # access devices, gate contact and met1 strap at the foot for WWL
    set pg [device nfet 0.55 0.15 0 1 100]
    lplace $pg $flip $x_pg $y_n
    lplace $pg $flip $x_pgb $y_n

    # core: pull-downs under pull-ups, one gate stack each side
    set pd [device nfet 0.64 0.15 0 0 0]
    set pu [device pfet 0.42 0.18 0 0 0]
    lplace $pd $flip $x_a $y_n
    lplace $pd $flip $x_b $y_n
    lplace $pu $flip $x_a $y_p
    lplace $pu $flip $x_b $y_p
    foreach x [list $x_a $x_b] {
        lrect poly [expr {$x - 0.09}] [expr {$y_n + 0.40}] [expr {$x + 0.09}] [expr {$y_p - 0.30}]
    }

    # read stack across the rows: RVG contact on the cell edge (shared with the mirrored
    # neighbour), MN2 (RWL), RMID, MN1 (Q), RBL contact
    lplace [device nfet 0.42 0.15 0 0 0] 90 $x_rs [expr {$H - 0.22}]
    # MN1's gate contact set out from the gate so it clears MN2's gate end
    lplace [device nfet 0.42 0.15 1 0 0 {gate_to_polycont 0.38}] 90 $x_rs [expr {$H - 0.66}]

    # RWL: MN2 gate turned away from the shared edge to its contact under the met1 line
    set xc [expr {$x_rs - 0.735}]
    lrect poly [expr {$xc - 0.165}] [expr {$H - 0.295}] [expr {$x_rs - 0.30}] [expr {$H - 0.145}]
    lrect poly [expr {$xc - 0.165}] [expr {$H - 0.625}] [expr {$xc + 0.165}] [expr {$H - 0.145}]
    lrect pc [expr {$xc - 0.085}] [expr {$H - 0.545}] [expr {$xc + 0.085}] [expr {$H - 0.375}]
    lrect li [expr {$xc - 0.165}] [expr {$H - 0.545}] [expr {$xc + 0.165}] [expr {$H - 0.375}]
    lmcon $xc [expr {$H - 0.46}]
    lrect m1 0 [expr {$H - 0.575}] $col_w [expr {$H - 0.345}]
    ltag RWL$r m1 0.05 [expr {$H - 0.46}]

    # WWL strap over both access gates
    lrect m1 0 [expr {$y_w - 0.115}] $col_w [expr {$y_w + 0.115}]
    ltag WWL$r m1 0.05 $y_w

    # Q: PG_Q, PD_Q, PU_Q, then over the QB stack to the Q gate stack, and to MN1
    set xq [expr {$x_a - 0.22}]
    lrect li [expr {$x_pg + 0.135}] [expr {$y_n - 0.085}] $xq [expr {$y_n + 0.085}]
    lrect li [expr {$xq - 0.085}] [expr {$y_n - 0.085}] [expr {$xq + 0.085}] [expr {$y_p + 0.10}]
    lrect li [expr {$xq - 0.085}] [expr {$y_2 - 0.085}] [expr {$x_b - 0.125}] [expr {$y_2 + 0.085}]
    lrect li [expr {$x_rs + 0.50}] [expr {$H - 0.745}] $xq [expr {$H - 0.575}]
    lrect poly [expr {$x_b - 0.455}] [expr {$y_2 - 0.135}] [expr {$x_b + 0.09}] [expr {$y_2 + 0.135}]
    lrect pc [expr {$x_b - 0.375}] [expr {$y_2 - 0.085}] [expr {$x_b - 0.205}] [expr {$y_2 + 0.085}]
    ltag Q$r li $xq [expr {$y_n + 0.6}]

    # QB: PG_QB, PD_QB, PU_QB, then over the Q stack to the QB gate stack
    set xqb [expr {$x_b + 0.22}]
    lrect li $xqb [expr {$y_n - 0.085}] [expr {$x_pgb - 0.135}] [expr {$y_n + 0.085}]
    lrect li [expr {$xqb - 0.085}] [expr {$y_n - 0.085}] [expr {$xqb + 0.085}] [expr {$y_p + 0.10}]
    lrect li [expr {$x_a + 0.125}] [expr {$y_1 - 0.085}] [expr {$xqb + 0.085}] [expr {$y_1 + 0.085}]
    lrect poly [expr {$x_a - 0.09}] [expr {$y_1 - 0.135}] [expr {$x_a + 0.455}] [expr {$y_1 + 0.135}]
    lrect pc [expr {$x_a + 0.205}] [expr {$y_1 - 0.085}] [expr {$x_a + 0.375}] [expr {$y_1 + 0.085}]
    ltag QB$r li $xqb [expr {$y_n + 0.6}]

    # write bitlines straight up from the access drains
    lmcon $x_wbl $y_n
    lvia1 $x_wbl $y_n
    lmcon $x_wblb $y_n
    lvia1 $x_wblb $y_n

    # read bitline and virtual ground, met1 across to their tracks
    # RBL taken down in li first, so its met1 runs clear of the RWL line
    set yb [expr {$H - 1.15}]
    lrect li [expr {$x_rs - 0.085}] [expr {$yb - 0.085}] [expr {$x_rs + 0.085}] [expr {$H - 0.88}]
    lmcon $x_rs $yb
    lrect m1 [expr {$x_rs - 0.115}] [expr {$yb - 0.13}] $x_rbl [expr {$yb + 0.13}]
    lvia1 $x_rbl $yb
    lmcon $x_rs $H
    lrect m1 [expr {$x_rs - 0.115}] [expr {$H - 0.13}] $x_rvg [expr {$H + 0.13}]
    lvia1 $x_rvg $H

    # VSS: pull-down sources down to the substrate tap and met1 rail on the cell edge
    foreach x [list [expr {$x_a + 0.22}] [expr {$x_b - 0.22}]] {
        lrect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $y_n
    }
    lrect psd 1.55 -0.145 3.95 0.145
    lrect li 1.55 -0.085 3.95 0.085
    foreach x [list 1.80 [expr {$x_a + 0.22}] [expr {$x_b - 0.22}] 3.70] {
        lrect psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        lmcon $x 0
    }
    lrect m1 0 -0.14 $col_w 0.14
    lvia1 $x_vss 0

    # VDD: n-well over both pull-ups, tapped on the RVG edge under the VDD track
    lrect nwell [expr {$x_a - 0.56}] [expr {$y_p - 0.39}] [expr {$x_b + 0.56}] $H
    foreach x [list [expr {$x_a + 0.235}] [expr {$x_b - 0.235}]] {
        lrect li [expr {$x - 0.085}] $y_p [expr {$x + 0.085}] $H
    }
    lrect nsd [expr {$x_a + 0.30}] [expr {$H - 0.145}] [expr {$x_b - 0.30}] $H
    set xt [expr {($x_a + $x_b) / 2}]
    lrect nsc [expr {$xt - 0.085}] [expr {$H - 0.085}] [expr {$xt + 0.085}] $H
    lrect li [expr {$x_a + 0.15}] [expr {$H - 0.085}] [expr {$x_b - 0.15}] $H
    lmcon $x_vdd $H
    lvia1 $x_vdd $H
}

# sense at the foot, drawn by layout/sense.tcl when it is there
set y_array 0.0
set y_sense_top 0.0
if {[file exists $root/layout/sense.tcl]} {
    source $root/layout/sense.tcl
    set sense [sense_draw 0 0 $col_w $x_vss $x_rvg $x_rbl $x_vdd]
    set y_sense_top [dict get $sense height]
    set y_array [expr {$y_sense_top + 1.0}]
}

# array: rows 0 to 15 upwards, odd rows mirrored so pairs share the RVG contact
for {set r 0} {$r < 16} {incr r} {
    bitcell_draw $r 0 [expr {$y_array + $r * $H}] [expr {$r % 2}]
}
set y_top [expr {$y_array + 16 * $H}]

# met2 tracks through the array in the order VSS, WBL, RVG, RBL, VDD, WBLB; the read and
# supply tracks continue down onto the sense pins. 0.2 um wide, so the side gaps of RBL and
# RVG are 0.55 um: at 0.3 um RBL carried 1.4 fF more.
foreach {name x y0} [list VSS $x_vss $y_sense_top WBL $x_wbl [expr {$y_array - 0.2}] \
                          RVG $x_rvg $y_sense_top RBL $x_rbl $y_sense_top \
                          VDD $x_vdd $y_sense_top WBLB $x_wblb [expr {$y_array - 0.2}]] {
    rect m2 [expr {$x - 0.10}] $y0 [expr {$x + 0.10}] [expr {$y_top + 0.5}]
    tag $name m2 $x [expr {$y_top + 0.4}]
}

# write the layout
select top cell
gds write column.gds
puts "column: [coord $col_w] x [coord [expr {$y_top + 0.5}]] um, cell pitch [coord $H] um"
quit -noprompt
