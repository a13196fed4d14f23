# nailrf din: data register and write driver of one column

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
load din -force
drc off
units microns
snap internal

# tile width: the column pitch
set col_w 5.0

# device rows, bottom first: type, direction of the drain-source stubs (the gate stubs take the
# other), a well tap at the left or not, then one device a line: column, name, W, L, west
# terminal, gate, east terminal. A gate marked "tie" joins the gate of the device in the same
# column of the row that this row faces (one input for an inverter). Columns are 1.03 um
# apart, beside the tap. An n row and the p row over it face each other, so an inverter's two
# drains land on one track.
set tile_rows {
    row nfet up tap
    0 XMN_pd_wbl   1.0  0.15 WBL  DB     NT
    1 XMN_en_wbl   1.0  0.15 NT   WDEN   VSS
    2 XMN_en_wblb  1.0  0.15 VSS  WDEN   NB
    3 XMN_pd_wblb  1.0  0.15 NB   DQ     WBLB

    row pfet down tap
    0 XMP_pre_wbl  1.0  0.15 WBL  PREW_B VDD
    3 XMP_pre_wblb 1.0  0.15 VDD  PREW_B WBLB

    row nfet up tap
    0 XMN_q        0.64 0.15 VSS  S1     DQ
    1 XMN_skp      0.42 0.15 SFB  DQ     VSS
    2 XMN_tgsk     0.42 0.15 SFB  CKB    S1
    3 XMN_inv_db   0.42 0.15 VSS  DQ     DB

    row pfet down tap
    0 XMP_q        1.26 0.15 VDD  tie    DQ
    1 XMP_skp      0.42 0.15 SFB  tie    VDD
    2 XMP_tgsk     0.42 0.15 SFB  CK     S1
    3 XMP_inv_db   0.84 0.15 VDD  tie    DB

    row nfet up tap
    0 XMN_qb       0.42 0.15 VSS  DQ     DQB
    1 XMN_tgsl     0.42 0.15 M2   CK     S1
    2 XMN_mkp      0.42 0.15 MFB  M2     VSS
    3 XMN_tgmk     0.42 0.15 MFB  CK     M1

    row pfet down tap
    0 XMP_qb       0.84 0.15 VDD  tie    DQB
    1 XMP_tgsl     0.42 0.15 M2   CKB    S1
    2 XMP_mkp      0.42 0.15 MFB  tie    VDD
    3 XMP_tgmk     0.42 0.15 MFB  CKB    M1

    row nfet up tap
    0 XMN_mst      0.42 0.15 VSS  M1     M2
    1 XMN_tgin     0.42 0.15 D    CKB    M1
    2 XMN_ck       0.42 0.15 VSS  CKB    CK
    3 XMN_ckb      0.42 0.15 VSS  CLK    CKB

    row pfet down tap
    0 XMP_mst      0.84 0.15 VDD  tie    M2
    1 XMP_tgin     0.42 0.15 D    CK     M1
    2 XMP_ck       0.84 0.15 VDD  tie    CK
    3 XMP_ckb      0.55 0.15 VDD  tie    CKB
}

# pins: met2 from the bottom edge to a track (VDD, under the column's VDD track) or to a row's
# terminal (net, x at the edge, row, x of the terminal); D leaves the top on its met4 riser;
# these lines run from edge to edge, so abutted tiles share them
set bottom_pins {VDD 3.10}
set bottom_jogs {VSS 0.25 0 0.35  WBL 0.73 0 0.93  WBLB 4.65 0 4.46}
set top_pins {}
set riser_pins {D top}
set edge_nets {VSS VDD CLK WDEN PREW_B}
set ports {D CLK WDEN PREW_B WBL WBLB VDD VSS}

# drawing rules (um), as the sense draws them
array set rule {
    stub 0.28  via1 0.26  via2 0.28  via3 0.32  track 0.38  slot 0.7  riser 0.34
    tap_x 0.35  col0 1.15  pitch 1.03  lanes 7  lane0 0.19  lane_pitch 0.72
}

proc snap5 {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc paint_square {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# well tap: tap diffusion, contact, li, mcon and a met1 pad for via1
proc tap_draw {type x y} {
    if {$type eq "pfet"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    paint_box $diff [expr {$x - 0.145}] [expr {$y - 0.265}] [expr {$x + 0.145}] [expr {$y + 0.265}]
    paint_square $cont $x $y 0.17
    paint_box locali [expr {$x - 0.085}] [expr {$y - 0.205}] [expr {$x + 0.085}] [expr {$y + 0.205}]
    paint_square viali $x $y 0.17
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# via1 on a terminal's met1 pad at (x, y), met2 up or down to a track at t, via2 on the track
proc stub_draw {x y t} {
    global rule
    paint_square via1 $x $y $rule(via1)
    paint_box metal2 [expr {$x - $rule(stub) / 2.0}] [expr {min($y - 0.16, $t - 0.185)}] \
        [expr {$x + $rule(stub) / 2.0}] [expr {max($y + 0.16, $t + 0.185)}]
    paint_square via2 $x $t $rule(via2)
}

# one generator cell for each device size, its gate centred on the cell's origin
proc device_cell {type w l} {
    global device_cells
    set key "$type $w $l"
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 newdev w $w l $l nf 1 m 1 guard 0 \
            topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
        set device_cells($key) [instance list celldef newdev]
        select cell newdev
        delete
    }
    return $device_cells($key)
}

proc tile_draw {} {
    global tile_rows rule col_w bottom_pins bottom_jogs top_pins riser_pins edge_nets ports

    # read the table
    set rows {}
    foreach line [split $tile_rows "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "row"} {
            lassign $line - type dir tap
            lappend rows [dict create type $type dir $dir tap [expr {$tap eq "tap"}] devices {}]
            continue
        }
        lassign $line col name w l west gate east
        set r [expr {[llength $rows] - 1}]
        set row [lindex $rows $r]
        dict lappend row devices [list $col $name $w $l $west $gate $east]
        lset rows $r $row
    }
    set nrows [llength $rows]

    # terminals: each drain-source terminal and gate stub goes to the channel under or over
    # its row (channel r is under row r). Adjacent terminals on one net are joined in met1.
    set uses {}
    set terms {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set type [dict get $row type]
        set sd_ch [expr {[dict get $row dir] eq "up" ? $r + 1 : $r}]
        set g_ch [expr {[dict get $row dir] eq "up" ? $r : $r + 1}]
        set list {}
        if {[dict get $row tap]} {
            set body [expr {$type eq "pfet" ? "VDD" : "VSS"}]
            lappend list [list tap $body $rule(tap_x) $sd_ch {}]
        }
        foreach d [dict get $row devices] {
            lassign $d col name w l west gate east
            set xc [expr {$rule(col0) + $col * $rule(pitch)}]
            set dx [expr {$l / 2.0 + 0.145}]
            lappend list [list sd $west [expr {$xc - $dx}] $sd_ch $name]
            lappend list [list sd $east [expr {$xc + $dx}] $sd_ch $name]
            if {$gate ne "tie"} {lappend list [list gate $gate $xc $g_ch $name]}
        }
        lappend terms $list
        foreach t $list {dict lappend uses [lindex $t 1] [list $r [lindex $t 0] [lindex $t 2]]}
    }
    foreach p $ports {dict lappend uses $p port}

    # a net whose only uses are two neighbouring terminals of one row is joined in met1 alone
    set local {}
    dict for {net us} $uses {
        if {[llength $us] == 2 && [lindex $us 0 1] eq "sd" && [lindex $us 1 1] eq "sd" &&
                [lindex $us 0 0] == [lindex $us 1 0]} {
            dict set local $net [list [lindex $us 0 0] [lindex $us 0 2] [lindex $us 1 2]]
        }
    }

    # stubs in each channel: net, x, side (from the row under it or over it)
    for {set c 0} {$c <= $nrows} {incr c} {set stubs($c) {}}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach t [lindex $terms $r] {
            lassign $t kind net x ch
            if {[dict exists $local $net]} continue
            set side [expr {$ch == $r ? "over" : "under"}]
            lappend stubs($ch) [list $net $x $side]
        }
    }
    foreach {net x} $bottom_pins {lappend stubs(0) [list $net $x under]}
    foreach {net x} $top_pins {lappend stubs($nrows) [list $net $x over]}

    # a net on one x in one channel only and nowhere else is a straight met2 bar
    set chans {}
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach s $stubs($c) {
            set net [lindex $s 0]
            if {![dict exists $chans $net] || [lsearch [dict get $chans $net] $c] < 0} {
                dict lappend chans $net $c
            }
        }
    }
    set bars {}
    dict for {net cs} $chans {
        if {[llength $cs] != 1 || [lsearch $ports $net] >= 0} continue
        set c [lindex $cs 0]
        set xs [lsort -unique -real [lmap s $stubs($c) {if {[lindex $s 0] eq $net} {lindex $s 1} else continue}]]
        if {[llength $xs] == 1} {dict set bars $net [list $c [lindex $xs 0]]}
    }

    # risers: met4 lanes for nets on more than one channel, VSS on the left lane and VDD on
    # the right one, as in the sense
    set spans {}
    dict for {net cs} $chans {
        set lo [tcl::mathfunc::min {*}$cs]
        set hi [tcl::mathfunc::max {*}$cs]
        if {[dict exists $riser_pins $net]} {
            if {[dict get $riser_pins $net] eq "top"} {set hi [expr {$nrows + 1}]} else {set lo -1}
        }
        if {$lo < $hi} {dict set spans $net [list $lo $hi]}
    }
    set last [expr {$rule(lanes) - 1}]
    set lane_end [lrepeat $rule(lanes) -2]
    set lane_of {}
    foreach net {VSS VDD} k [list 0 $last] {
        if {[dict exists $spans $net]} {dict set lane_of $net $k}
    }
    set order {}
    dict for {net sp} $spans {
        if {$net ne "VSS" && $net ne "VDD"} {lappend order [list $net {*}$sp]}
    }
    # each net takes the free lane nearest the mean x of its stubs, so its tracks stay short
    set mean_x {}
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach s $stubs($c) {dict lappend mean_x [lindex $s 0] [lindex $s 1]}
    }
    foreach sp [lsort -integer -index 1 $order] {
        lassign $sp net lo hi
        set xs [dict get $mean_x $net]
        set xm [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$xs]] / [llength $xs]}]
        set best -1
        for {set k 1} {$k < $last} {incr k} {
            if {[lindex $lane_end $k] >= $lo} continue
            set d [expr {abs($rule(lane0) + $k * $rule(lane_pitch) - $xm)}]
            if {$best < 0 || $d < $best_d} {
                set best $k
                set best_d $d
            }
        }
        if {$best < 0} {error "tile: no met4 lane left for $net (channels $lo to $hi)"}
        lset lane_end $best $hi
        dict set lane_of $net $best
    }
    set lane_x {}
    dict for {net k} $lane_of {dict set lane_x $net [expr {$rule(lane0) + $k * $rule(lane_pitch)}]}

    # tracks: one slot a net in each channel, shared by nets whose extents keep 0.3 um apart;
    # a stub from under ends under any stub from over that lies beside it
    for {set c 0} {$c <= $nrows} {incr c} {
        set nets {}
        set ext {}
        foreach s $stubs($c) {
            lassign $s net x side
            if {[dict exists $bars $net]} continue
            if {[lsearch $nets $net] < 0} {lappend nets $net}
            dict lappend ext $net $x
        }
        foreach net $nets {
            if {[dict exists $lane_x $net]} {dict lappend ext $net [dict get $lane_x $net]}
        }
        set before {}
        foreach a $stubs($c) {
            foreach b $stubs($c) {
                lassign $a na xa sa
                lassign $b nb xb sb
                if {$sa eq "under" && $sb eq "over" && $na ne $nb && abs($xa - $xb) < 0.42} {
                    dict lappend before $nb $na
                }
            }
        }
        # under-only nets first, then nets on both sides, then over-only nets
        set rank {}
        foreach net $nets {
            set sides [lsort -unique [lmap s $stubs($c) {if {[lindex $s 0] eq $net} {lindex $s 2} else continue}]]
            set k [expr {$sides eq "under" ? 0 : ($sides eq "over" ? 2 : 1)}]
            if {[lsearch $edge_nets $net] >= 0 && $k == 0} {set k -1}
            lappend rank [list $net $k]
        }
        set pending [lmap r [lsort -integer -index 1 $rank] {lindex $r 0}]
        set slot {}
        set used {}
        while {[llength $pending]} {
            set pick ""
            foreach net $pending {
                set ok 1
                if {[dict exists $before $net]} {
                    foreach p [dict get $before $net] {if {![dict exists $slot $p]} {set ok 0}}
                }
                if {$ok} {set pick $net; break}
            }
            if {$pick eq ""} {error "tile: stubs in channel $c cross ($pending)"}
            set pending [lsearch -all -inline -not -exact $pending $pick]
            set k 0
            if {[dict exists $before $pick]} {
                foreach p [dict get $before $pick] {set k [expr {max($k, [dict get $slot $p] + 1)}]}
            }
            if {[lsearch $edge_nets $pick] >= 0} {
                set lo 0.0
                set hi $col_w
            } else {
                set xs [dict get $ext $pick]
                set lo [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - $rule(track) / 2.0)}]
                set hi [expr {[tcl::mathfunc::max {*}$xs] + $rule(track) / 2.0}]
                if {$hi - $lo < 1.0} {set lo [expr {max(0.0, $hi - 1.0)}]}
                if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
            }
            # a slot holds nets apart by 0.3 um, and spans at most the pitch less 0.3 um
            while 1 {
                set fits 1
                set span [list $lo $hi]
                foreach u [lsearch -all -inline -index 0 $used $k] {
                    lassign $u - n ulo uhi
                    if {$lo < $uhi + 0.3 && $ulo < $hi + 0.3} {set fits 0}
                    if {[lsearch $edge_nets $n] >= 0 || [lsearch $edge_nets $pick] >= 0} {set fits 0}
                    set span [list [expr {min([lindex $span 0], $ulo)}] [expr {max([lindex $span 1], $uhi)}]]
                }
                if {$fits && ([lindex $span 1] - [lindex $span 0] <= $col_w - 0.3 ||
                        [lsearch $edge_nets $pick] >= 0)} break
                incr k
            }
            dict set slot $pick $k
            lappend used [list $k $pick $lo $hi]
        }
        set nslots($c) [expr {[llength $used] ? [tcl::mathfunc::max {*}[lmap u $used {lindex $u 0}]] + 1 : 0}]
        set tracks($c) $used
    }

    # stack from the bottom edge: channel 0, row 0, channel 1, ... Tracks may lie over the
    # half of a row that its drain-source stubs leave from; gate stubs leave the row's end.
    set first 0.35
    for {set r 0} {$r <= $nrows} {incr r} {
        set slot_y($r) {}
        for {set k 0} {$k < $nslots($r)} {incr k} {lappend slot_y($r) [expr {$first + $k * $rule(slot)}]}
        if {$r == $nrows} break
        set row [lindex $rows $r]
        set half 0.45
        foreach d [dict get $row devices] {
            lassign $d col name w l
            set half [expr {max($half, $w / 2.0 + ([dict get $row type] eq "pfet" ? 0.5 : 0.46))}]
        }
        set cy [expr {($r == 0 ? 0.3 : $row_top([expr {$r - 1}]) + 0.4) + $half}]
        if {$nslots($r)} {
            set last [lindex $slot_y($r) end]
            if {[dict get $row dir] eq "down"} {
                set cy [expr {max($cy, $last + 0.55)}]
            } else {
                set cy [expr {max($cy, $last + 0.35 + $half)}]
            }
        }
        set row_cy($r) $cy
        set row_half($r) $half
        set row_top($r) [expr {$cy + $half}]
        set first [expr {[dict get $row dir] eq "up" ? $cy + 0.55 : $row_top($r) + 0.35}]
    }
    set top_row $row_top([expr {$nrows - 1}])
    if {$nslots($nrows)} {
        set height [snap5 [expr {max([lindex $slot_y($nrows) end] + 0.35, $top_row + 0.3)}]]
    } else {
        set height [snap5 [expr {$top_row + 0.3}]]
    }

    # devices, taps, ties, local joins, gate contacts widened to met1's minimum area
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set type [dict get $row type]
        set cy $row_cy($r)
        set g2pc [expr {$type eq "pfet" ? 0.32 : 0.275}]
        foreach d [dict get $row devices] {
            lassign $d col name w l west gate east
            set xc [expr {$rule(col0) + $col * $rule(pitch)}]
            set cell [device_cell $type $w $l]
            getcell $cell child 0 0 parent [snap5 $xc]um [snap5 $cy]um
            set dx [expr {$l / 2.0 + 0.145}]
            foreach xs [list [expr {$xc - $dx}] [expr {$xc + $dx}]] {
                paint_box metal1 [expr {$xs - 0.13}] [expr {$cy - 0.16}] [expr {$xs + 0.13}] [expr {$cy + 0.16}]
            }
            set gw [expr {max(0.18, $l / 2.0 + 0.03)}]
            foreach yc [list [expr {$cy - $w / 2.0 - $g2pc}] [expr {$cy + $w / 2.0 + $g2pc}]] {
                paint_box metal1 [expr {$xc - $gw}] [expr {$yc - 0.13}] [expr {$xc + $gw}] [expr {$yc + 0.13}]
            }
            set gate_y($name) [expr {[dict get $row dir] eq "up" ? $cy - $w / 2.0 - $g2pc : $cy + $w / 2.0 + $g2pc}]
            set contact($r,$col) [list [expr {$cy - $w / 2.0 - $g2pc}] [expr {$cy + $w / 2.0 + $g2pc}] $gate $xc]
        }
        if {[dict get $row tap]} {tap_draw $type $rule(tap_x) $cy}
        dict for {net lj} $local {
            lassign $lj lr xa xb
            if {$lr == $r} {
                paint_box metal1 [expr {min($xa, $xb) - 0.13}] [expr {$cy - 0.16}] \
                    [expr {max($xa, $xb) + 0.13}] [expr {$cy + 0.16}]
            }
        }
        # one n-well a p row, edge to edge, so abutted tiles share it; two p rows in a row
        # share one well
        if {$type eq "pfet"} {
            set bottom [expr {$cy - $row_half($r)}]
            if {$r > 0 && [dict get [lindex $rows [expr {$r - 1}]] type] eq "pfet"} {
                set bottom $row_top([expr {$r - 1}])
            }
            paint_box nwell 0 $bottom $col_w [expr {$cy + $row_half($r)}]
        }
    }

    # ties: li from one gate contact to the facing one of the device beside it in its column
    foreach key [array names contact] {
        lassign [split $key ,] r col
        lassign $contact($key) yb yt gate xc
        if {$gate ne "tie"} continue
        set below [expr {$r - 1}],$col
        set above [expr {$r + 1}],$col
        if {[dict get [lindex $rows $r] dir] eq "down" && [info exists contact($below)]} {
            set y0 [lindex $contact($below) 1]
            set y1 $yb
            set other [lindex $contact($below) 2]
        } elseif {[dict get [lindex $rows $r] dir] eq "up" && [info exists contact($above)]} {
            set y0 $yt
            set y1 [lindex $contact($above) 0]
            set other [lindex $contact($above) 2]
        } else {
            error "tile: the gate in row $r, column $col ties to no gate"
        }
        if {$other eq "tie"} {error "tile: two tied gates in column $col at row $r"}
        paint_box locali [expr {$xc - 0.085}] $y0 [expr {$xc + 0.085}] $y1
    }

    # stubs to their tracks, or straight bars
    set via2s {}
    for {set r 0} {$r < $nrows} {incr r} {
        set cy $row_cy($r)
        foreach t [lindex $terms $r] {
            lassign $t kind net x ch name
            if {[dict exists $local $net]} continue
            set yt [expr {$kind eq "gate" ? $gate_y($name) : $cy}]
            if {[dict exists $bars $net]} {
                lappend bar_ends($net) $yt
                paint_square via1 $x $yt $rule(via1)
                continue
            }
            set t_y [lindex $slot_y($ch) [track_slot $tracks($ch) $net]]
            stub_draw $x $yt $t_y
            lappend via2s [list $x $t_y]
        }
    }
    dict for {net b} $bars {
        lassign $b c x
        set ys $bar_ends($net)
        paint_box metal2 [expr {$x - $rule(stub) / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
            [expr {$x + $rule(stub) / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    }

    # pins from the bottom edge to their tracks, and to the top edge
    foreach {net x} $bottom_pins {
        set t_y [lindex $slot_y(0) [track_slot $tracks(0) $net]]
        paint_box metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$t_y + 0.185}]
        paint_box metal2 [expr {$x - 0.14}] [expr {$t_y - 0.185}] [expr {$x + 0.14}] [expr {$t_y + 0.185}]
        paint_square via2 $x $t_y $rule(via2)
        lappend via2s [list $x $t_y]
        paint_box metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.1
        box values [snap5 $x]um 0.05um [snap5 $x]um 0.05um
        label $net c metal2
    }
    foreach {net x} $top_pins {
        set t_y [lindex $slot_y($nrows) [track_slot $tracks($nrows) $net]]
        paint_box metal2 [expr {$x - 0.1}] [expr {$t_y - 0.185}] [expr {$x + 0.1}] $height
        paint_box metal2 [expr {$x - 0.14}] [expr {$t_y - 0.185}] [expr {$x + 0.14}] [expr {$t_y + 0.185}]
        paint_square via2 $x $t_y $rule(via2)
        lappend via2s [list $x $t_y]
        box values [snap5 $x]um [snap5 [expr {$height - 0.05}]]um [snap5 $x]um [snap5 [expr {$height - 0.05}]]um
        label $net c metal2
    }
    foreach {net x r xt} $bottom_jogs {
        set yt $row_cy($r)
        paint_box metal2 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {$yt + 0.16}]
        paint_box metal2 [expr {min($x, $xt) - 0.08}] [expr {$yt - 0.16}] [expr {max($x, $xt) + 0.08}] [expr {$yt + 0.16}]
        box values [snap5 $x]um 0.05um [snap5 $x]um 0.05um
        label $net c metal2
    }

    # two stubs landing close together on one track: one wide via2 and met2 between them
    set vias [lsort -real -index 0 $via2s]
    foreach a $vias {
        foreach b $vias {
            lassign $a xa ya
            lassign $b xb yb
            if {abs($ya - $yb) < 0.001 && $xb > $xa && $xb - $xa < 0.5} {
                paint_box via2 [expr {$xa - 0.14}] [expr {$ya - 0.14}] [expr {$xb + 0.14}] [expr {$ya + 0.14}]
                paint_box metal2 [expr {$xa - 0.14}] [expr {$ya - 0.185}] [expr {$xb + 0.14}] [expr {$ya + 0.185}]
            }
        }
    }

    # tracks in met3, risers in met4 with via3 on each of their net's tracks
    set labelled {}
    set riser_y {}
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach u $tracks($c) {
            lassign $u k net lo hi
            set t_y [lindex $slot_y($c) $k]
            paint_box metal3 $lo [expr {$t_y - $rule(track) / 2.0}] $hi [expr {$t_y + $rule(track) / 2.0}]
            if {[dict exists $lane_x $net]} {
                paint_square via3 [dict get $lane_x $net] $t_y $rule(via3)
                dict lappend riser_y $net $t_y
            }
            if {[lsearch $edge_nets $net] >= 0 && [lsearch $labelled $net] < 0} {
                lappend labelled $net
                # label between the first two lanes, clear of their via3
                box values [snap5 [expr {$lo + 0.55}]]um [snap5 $t_y]um [snap5 [expr {$lo + 0.55}]]um [snap5 $t_y]um
                label $net c metal3
            }
        }
    }
    dict for {net x} $lane_x {
        set ys [dict get $riser_y $net]
        set lo [expr {[tcl::mathfunc::min {*}$ys] - $rule(riser) / 2.0}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + $rule(riser) / 2.0}]
        if {[dict exists $riser_pins $net]} {
            if {[dict get $riser_pins $net] eq "top"} {set hi $height} else {set lo 0.0}
        }
        # the supply risers run from edge to edge in the sense's outer lanes, for straps in
        # line with them above and below
        if {$net eq "VSS" || $net eq "VDD"} {
            set lo 0.0
            set hi $height
        }
        paint_box metal4 [expr {$x - $rule(riser) / 2.0}] $lo [expr {$x + $rule(riser) / 2.0}] $hi
        if {[dict exists $riser_pins $net]} {
            set yl [expr {[dict get $riser_pins $net] eq "top" ? $height - 0.1 : 0.1}]
            box values [snap5 $x]um [snap5 $yl]um [snap5 $x]um [snap5 $yl]um
            label $net c metal4
        }
    }
    return [list $height $lane_x]
}

# slot of a net among a channel's tracks
proc track_slot {used net} {
    foreach u $used {
        if {[lindex $u 1] eq $net} {return [lindex $u 0]}
    }
    error "tile: $net has no track"
}

lassign [tile_draw] height lanes
select top cell
gds write din.gds
puts "din: [format %.2f $col_w] x [format %.2f $height] um, risers $lanes"
quit -noprompt
