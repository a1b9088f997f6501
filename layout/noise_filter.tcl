# Noise filter layout

# Device table (from the noise_filter netlist)
# R_f: res_xhigh_po_0p35 bars in series, taps at the quarter points
set ::filter_rf_len 141.3
set ::filter_rf_bars 48
# Trailing delay resistor, res_xhigh_po_0p35 on the substrate
set ::filter_rd_len 135.6
set ::filter_rd_bars 4
# C_f: MIM units, 2 by 5
set ::filter_cf_side 27.24
# Bypass switches: name, w, d g s (l = 0.5 um, body in)
set ::filter_switches {
    xsw 6 out g1 in
    xtap1 0.42 r4 g1 in
    xtap2 0.42 r8 g1 in
    xtap3 0.42 r12 g1 in
    xdum 3 out ga out
    xtrail 0.42 out g2 in
}
set ::filter_switch_l 0.5
# Trailing delay capacitor, a PMOS on VDDA: w, l
set ::filter_cd {10 12}
# Drivers: name, w, l, d g (PMOS on VDDA, NMOS on VSS)
set ::filter_pdrivers {
    xp1 0.84 0.5 x1 byp
    xp2 0.84 0.5 g1 x1
    xp3 0.84 0.5 ga g1
    xp4 0.42 2 y dly
    xp5 0.84 0.5 z y
    xp6 0.84 0.5 g2 z
}
set ::filter_ndrivers {
    xn1 0.42 0.5 x1 byp
    xn2 0.42 0.5 g1 x1
    xn3 0.42 0.5 ga g1
    xn4 0.42 2 y dly
    xn5 0.42 0.5 z y
    xn6 0.42 0.5 g2 z
}

set ::filter_exits [dict create]

# R_f bar centres and pad heights of a res_xhigh_po_0p35 array
proc bar_x {b nwell index} {
    set first [expr {$nwell ? 1.045 : 0.74}]
    return [expr {[lindex $b 0] + 0.265 + $first + 0.83 * $index}]
}
proc pad_y {b nwell l end} {
    set oy [expr {[lindex $b 1] + 0.265}]
    if {$end eq "bottom"} {
        return [expr {$oy + ($nwell ? 1.69 : 1.65)}]
    }
    return [expr {$oy + $l + ($nwell ? 3.69 : 3.64)}]
}

# Join bars into one series chain with met1 links, top and bottom in turn
proc chain {b nwell l bars} {
    for {set k 0} {$k < $bars - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        set y [pad_y $b $nwell $l $end]
        rect m1 [expr {[bar_x $b $nwell $k] - 0.125}] [expr {$y - 0.5}] \
            [expr {[bar_x $b $nwell [expr {$k + 1}]] + 0.125}] [expr {$y + 0.5}]
    }
}

# rail is VSS for filter_n (R_f on the grounded substrate) or VDDA for filter_p
# (R_f in an n-well). Exported nets leave on met3 tracks at x = 60.
proc noise_filter {cell rail} {
    set other [expr {$rail eq "VSS" ? "VDDA" : "VSS"}]
    set nwell [expr {$rail eq "VDDA"}]
    new_block $cell

    # Channel tracks
    # The rail track is topmost so the MIM plate's drop meets no other track.
    set upper [list $rail $other in out r4 r8 r12 g1 ga g2 dly]
    set middle {in out r4 r8 r12 VDDA VSS x1 g1 ga y z g2}
    set lower {byp x1 g1 dly y z VDDA VSS}
    set tracks [tracks [list upper 77.0 $upper middle 54.0 $middle lower 40.2 $lower]]

    # R_f: bars in series, taps at the quarter points
    set l_f $::filter_rf_len
    set n_f $::filter_rf_bars
    set params [list l $l_f nx $n_f n_guard $nwell viagb 100]
    set rf [place res_xhigh_po_0p35 xr_f $params 8.0 77.7]
    chain $rf $nwell $l_f $n_f
    set yb [pad_y $rf $nwell $l_f bottom]
    pin upper in [bar_x $rf $nwell 0] $yb
    pin upper r4 [bar_x $rf $nwell [expr {$n_f / 4 - 0.5}]] $yb
    pin upper r8 [bar_x $rf $nwell [expr {$n_f / 2 - 0.5}]] $yb
    pin upper r12 [bar_x $rf $nwell [expr {3 * $n_f / 4 - 0.5}]] $yb
    pin upper out [bar_x $rf $nwell [expr {$n_f - 1}]] $yb
    pin upper $rail [bar_x $rf $nwell 5.5] [expr {[lindex $rf 1] + 0.265}]

    # Trailing delay resistor: 4 bars of 135.6 um on the substrate
    set l_d $::filter_rd_len
    set n_d $::filter_rd_bars
    set rd [place res_xhigh_po_0p35 xr_d [list l $l_d nx $n_d viagb 100] 51.0 77.7]
    chain $rd 0 $l_d $n_d
    set yb [pad_y $rd 0 $l_d bottom]
    pin upper ga [bar_x $rd 0 0] $yb
    pin upper dly [bar_x $rd 0 [expr {$n_d - 1}]] $yb
    pin upper VSS [bar_x $rd 0 [expr {$n_d / 2 - 0.5}]] [expr {[lindex $rd 1] + 0.265}]

    # C_f: ten MIM units, 2 by 5, over R_f
    # The plate joins below are drawn for 27.24 um units: redraw them if the side changes.
    set side $::filter_cf_side
    set cf [place cap_mim_m3_1 xc_f [list w $side l $side nx 2 ny 5] 0.3 80.6]
    lassign $cf mx my mtx mty
    # Join the bottom plates in met3 and drop them to the rail track
    rect m3 $mx [expr {$my + 0.6}] $mtx [expr {$my + 143.6}]
    rect m3 58.6 [dict get $tracks upper $rail] 59.6 [expr {$my + 1.0}]
    # Join the two columns' top plates under the array and bring them to out
    set xo 3.0
    set yo [dict get $tracks upper out]
    rect m4 [expr {$xo - 0.3}] [expr {$my - 0.8}] [expr {$mx + 44.38}] [expr {$my - 0.3}]
    rect m4 [expr {$mx + 13.56}] [expr {$my - 0.8}] [expr {$mx + 14.08}] [expr {$my + 0.5}]
    rect m4 [expr {$mx + 43.86}] [expr {$my - 0.8}] [expr {$mx + 44.38}] [expr {$my + 0.5}]
    rect m4 [expr {$xo - 0.3}] $yo [expr {$xo + 0.3}] [expr {$my - 0.3}]
    via3 $xo $yo 0.2
    set out_x $xo

    # Bypass switches in one deep n-well, body tied to in
    # The n-well ring overlaps the deep n-well 0.4 um outside and 1.03 um inside.
    set dx1 1.0
    set dy1 55.17
    set dx2 20.92
    set dy2 66.67
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    # n-tap along the ring's top side, on VDDA
    set ty [expr {$dy2 - 0.315}]
    rect nsd [expr {$dx1 - 0.1}] [expr {$ty - 0.3}] [expr {$dx2 + 0.1}] [expr {$ty + 0.3}]
    rect li [expr {$dx1}] [expr {$ty - 0.2}] [expr {$dx2}] [expr {$ty + 0.2}]
    rect nsc [expr {$dx1 + 0.2}] [expr {$ty - 0.085}] [expr {$dx2 - 0.2}] [expr {$ty + 0.085}]
    rect m1 [expr {$dx1 + 0.1}] [expr {$ty - 0.2}] [expr {$dx2 - 0.1}] [expr {$ty + 0.2}]
    rect mcon [expr {$dx1 + 0.3}] [expr {$ty - 0.085}] [expr {$dx2 - 0.3}] [expr {$ty + 0.085}]
    pin upper VDDA [expr {$dx2 - 0.5}] $ty

    set x 2.83
    foreach {name w d g s} $::filter_switches {
        set b [mos nfet_01v8 $name $w $::filter_switch_l 1 $x 57.0 0 [list $d $g $s in] middle upper]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # Trailing delay capacitor, a PMOS on VDDA
    lassign $::filter_cd w l
    mos pfet_01v8 xcd $w $l 1 25.6 56.5 0 {VDDA dly VDDA VDDA} middle upper

    # Drivers, upside down: PMOS abutted in one n-well, then NMOS
    set x 1.0
    foreach {name w l d g} $::filter_pdrivers {
        set b [mos pfet_01v8 $name $w $l 1 $x 41.0 1 [list $d $g VDDA VDDA] middle lower]
        set x [lindex $b 2]
    }
    set x [expr {$x + 0.5}]
    foreach {name w l d g} $::filter_ndrivers {
        set b [mos nfet_01v8 $name $w $l 1 $x 41.0 1 [list $d $g VSS VSS] middle lower]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # Wiring, with jumpers in the free strip right of the devices
    set spine {}
    for {set x 41.0} {$x < 57.9} {set x [expr {$x + 0.8}]} { lappend spine $x }
    set jumpers {
        in upper middle  out upper middle  r4 upper middle  r8 upper middle
        r12 upper middle  g1 upper middle  ga upper middle  g2 upper middle
        VDDA upper middle  VSS upper middle
        x1 middle lower  g1 middle lower  y middle lower  z middle lower
        VDDA middle lower  VSS middle lower  dly upper lower
    }
    # Exits at the cell's right edge
    set reach [dict create]
    dict lappend reach [list upper out] $out_x
    set exits [dict create]
    foreach {channel net key} [list upper $rail rail middle in in middle out out lower byp byp lower $other other] {
        dict lappend reach [list $channel $net] 60.0
        dict set exits $key [dict get $tracks $channel $net]
    }
    dict set ::filter_exits $cell $exits
    route $tracks $spine $jumpers $reach

    # Block labels
    foreach {channel net} [list upper $rail lower $other middle in middle out lower byp] {
        label_at $net m3 59.6 [dict get $tracks $channel $net]
    }
    puts "layout: $cell done"
}
