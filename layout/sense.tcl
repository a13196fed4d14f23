# sense: threshold-tracking precharge and sense of one read bitline

# device table, bottom row first: row, name, type, W, L, fingers, drain, gate, source, body.
# W is the total width, drawn as one generator instance of W/fingers a finger (rows s0 to s7:
# one generator device of that many fingers; rows m: the long legs' block, drawn by sense_pair).
# A row holds one well; a dummy has every terminal on one net.
set sense_devices {
    # trip sink beside the divider's bottom leg and its switch (one block)
    m2 XMN12_tripa   nfet 0.42 2    1  Y     G10   T12    VSS
    m2 XMN12_tripb   nfet 0.42 2    1  T12   G10   VSS    VSS
    m2 XMN6_divbota  nfet 0.42 2    1  NDIV  VDD   N6M    VSS
    m2 XMN6_divbotb  nfet 0.42 2    1  N6M   VDD   VSS    VSS
    m2 XMN13_divsw   nfet 1    0.15 1  U     PRE   NDIV   VSS

    # y keeper and reset
    4  XMN8_keep     nfet 0.42 1    1  Y     RBL   VSS    VSS
    4  XMN7_rst      nfet 0.42 0.15 1  Y     SE_B  VSS    VSS

    # inverter of y and output enable; sense PMOS between two dummies and the precharge
    # device, n1 between the two rows
    5  XMP11_yinv    pfet 0.42 0.15 1  G10   Y     VDD    VDD
    5  XMP7_en       pfet 4    0.15 1  Y     SE_B  N1     VDD
    6  XMP3_dummy_a  pfet 6    0.15 1  VDD   VDD   VDD    VDD
    6  XMP3_sense    pfet 6    0.15 1  N1    U     VDD    VDD
    6  XMP3_dummy_b  pfet 6    0.15 1  VDD   VDD   VDD    VDD
    6  XMP4_pre      pfet 3    0.15 1  N1    PRE_B RBL    VDD

    # divider: cold top leg and coupling capacitor in its own well on u, under the output stage
    7  XMN5_divtop   nfet 1.45 1    1  RBL   VDD   U      VSS
    9  XCC_u         pfet 4    1    1  U     RBL   U      U

    # output stage: domino pull-down, local inverter of y and RVG clamp, at the top under the pin
    # channel so RVG's riser stays short
    10 XMN9_dom      nfet 2    0.15 1  X     Y     VSS    VSS
    10 XMN11_yinv    nfet 1    0.15 1  G10   Y     VSS    VSS
    10 XMN10_vg      nfet 1    0.15 1  RVG   G10   VSS    VSS

    # hot top leg: four stages of eight 0.42/0.15, as eight rows of four fingers (three or four
    # drawn) in one n-well on RBL over the rows above (string block, rows s0 to s7, stages
    # d c b a a b c d)
    s0 XMP5d_0       pfet 1.68 0.15 4  RBL   VSS   P5C    RBL
    s1 XMP5c_0       pfet 1.68 0.15 4  P5B   VSS   P5C    RBL
    s2 XMP5b_0       pfet 1.68 0.15 4  P5B   VSS   P5A    RBL
    s3 XMP5a_0       pfet 1.68 0.15 4  U     VSS   P5A    RBL
    s4 XMP5a_1       pfet 1.68 0.15 4  U     VSS   P5A    RBL
    s5 XMP5b_1       pfet 1.68 0.15 4  P5B   VSS   P5A    RBL
    s6 XMP5c_1       pfet 1.68 0.15 4  P5B   VSS   P5C    RBL
    s7 XMP5d_1       pfet 1.68 0.15 4  RBL   VSS   P5C    RBL
}

# nets labelled at the left edge, and inner nets labelled for the benches
set sense_ports {PRE PRE_B SE_B X}
# nets common to every column: wells on them may reach the side edges
set sense_shared {VDD VSS PRE PRE_B SE_B}
set sense_probes {Y xsense_y U xsense_u}
# phase lines common to every column
set sense_phases {PRE PRE_B SE_B}

# drawing rules (um)
array set sense_rule {
    stub 0.28  via1 0.26  via2 0.28  via3 0.32  track 0.38  slot 0.7
    riser 0.34  lane 0.64  lane0 0.19  ngap 0.3  poverlap 0.08  top 0.55
    halo 0.64  edge 0.3
}

proc sense_snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc sense_paint {layer x1 y1 x2 y2} {
    box values [sense_snap $x1]um [sense_snap $y1]um [sense_snap $x2]um [sense_snap $y2]um
    paint $layer
}

# square of a layer centred on a point
proc sense_square {layer x y size} {
    set h [expr {$size / 2.0}]
    sense_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# well tap: tap diffusion, contact, li, mcon and a met1 pad for via1
proc sense_tap {type x y} {
    if {$type eq "pfet"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    sense_paint $diff [expr {$x - 0.145}] [expr {$y - 0.265}] [expr {$x + 0.145}] [expr {$y + 0.265}]
    sense_square $cont $x $y 0.17
    sense_paint locali [expr {$x - 0.085}] [expr {$y - 0.205}] [expr {$x + 0.085}] [expr {$y + 0.205}]
    sense_square viali $x $y 0.17
    sense_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc sense_draw {x0 y0 col_w x_vss x_rvg x_rbl x_vdd} {
    global sense_devices sense_ports sense_probes sense_shared sense_rule sense_phases
    array set R [array get sense_rule]
    set ::sense_via2 {}
    set saved_units [units]
    set saved_snap [snap]
    units microns
    snap internal

    # place the devices row by row, one generator instance a finger
    set rows {}
    foreach line [split $sense_devices "\n"] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        lassign $line row name type w l fingers drain gate source body
        if {$type ne "nfet" && $type ne "pfet"} {error "sense: $name has type $type"}
        if {[string index $row 0] eq "s"} {
            set string_rows([string range $row 1 end]) [list $name $w $l $fingers $drain $gate $source $body]
            continue
        }
        if {[string index $row 0] eq "m"} {
            set pair_row [string range $row 1 end]
            set pair_devices($name) [list $w $l $drain $gate $source]
            continue
        }
        if {$type eq "nfet" && $body ne "VSS"} {error "sense: $name has its body on $body"}
        if {[expr {$w / $fingers}] < 0.42 || $l < 0.15} {error "sense: $name is under minimum size"}
        if {![dict exists $rows $row]} {
            dict set rows $row type $type
            dict set rows $row body $body
            set row_elements($row) {}
        }
        if {[dict get $rows $row type] ne $type || [dict get $rows $row body] ne $body} {
            error "sense: row $row mixes wells at $name"
        }
        for {set f 1} {$f <= $fingers} {incr f} {
            lappend row_elements($row) [list $name $f $type [expr {$w / $fingers}] $l \
                $drain $gate $source]
        }
    }
    if {[info exists pair_row]} {
        dict set rows $pair_row [dict create type pair body VSS items {} width 0.0 \
            height 0.0 gate_nets {} sd_nets {}]
    }
    set row_order [lsort -integer [dict keys $rows]]

    # draw the instances well away, 10 um a row, to be moved into place below
    set y_draw [expr {$y0 - 1000.0}]
    foreach row $row_order {
        if {[dict get $rows $row type] eq "pair"} continue
        set type [dict get $rows $row type]
        set body [dict get $rows $row body]
        # an n-well on a net of this column alone keeps half the well spacing from each side
        set left 0.0
        set margin $R(edge)
        if {$type eq "pfet"} {
            set tap_w [expr {0.29 + 0.36}]
            set gap [expr {-$R(poverlap)}]
            if {[lsearch $sense_shared $body] < 0} {
                set left $R(halo)
                set margin $R(halo)
            }
        } else {
            set tap_w 0.29
            set gap $R(ngap)
        }
        # the tap's implant reaches 0.125 um past its diffusion
        set left [expr {max($left, $R(track) / 2.0 - $tap_w / 2.0, 0.13 - ($tap_w - 0.29) / 2.0)}]
        set x [expr {$left + $tap_w + $gap}]
        set items [list [list tap $body [expr {$left + $tap_w / 2.0}] $tap_w 0.89]]
        foreach e $row_elements($row) {
            lassign $e name f type w l drain gate source
            set inst xsense_${name}_$f
            set xd [sense_snap [expr {$x0 + $x}]]
            box values ${xd}um ${y_draw}um ${xd}um ${y_draw}um
            magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
            select cell $inst
            lassign [box values] bx1 by1 bx2 by2
            set ew [expr {$bx2 - $bx1}]
            lappend items [list mos $inst [expr {$x + $ew / 2.0}] $ew [expr {$by2 - $by1}] \
                $type $w $l $drain $gate $source]
            set x [expr {$x + $ew + $gap}]
        }
        set row_w [expr {$x - $gap}]
        set room [expr {$col_w - $margin}]
        if {$row_w > $room} {puts stdout "sense: row $row ends at $row_w um, over $room um"}
        dict set rows $row items $items
        dict set rows $row left $left
        dict set rows $row width $row_w
        set y_draw [expr {$y_draw + 10.0}]
    }

    # nets of each row's gates and of its drains, sources and tap
    foreach row $row_order {
        if {[dict get $rows $row type] eq "pair"} continue
        set height 0.0
        set gate_nets {}
        set sd_nets {}
        foreach it [dict get $rows $row items] {
            if {[lindex $it 0] eq "tap"} {
                if {[lsearch $sd_nets [lindex $it 1]] < 0} {lappend sd_nets [lindex $it 1]}
                set height [expr {max($height, [lindex $it 4])}]
                continue
            }
            lassign $it kind inst xc ew eh type w l drain gate source
            set height [expr {max($height, $eh)}]
            if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
            foreach n [list $drain $source] {
                if {[lsearch $sd_nets $n] < 0} {lappend sd_nets $n}
            }
        }
        dict set rows $row height $height
        dict set rows $row gate_nets $gate_nets
        dict set rows $row sd_nets $sd_nets
    }

    # stack bottom to top: gate tracks under each row, drain-source tracks from its centre up
    # (met3 may lie over the devices). One net of a row's gates that the row below also has
    # takes that row's top track, so the stubs from above and below never overlap.
    set y [expr {-($R(slot) - $R(track)) / 2.0}]
    set tracks {}
    set track_x {}
    set width 0.0
    set last {}
    set shared_y {}
    foreach row $row_order next [lrange $row_order 1 end] {
        if {[dict get $rows $row type] eq "pair"} {
            # the long legs' block, drawn in place with its tracks over it
            set bottom $y
            if {$last ne ""} {set bottom [expr {max($y, [lindex $last 1] + 0.4)}]}
            set pair [sense_pair [expr {$x0}] [expr {$y0 + $bottom}] [array get pair_devices]]
            foreach tr [dict get $pair tracks] {
                lassign $tr n t xs
                set t [expr {$t - $y0}]
                lappend tracks [list $n $t]
                foreach xv $xs {dict lappend track_x "$n $t" [expr {$xv - $x0}]}
            }
            set row_top [expr {[dict get $pair top] - $y0}]
            dict set rows $row bottom $bottom
            dict set rows $row top $row_top
            set y [expr {max($row_top, [dict get $pair track_top] - $y0)}]
            set last [list "nfet VSS" $row_top]
            set shared_y {}
            continue
        }
        set key "[dict get $rows $row type] [dict get $rows $row body]"
        set height [dict get $rows $row height]
        set gate_nets [dict get $rows $row gate_nets]
        set sd_nets [dict get $rows $row sd_nets]
        set gate_y $shared_y
        set own_gates {}
        foreach n $gate_nets {
            if {![dict exists $gate_y $n]} {lappend own_gates $n}
        }
        set bottom [expr {$y + [llength $own_gates] * $R(slot)}]
        if {$last ne ""} {
            lassign $last last_key last_top
            # n-wells of two nets 1.27 um apart
            if {$last_key eq $key} {
                set space 0.3
            } elseif {[string match "pfet*" $last_key] && [string match "pfet*" $key]} {
                set space 1.3
            } else {
                set space 0.4
            }
            set bottom [expr {max($bottom, $last_top + $space)}]
        }
        set ty $bottom
        foreach n $own_gates {
            dict set gate_y $n [expr {$ty - $R(slot) / 2.0}]
            lappend tracks [list $n [expr {$ty - $R(slot) / 2.0}]]
            set ty [expr {$ty - $R(slot)}]
        }
        set cy [expr {$bottom + $height / 2.0}]
        set row_top [expr {$bottom + $height}]
        set shared {}
        if {$next ne ""} {
            foreach n $sd_nets {
                if {[lsearch [dict get $rows $next gate_nets] $n] >= 0} {
                    set shared $n
                    break
                }
            }
        }
        if {$shared ne ""} {
            set sd_nets [concat [lsearch -all -inline -not -exact $sd_nets $shared] [list $shared]]
        }
        set sd_y {}
        set shared_y {}
        set ty [expr {$cy + 0.2}]
        foreach n $sd_nets {
            dict set sd_y $n [expr {$ty + $R(slot) / 2.0}]
            lappend tracks [list $n [expr {$ty + $R(slot) / 2.0}]]
            set ty [expr {$ty + $R(slot)}]
        }
        if {$shared ne ""} {dict set shared_y $shared [dict get $sd_y $shared]}
        dict set rows $row cy $cy
        dict set rows $row bottom $bottom
        dict set rows $row top $row_top
        dict set rows $row gate_y $gate_y
        dict set rows $row sd_y $sd_y
        set width [expr {max($width, [dict get $rows $row width])}]
        if {[dict get $rows $row type] eq "pfet" && [lsearch $sense_shared [dict get $rows $row body]] >= 0} {
            set width [expr {max($width, $col_w)}]
        }
        set y $ty
        set last [list $key $row_top]
    }

    # pin channel: one track a pin net at the top
    set pins [dict create VSS $x_vss RVG $x_rvg RBL $x_rbl VDD $x_vdd]
    set pin_y {}
    foreach n {VSS RVG RBL VDD} {
        dict set pin_y $n [expr {$y + $R(slot) / 2.0}]
        lappend tracks [list $n [expr {$y + $R(slot) / 2.0}]]
        set y [expr {$y + $R(slot)}]
    }
    set top [expr {max($y - ($R(slot) - $R(track)) / 2.0 + $R(top), [lindex $last 1] + $R(top))}]

    # string block over the pin channel; u joins the rows' u riser through a track at its middle
    set block [sense_strings $x0 [expr {$y0 + $top}] [array get string_rows] $x_vss $x_rvg $x_rbl $x_vdd]
    set t [expr {[dict get $block u_y] - $y0}]
    lappend tracks [list U $t]
    set block_u [list "U $t" [expr {[dict get $block u_x] - $x0}]]
    set block_top [expr {[dict get $block top] - $y0}]

    # stubs: met2 from each terminal's via1 to its net's track; x extent of every track
    dict lappend track_x {*}$block_u
    foreach row $row_order {
        if {[dict get $rows $row type] eq "pair"} {
            unset -nocomplain well
            continue
        }
        set cy [dict get $rows $row cy]
        set gate_y [dict get $rows $row gate_y]
        set sd_y [dict get $rows $row sd_y]
        set type [dict get $rows $row type]
        foreach it [dict get $rows $row items] {
            if {[lindex $it 0] eq "tap"} {
                lassign $it kind net xc
                set xa [expr {$x0 + $xc}]
                set ya [expr {$y0 + $cy}]
                sense_tap $type $xa $ya
                set t [dict get $sd_y $net]
                sense_stub_up $xa $ya [expr {$y0 + $t}]
                dict lappend track_x "$net $t" $xc
                continue
            }
            lassign $it kind inst xc ew eh dtype w l drain gate source
            select cell $inst
            lassign [box values] bx1 by1 bx2 by2
            move n [sense_snap [expr {$y0 + $cy - ($by1 + $by2) / 2.0}]]um
            set xa [expr {$x0 + $xc}]
            set ya [expr {$y0 + $cy}]

            # drain on the west side of the generator's single finger
            set dx [expr {$l / 2.0 + 0.145}]
            foreach {net side} [list $drain -1 $source 1] {
                set t [dict get $sd_y $net]
                set xs [expr {$xa + $side * $dx}]
                sense_paint metal1 [expr {$xs - 0.13}] [expr {$ya - 0.16}] [expr {$xs + 0.13}] [expr {$ya + 0.16}]
                sense_stub_up $xs $ya [expr {$y0 + $t}]
                dict lappend track_x "$net $t" [expr {$xc + $side * $dx}]
            }

            # gate from the bottom poly contact
            set g2pc [expr {$dtype eq "pfet" ? 0.32 : 0.275}]
            set yg [expr {$ya - $w / 2.0 - $g2pc}]
            set t [dict get $gate_y $gate]
            # widen both poly contacts' met1 to the minimum area
            foreach yc [list $yg [expr {2 * $ya - $yg}]] {
                sense_paint metal1 [expr {$xa - 0.18}] [expr {$yc - 0.13}] [expr {$xa + 0.18}] [expr {$yc + 0.13}]
            }
            sense_square via1 $xa $yg $R(via1)
            sense_paint metal2 [expr {$xa - $R(stub) / 2.0}] [expr {$y0 + $t - 0.185}] \
                [expr {$xa + $R(stub) / 2.0}] [expr {$yg + 0.16}]
            sense_square via2 $xa [expr {$y0 + $t}] $R(via2)
            lappend ::sense_via2 [list $xa [expr {$y0 + $t}]]
            dict lappend track_x "$gate $t" $xc
        }

        # one n-well a p row, tapped to its body net; a well common to all columns runs
        # from edge to edge and joins its neighbours'
        if {$type eq "pfet"} {
            set left [dict get $rows $row left]
            set right [dict get $rows $row width]
            if {[lsearch $sense_shared [dict get $rows $row body]] >= 0} {
                set left 0.0
                set right $col_w
            }
            set bottom [dict get $rows $row bottom]
            set key [dict get $rows $row body]
            # join the well of the row below when it is on the same net
            if {[info exists well] && [lindex $well 0] eq $key} {
                lassign $well key_below left_below right_below top_below
                set bottom $top_below
                set left [expr {min($left, $left_below)}]
                set right [expr {max($right, $right_below)}]
            }
            sense_paint nwell [expr {$x0 + $left}] [expr {$y0 + $bottom}] \
                [expr {$x0 + $right}] [expr {$y0 + [dict get $rows $row top]}]
            set well [list $key $left $right [dict get $rows $row top]]
        } else {
            unset -nocomplain well
        }
    }

    # two stubs landing close together on one track: one wide via2 and met2 between them
    set vias [lsort -real -index 0 $::sense_via2]
    foreach a $vias {
        foreach b $vias {
            lassign $a xa ya
            lassign $b xb yb
            if {abs($ya - $yb) < 0.001 && $xb > $xa && $xb - $xa < 0.5} {
                sense_paint via2 [expr {$xa - 0.14}] [expr {$ya - 0.14}] [expr {$xb + 0.14}] [expr {$ya + 0.14}]
                sense_paint metal2 [expr {$xa - 0.14}] [expr {$ya - 0.185}] [expr {$xb + 0.14}] [expr {$ya + 0.185}]
            }
        }
    }

    # pins: met2 from the pin track to the top edge; a pin near a side edge meets its track
    # through a short met2 jog, so the track keeps clear of the neighbouring column
    dict for {net xp} $pins {
        set t [dict get $pin_y $net]
        set xv [expr {min(max($xp, $R(track) / 2.0), $col_w - $R(edge) - $R(track) / 2.0)}]
        sense_square via2 [expr {$x0 + $xv}] [expr {$y0 + $t}] $R(via2)
        sense_paint metal2 [expr {$x0 + min($xp - 0.15, $xv - $R(stub) / 2.0)}] [expr {$y0 + $t - 0.185}] \
            [expr {$x0 + max($xp + 0.15, $xv + $R(stub) / 2.0)}] [expr {$y0 + $t + 0.185}]
        sense_paint metal2 [expr {$x0 + $xp - 0.15}] [expr {$y0 + $t}] \
            [expr {$x0 + $xp + 0.15}] [expr {$y0 + $top}]
        dict lappend track_x "$net $t" $xv
    }

    # risers: met4 joining each net's tracks, packed into lanes from the left
    set spans {}
    foreach tr $tracks {
        lassign $tr net t
        if {![dict exists $spans $net]} {
            dict set spans $net [list $t $t]
        } else {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $t)}] [expr {max($hi, $t)}]]
        }
    }
    set order {}
    dict for {net span} $spans {
        if {[lindex $span 0] < [lindex $span 1]} {lappend order [list $net {*}$span]}
    }
    # VSS on the left lane and VDD on the right shield the column's risers from its neighbours'
    set lane_top {}
    set lane_of {}
    set lane_x {}
    # u takes the first lane alone, beside the block's left edge, clear of its string risers
    foreach sp $order {
        if {[lindex $sp 0] eq "U"} {
            lappend lane_top [lindex $sp 2]
            dict set lane_of U [list 1 {*}[lrange $sp 1 2]]
        }
    }
    foreach sp [lsort -real -index 1 $order] {
        lassign $sp net lo hi
        if {$net eq "VSS" || $net eq "VDD" || $net eq "U"} continue
        set k 0
        while {$k < [llength $lane_top] && [lindex $lane_top $k] + $R(slot) > $lo + 0.001} {incr k}
        if {$k == [llength $lane_top]} {lappend lane_top $hi} else {lset lane_top $k $hi}
        dict set lane_of $net [list [expr {$k + 1}] $lo $hi]
    }
    set lanes [expr {[llength $lane_top] + 2}]
    foreach sp $order {
        lassign $sp net lo hi
        if {$net eq "VSS"} {dict set lane_of $net [list 0 $lo $hi]}
        if {$net eq "VDD"} {dict set lane_of $net [list [expr {$lanes - 1}] $lo $hi]}
    }

    # spread the lanes over the width to keep the risers' coupling low
    set lane_right [expr {$col_w - $R(edge) - $R(track) / 2.0}]
    set pitch $R(lane)
    if {$lanes > 1} {set pitch [expr {max($R(lane), ($lane_right - $R(lane0)) / ($lanes - 1))}]}
    dict for {net lane} $lane_of {
        lassign $lane k lo hi
        set xr [sense_snap [expr {$R(lane0) + $k * $pitch}]]
        dict set lane_x $net $xr
        sense_paint metal4 [expr {$x0 + $xr - $R(riser) / 2.0}] [expr {$y0 + $lo - $R(riser) / 2.0}] \
            [expr {$x0 + $xr + $R(riser) / 2.0}] [expr {$y0 + $hi + $R(riser) / 2.0}]
    }
    set width [expr {max($width, $R(lane0) * 2 + ($lanes - 1) * $pitch)}]
    if {$width > $col_w} {puts stdout "sense: $width um wide with $lanes riser lanes, over $col_w um"}

    # tracks: met3 over every stub, riser and pin of the net; ports run to the left edge
    set labelled {}
    foreach tr $tracks {
        lassign $tr net t
        set xs [dict get $track_x "$net $t"]
        if {[dict exists $lane_x $net]} {
            set xr [dict get $lane_x $net]
            lappend xs $xr
            sense_square via3 [expr {$x0 + $xr}] [expr {$y0 + $t}] $R(via3)
        }
        set lo [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - $R(track) / 2.0)}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + $R(track) / 2.0}]
        if {[lsearch $sense_ports $net] >= 0 && [lsearch $labelled $net] < 0} {set lo 0.0}
        # phase lines run from edge to edge, so abutted columns share them
        set phase [expr {[lsearch $sense_phases $net] >= 0}]
        if {$phase} {
            set lo 0.0
            set hi $col_w
        }
        # min area: lengthen a short track to the left
        if {$hi - $lo < 1.0} {set lo [expr {max(0.0, $hi - 1.0)}]}
        if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
        if {!$phase && $hi > $col_w - $R(edge)} {puts stdout "sense: $net track ends at $hi um, over [expr {$col_w - $R(edge)}] um"}
        set ya [expr {$y0 + $t}]
        sense_paint metal3 [expr {$x0 + $lo}] [expr {$ya - $R(track) / 2.0}] [expr {$x0 + $hi}] \
            [expr {$ya + $R(track) / 2.0}]
        set text $net
        if {[dict exists $sense_probes $net]} {set text [dict get $sense_probes $net]}
        if {([lsearch $sense_ports $net] >= 0 || [dict exists $sense_probes $net]) && \
                [lsearch $labelled $net] < 0} {
            lappend labelled $net
            sense_paint metal3 [expr {$x0 + $lo}] [expr {$ya - $R(track) / 2.0}] \
                [expr {$x0 + $lo + 0.3}] [expr {$ya + $R(track) / 2.0}]
            label $text c metal3
        }
    }

    select clear
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    units {*}$saved_units
    snap $saved_snap
    return [dict create height [sense_snap $block_top] width [sense_snap $width] lanes $lanes]
}

# via1 on a met1 pad, met2 up to a track, via2 on the track
proc sense_stub_up {x y t} {
    global sense_rule
    sense_square via1 $x $y $sense_rule(via1)
    sense_paint metal2 [expr {$x - $sense_rule(stub) / 2.0}] [expr {$y - 0.16}] \
        [expr {$x + $sense_rule(stub) / 2.0}] [expr {$t + 0.185}]
    sense_square via2 $x $t $sense_rule(via2)
    lappend ::sense_via2 [list $x $t]
}

# string block: eight rows of three or four 0.42/0.15 fingers at a 1.06 um pitch in one n-well
# on RBL. Neighbouring rows share one net (d c b a a b c d from the foot), joined in met1 straight
# across the gap between them; the gates of all rows meet in poly bars over the gaps, on VSS.
# RBL runs along the foot and the head, u leaves from the middle gap to the left.
proc sense_strings {x0 yb rows x_vss x_rvg x_rbl x_vdd} {
    global sense_rule
    array set S $rows
    set pitch 1.06
    set xc [expr {$x0 + $x_rbl}]
    set fp 0.48
    set nf [lindex $S(0) 3]
    if {$nf != 3 && $nf != 4} {error "sense: string rows of $nf fingers, not 3 or 4"}
    set c [expr {$nf / 2.0}]
    set half [expr {$c * $fp + 0.145}]

    # jogs of RVG to the left and VDD to the right edge around the block, RBL up into its foot
    set yj [expr {$yb + 0.3}]
    set y0r [expr {$yb + 1.75}]
    set y7r [expr {$y0r + 7 * $pitch}]
    set yt [expr {$y7r + 1.75}]
    set top [expr {$y7r + 2.15}]
    set x_rvg2 [expr {$x0 + 0.75}]
    set x_vdd2 [expr {$x0 + 4.75}]
    set x_link [expr {$x0 + 4.15}]
    foreach {xa xb} [list [expr {$x0 + $x_rvg}] $x_rvg2 [expr {$x0 + $x_vdd}] $x_vdd2] {
        sense_paint metal2 [expr {$xa - 0.1}] $yb [expr {$xa + 0.1}] [expr {$yj + 0.14}]
        sense_paint metal2 [expr {min($xa, $xb) - 0.1}] [expr {$yj - 0.14}] [expr {max($xa, $xb) + 0.1}] [expr {$yj + 0.14}]
        sense_paint metal2 [expr {$xb - 0.1}] [expr {$yj - 0.14}] [expr {$xb + 0.1}] [expr {$yt + 0.14}]
        sense_paint metal2 [expr {min($xa, $xb) - 0.1}] [expr {$yt - 0.14}] [expr {max($xa, $xb) + 0.1}] [expr {$yt + 0.14}]
        sense_paint metal2 [expr {$xa - 0.1}] [expr {$yt - 0.14}] [expr {$xa + 0.1}] $top
    }
    sense_paint metal2 [expr {$x0 + $x_vss - 0.1}] $yb [expr {$x0 + $x_vss + 0.1}] $top

    # rows: one generator device of three or four fingers each, drains on the even contacts
    set names {}
    for {set r 0} {$r < 8} {incr r} {
        lassign $S($r) name w l fingers drain gate source body
        if {$fingers != $nf || $l != 0.15 || $gate ne "VSS" || $body ne "RBL"} {
            error "sense: string row $r ($name) is not $nf 0.42/0.15 fingers on VSS in RBL"
        }
        set y [expr {$y0r + $r * $pitch}]
        set inst xsense_${name}
        box values ${xc}um ${y}um ${xc}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $inst w [expr {$w / $fingers}] l $l \
            nf $fingers m 1 guard 0 topc 1 botc 1 full_metal 0 viasrc 0 viadrn 0 viagate 0
        select cell $inst
        lassign [box values] bx1 by1 bx2 by2
        move e [sense_snap [expr {$xc - ($bx1 + $bx2) / 2.0}]]um
        move n [sense_snap [expr {$y - ($by1 + $by2) / 2.0}]]um
        for {set k 0} {$k <= $nf} {incr k} {
            set nets($r,$k) [expr {$k % 2 == 0 ? $drain : $source}]
            sense_square viali [expr {$xc + ($k - $c) * $fp}] $y 0.17
        }
    }

    # met1 across each gap on the contacts that both rows share (odd and even contacts in
    # turn), met2 along the gap
    set straps {}
    for {set r 0} {$r < 7} {incr r} {
        set y [expr {$y0r + $r * $pitch}]
        set yg [expr {$y + $pitch / 2.0}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == $r % 2} continue
            if {$nets($r,$k) ne $nets([expr {$r + 1}],$k)} {error "sense: string rows $r and [expr {$r + 1}] differ at contact $k"}
            set net $nets($r,$k)
            set x [expr {$xc + ($k - $c) * $fp}]
            sense_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + $pitch + 0.145}]
            sense_square via1 $x $yg 0.26
            lappend xs $x
        }
        dict set straps $r [list $net $yg $xs]
    }

    # RBL at the foot and the head: met1 bars over the end contacts, the head's over the well tap
    set yf [expr {$y0r - 0.87}]
    set yh [expr {$y7r + 1.06}]
    foreach {r yr ybar} [list 0 $y0r $yf 7 $y7r $yh] {
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [expr {$xc + ($k - $c) * $fp}]
            sense_paint metal1 [expr {$x - 0.13}] [expr {min($yr, $ybar) - 0.145}] [expr {$x + 0.13}] [expr {max($yr, $ybar) + 0.145}]
        }
        sense_paint metal1 [expr {$xc - $c * $fp - 0.13}] [expr {$ybar - 0.13}] [expr {$x_link + 0.16}] [expr {$ybar + 0.13}]
        foreach x [list $x_link $xc] {
            sense_square via1 $x $ybar 0.26
            sense_square metal2 $x $ybar 0.32
        }
    }
    sense_paint metal2 [expr {$x_link - 0.1}] [expr {$yf - 0.16}] [expr {$x_link + 0.1}] [expr {$yh + 0.16}]
    sense_paint metal2 [expr {$xc - 0.1}] $yb [expr {$xc + 0.1}] [expr {$yf + 0.16}]
    sense_paint metal2 [expr {$xc - 0.1}] [expr {$yh - 0.16}] [expr {$xc + 0.1}] $top
    sense_paint nsubdiff [expr {$xc - $c * $fp - 0.145}] [expr {$yh - 0.205}] [expr {$xc + $c * $fp + 0.145}] [expr {$yh + 0.205}]
    sense_paint locali [expr {$xc - $c * $fp - 0.085}] [expr {$yh - 0.165}] [expr {$xc + $c * $fp + 0.085}] [expr {$yh + 0.165}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $c) * $fp}]
        sense_square nsubdiffcont $x $yh 0.17
        sense_square viali $x $yh 0.17
    }
    sense_paint nwell [expr {$xc - $half - 0.18}] [expr {$y0r - 0.8}] [expr {$xc + $half + 0.18}] [expr {$yh + 0.39}]

    # inner nodes: a met3 riser joins the two gaps of each, to the right of the middle
    set riser_x [dict create P5A [expr {$xc - 0.2}] P5B [expr {$xc + 0.5}] P5C [expr {$xc + 1.2}]]
    set u_x [expr {$xc - $half - 0.05}]
    set spans {}
    dict for {r strap} $straps {
        lassign $strap net yg xs
        if {[dict exists $riser_x $net]} {
            set xr [dict get $riser_x $net]
            lappend xs $xr
            sense_square via2 $xr $yg 0.28
            sense_paint metal2 [expr {$xr - 0.185}] [expr {$yg - 0.185}] [expr {$xr + 0.185}] [expr {$yg + 0.185}]
            dict lappend spans $net $yg
        } elseif {$net eq "U"} {
            lappend xs $u_x
            sense_square via2 $u_x $yg 0.28
            sense_paint metal2 [expr {$u_x - 0.185}] [expr {$yg - 0.185}] [expr {$u_x + 0.185}] [expr {$yg + 0.185}]
            set u_y $yg
        } else {
            error "sense: string gap $r on $net"
        }
        sense_paint metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$yg - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$yg + 0.16}]
    }
    dict for {net ys} $spans {
        set xr [dict get $riser_x $net]
        sense_paint metal3 [expr {$xr - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
            [expr {$xr + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    }

    # gates: poly bars over the gaps (li over their pads), a poly spine on the left, tied to the
    # VSS track
    set gx [expr {($c - 0.5) * $fp + 0.165}]
    set xs1 [expr {$xc - $half - 0.375}]
    set xs0 [expr {$xs1 - 0.3}]
    for {set r 0} {$r < 7} {incr r} {
        set y [expr {$y0r + $r * $pitch}]
        sense_paint poly $xs0 [expr {$y + 0.34}] [expr {$xc + $gx}] [expr {$y + $pitch - 0.34}]
        sense_paint locali [expr {$xc - $gx}] [expr {$y + 0.445}] [expr {$xc + $gx}] [expr {$y + 0.615}]
    }
    sense_paint poly $xs0 [expr {$y0r + 0.34}] $xs1 [expr {$y0r + 6 * $pitch + $pitch - 0.34}]
    set yv [expr {$y0r + 0.53}]
    set xv [expr {($xs0 + $xs1) / 2.0}]
    sense_square polycont $xv $yv 0.17
    sense_paint locali [expr {$xv - 0.085}] [expr {$yv - 0.165}] [expr {$xv + 0.085}] [expr {$yv + 0.165}]
    sense_square viali $xv $yv 0.17
    sense_paint metal1 [expr {$x0 + $x_vss - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.145}] [expr {$yv + 0.16}]
    sense_square via1 [expr {$x0 + $x_vss}] $yv 0.26
    sense_square metal2 [expr {$x0 + $x_vss}] $yv 0.32

    return [dict create top $top u_x $u_x u_y $u_y]
}

# via1 on a met1 pad at (x, y), met2 up or down to a track at t, via2 on the track
proc sense_stub {x y t} {
    global sense_rule
    sense_square via1 $x $y $sense_rule(via1)
    sense_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sense_paint metal2 [expr {$x - $sense_rule(stub) / 2.0}] [expr {min($y - 0.16, $t - 0.185)}] \
        [expr {$x + $sense_rule(stub) / 2.0}] [expr {max($y + 0.16, $t + 0.185)}]
    sense_square via2 $x $t $sense_rule(via2)
    lappend ::sense_via2 [list $x $t]
}

# one generator device turned a quarter (drain up), its gate centred on (x, y); the gate
# contact on the left or the right
proc sense_turned {name type w l x y side} {
    set top [expr {$side eq "right" ? 1 : 0}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 \
        guard 0 topc $top botc [expr {1 - $top}] full_metal 1 viasrc 100 viadrn 100 viagate 100
    select cell $name
    clockwise 90
    lassign [box values] bx1 by1 bx2 by2
    # the gate sits 0.13 um of poly end from the side without a contact
    set gx [expr {$side eq "right" ? $bx1 + $w / 2.0 + 0.13 : $bx2 - $w / 2.0 - 0.13}]
    move e [sense_snap [expr {$x - $gx}]]um
    move n [sense_snap [expr {$y - ($by1 + $by2) / 2.0}]]um
}

# trip sink and divider bottom leg side by side, drains up, sources on one VSS bar at the foot:
# MN12 as two devices sharing T12's diffusion, MN6 under its switch MN13, both long legs drawn
# alike from one foot. Not a matched pair: no common centroid or end dummies, and MN13 holds
# MN6's drain at 0.65 to 1.1 V while MN12's is y.
proc sense_pair {x0 yb devices} {
    global sense_rule
    array set D $devices
    foreach n {XMN12_tripa XMN12_tripb XMN6_divbota XMN6_divbotb XMN13_divsw} {
        if {![info exists D($n)]} {error "sense: matched pair has no $n"}
    }
    lassign $D(XMN12_tripa) wa la ya_net ga ta
    lassign $D(XMN12_tripb) wb lb tb gb vb
    lassign $D(XMN6_divbota) w6 l6 n6 g6 m6
    lassign $D(XMN6_divbotb) w6b l6b m6b g6b v6
    lassign $D(XMN13_divsw) w13 l13 u13 g13 n13
    if {$ta ne $tb || $n13 ne $n6 || $vb ne $v6 || $ga ne $gb || $wa != $wb || $la != $lb ||
            $m6 ne $m6b || $g6 ne $g6b || $w6 != $wa || $w6b != $wa || $l6 != $la || $l6b != $la} {
        error "sense: matched pair is not MN12 and MN6 (each two alike in series, the same) under MN13"
    }
    set xa [expr {$x0 + 1.25}]
    set xb [expr {$x0 + 2.45}]
    set yv [expr {$yb + 0.7}]

    # MN12: two devices on one diffusion, gates contacted on the left
    set da [expr {$la / 2.0 + 0.145}]
    sense_turned xsense_XMN12_tripb_1 nfet $wb $lb $xa [expr {$yv + $da}] left
    sense_turned xsense_XMN12_tripa_1 nfet $wa $la $xa [expr {$yv + 3 * $da}] left
    set y_a [expr {$yv + 4 * $da}]
    set xg12 [expr {$xa - $wa / 2.0 - 0.275}]
    sense_paint locali [expr {$xg12 - 0.085}] [expr {$yv + $da}] [expr {$xg12 + 0.085}] [expr {$yv + 3 * $da}]

    # MN6: two devices on one diffusion as MN12, then MN13 over it, NDIV joined in met1; gates
    # contacted on the right
    set d6 [expr {$l6 / 2.0 + 0.145}]
    sense_turned xsense_XMN6_divbotb_1 nfet $w6 $l6 $xb [expr {$yv + $d6}] right
    sense_turned xsense_XMN6_divbota_1 nfet $w6 $l6 $xb [expr {$yv + 3 * $d6}] right
    set yn [expr {$yv + 4 * $d6}]
    set yn2 [expr {$yn + 0.6}]
    set d13 [expr {$l13 / 2.0 + 0.145}]
    sense_turned xsense_XMN13_divsw_1 nfet $w13 $l13 $xb [expr {$yn2 + $d13}] right
    set y_u [expr {$yn2 + 2 * $d13}]
    sense_paint metal1 [expr {$xb - 0.13}] [expr {$yn - 0.1}] [expr {$xb + 0.13}] [expr {$yn2 + 0.1}]
    set xg6 [expr {$xb + $w6 / 2.0 + 0.275}]
    sense_paint locali [expr {$xg6 - 0.085}] [expr {$yv + $d6}] [expr {$xg6 + 0.085}] [expr {$yv + 3 * $d6}]
    set xg13 [expr {$xb + $w13 / 2.0 + 0.275}]
    set yg13 [expr {$yn2 + $d13}]

    # VSS bar under both sources, clear of MN12's gate contacts, to the tap on the left
    set xt [expr {$x0 + 0.275}]
    set ys [expr {$yv - 0.3}]
    sense_tap nfet $xt $ys
    sense_paint metal1 $xt [expr {$ys - 0.15}] [expr {$xb + 0.21}] $yv

    # stubs to tracks over the block, one x a net
    set top [expr {max($y_a, $y_u) + 0.4}]
    set slot $sense_rule(slot)
    set t0 [expr {$yv + 0.9}]
    set stubs [list \
        $vb  $xt  $ys \
        $g6  $xg6 [expr {$yv + $d6}] \
        $ga  $xg12 [expr {$yv + $da}] \
        $g13 [expr {$xg13 + 0.42}] $yg13 \
        $ya_net $xa $y_a \
        $u13 $xb $y_u]
    sense_paint metal1 $xg13 [expr {$yg13 - 0.13}] [expr {$xg13 + 0.58}] [expr {$yg13 + 0.13}]
    set tracks {}
    set k 0
    foreach {net x y} $stubs {
        set t [expr {$t0 + $k * $slot}]
        sense_stub $x $y $t
        lappend tracks [list $net $t [list $x]]
        incr k
    }
    return [dict create tracks $tracks top $top track_top [expr {$t0 + ($k - 0.5) * $slot}]]
}
