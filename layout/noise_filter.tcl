# Noise filter layout

# Device table (from the noise_filter netlist)
# R_f: res_xhigh_po_0p35 bars in series, 14 a quarter, taps at the quarter points.
# 141.3 um bars would stand 147 um tall with their heads, over the 145 um cell.
set ::filter_rf_len 121.115
set ::filter_rf_bars 56
# Trailing delay resistor, res_xhigh_po_0p35 on the substrate
set ::filter_rd_len 90.4
set ::filter_rd_bars 6
# C_f: MIM units, 2 by 5, rows 1.54 um apart
# The generator's 1.6 um would leave no room for met3 under the array within 145 um.
set ::filter_cf_side 27.24
set ::filter_cf_gap 1.14
# Bypass switches, top down in one column: name, w, left strip, gate, right strip
# (l = 0.5 um, body in)
set ::filter_switches {
    xsw 6 out g1 in
    xdum 3 out ga out
    xtrail 0.42 out g2 in
    xtap3 0.42 r12 g1 in
    xtap2 0.42 r8 g1 in
    xtap1 0.42 r4 g1 in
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
set ::filter_box [dict create]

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

# Join bars into one series chain with met1 links; the first link is at the end named
proc chain {b nwell l bars first} {
    set other [expr {$first eq "top" ? "bottom" : "top"}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? $first : $other}]
        set y [pad_y $b $nwell $l $end]
        rect m1 [expr {[bar_x $b $nwell $k] - 0.125}] [expr {$y - 0.5}] \
            [expr {[bar_x $b $nwell [expr {$k + 1}]] + 0.125}] [expr {$y + 0.5}]
    }
}

# Wiring under the MIMs: met1 tracks (draw.tcl's router with layer m1), met2 stubs
# and lanes, met1 crossings

# Horizontal met2 from x1 to x2 at y, with via1 at the ends named in vias
proc filter_lane {x1 x2 y net what {vias {}}} {
    set pieces [list [list [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]]]
    foreach x $vias { lappend pieces [track_pad $x $y m1] }
    set clash [claim $x1 $y $y $net $what $pieces]
    if {$clash ne ""} { error "met2 clash between $what and $clash" }
    rect m2 {*}[lindex $pieces 0]
    foreach x $vias { via1 $x $y }
}

# Exit: met2 from a track (or met2 at yt) down to the box's bottom edge, via2 and a
# labelled met3 pad
proc filter_exit {x yt net {via 1}} {
    set pads [list [track_pad $x $yt m1] [list [expr {$x - 0.185}] 0.0 [expr {$x + 0.185}] 0.37]]
    set clash [claim $x 0.0 $yt $net "$net exit" $pads]
    if {$clash ne ""} { error "met2 clash between the $net exit and $clash" }
    if {$via} { via1 $x $yt }
    rect m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] $yt
    rect m2 [expr {$x - 0.185}] 0.0 [expr {$x + 0.185}] 0.37
    rect m3 [expr {$x - 0.4}] 0.0 [expr {$x + 0.4}] 0.35
    rect via2 [expr {$x - 0.14}] 0.035 [expr {$x + 0.14}] 0.315
    label_at $net m3 $x 0.175
}

# rail is VSS for filter_n (R_f on the grounded substrate) or VDDA for filter_p
# (R_f in an n-well). Every device lies under the MIMs; exits leave on the bottom edge.
proc noise_filter {cell rail} {
    set nwell [expr {$rail eq "VDDA"}]
    new_block $cell

    # C_f: ten MIM units, 2 by 5
    # Under the array, 1.34 um clear of the capm, lies a 0.35 um strip for the
    # exits' met3 pads and the top plates' met4.
    set side $::filter_cf_side
    set cf [place cap_mim_m3_1 xc_f [list w $side l $side nx 2 ny 5 cap_spacing $::filter_cf_gap] 0.0 0.97]
    lassign $cf mx my mtx mty
    set capm_bottom [expr {$my + 0.77}]
    # Join the bottom plates in met3 (rail)
    rect m3 $mx [expr {$capm_bottom - 0.2}] $mtx [expr {$mty - 0.57}]

    # Exits, local x on the bottom edge
    set exit_x [dict create out 50.0 in 51.2 byp 52.4 VDDA 53.6 VSS 54.8]

    # Channel tracks in the bottom band: upper above the drivers, lower below them
    # Tracks above 13 um run over the delay capacitor too.
    set upper {in dly VDDA VSS ga g1 g2 x1 y z}
    set lower {byp x1 g1 dly y z VDDA VSS}
    set tracks [dict create]
    foreach {channel top nets} [list upper 14.4 $upper lower 5.5 $lower] {
        set i 0
        foreach net $nets {
            dict set tracks $channel $net [expr {$top - 0.6 * $i}]
            incr i
        }
    }
    set reach [dict create]

    # R_f: 56 bars, in at bar 0 and taps at the quarter points, all on the top heads
    set l_f $::filter_rf_len
    set n_f $::filter_rf_bars
    set rf [place res_xhigh_po_0p35 xr_f [list l $l_f nx $n_f n_guard $nwell viagb 100] 0.0 17.0]
    chain $rf $nwell $l_f $n_f bottom
    set yt [pad_y $rf $nwell $l_f top]
    set rf_pin(in) [bar_x $rf $nwell 0]
    set rf_pin(r4) [bar_x $rf $nwell [expr {$n_f / 4 - 0.5}]]
    set rf_pin(r8) [bar_x $rf $nwell [expr {$n_f / 2 - 0.5}]]
    set rf_pin(r12) [bar_x $rf $nwell [expr {3 * $n_f / 4 - 0.5}]]
    set rf_pin(out) [bar_x $rf $nwell [expr {$n_f - 1}]]
    # Guard ring to the rail, with the MIM bottom plate dropped on the way
    set ring_y [expr {[lindex $rf 1] + 0.265}]
    set xr [stub {28.2 28.6 29.0 29.4 29.8} $ring_y [dict get $tracks upper $rail] $rail "R_f ring" m1]
    dict lappend reach [list upper $rail] $xr
    via2 $xr 16.3

    # Trailing delay resistor: 6 bars, ga on bar 0 and dly on bar 5, both at the bottom
    set l_d $::filter_rd_len
    set n_d $::filter_rd_bars
    set rd [place res_xhigh_po_0p35 xr_d [list l $l_d nx $n_d viagb 100] 51.485 17.0]
    chain $rd 0 $l_d $n_d top
    set yb [pad_y $rd 0 $l_d bottom]
    pin upper ga [bar_x $rd 0 0] $yb
    pin upper dly [bar_x $rd 0 [expr {$n_d - 1}]] $yb
    pin upper VSS 55.5 [expr {[lindex $rd 1] + 0.265}]

    # Bypass switches in one deep n-well at the top right, body tied to in
    # The n-well ring overlaps the deep n-well 0.4 um outside and 1.03 um inside.
    # The deep n-well keeps 4.5 um from the cell's right edge, for the n-wells of the
    # middle column; in filter_p the ring joins R_f's n-well, both on VDDA.
    set dx1 48.7
    set dy1 115.0
    set dx2 54.9
    set dy2 140.82
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    # n-tap along the ring's bottom side, on VDDA
    set ty [expr {$dy1 + 0.315}]
    rect nsd [expr {$dx1 - 0.1}] [expr {$ty - 0.3}] [expr {$dx2 + 0.1}] [expr {$ty + 0.3}]
    rect li [expr {$dx1}] [expr {$ty - 0.2}] [expr {$dx2}] [expr {$ty + 0.2}]
    rect nsc [expr {$dx1 + 0.2}] [expr {$ty - 0.085}] [expr {$dx2 - 0.2}] [expr {$ty + 0.085}]
    rect m1 [expr {$dx1 + 0.1}] [expr {$ty - 0.2}] [expr {$dx2 - 0.1}] [expr {$ty + 0.2}]
    rect mcon [expr {$dx1 + 0.3}] [expr {$ty - 0.085}] [expr {$dx2 - 0.3}] [expr {$ty + 0.085}]
    pin upper VDDA 54.5 $ty
    if {$nwell} { rect nwell [lindex $rf 2] [expr {$dy1 - 0.4}] [expr {$dx1 - 0.4}] [expr {$dy2 + 0.4}] }

    # Columns beside the switches: out on the left, then in and the gate lines
    set x_out 49.9
    set x_in 52.4
    set x_gate [dict create g1 53.0 ga 53.5 g2 54.0]
    set l $::filter_switch_l
    set y [expr {$dy2 - 1.53}]
    set out_ys {}
    set top_in 0.0
    foreach {name w left g right} $::filter_switches {
        set y [expr {$y - ($w + 1.68)}]
        set b [mos nfet_01v8 $name $w $l 1 [expr {$dx1 + 1.53}] $y 0 [list $right $g $left in] well well]
        lassign $b bx by
        set ox [expr {$bx + 0.265}]
        set xl [expr {$ox + 0.57}]
        set xrs [expr {$xl + $l + 0.29}]
        set xg [expr {$ox + 0.715 + $l / 2.0}]
        set ys [expr {$by + 0.885}]
        set yg [expr {$by + 0.265 + $w + 0.78}]
        set yr [expr {$by + 0.265 + $w + 1.26}]
        set sw($name) [list $xl $ys]
        # Gate to its column on met1, under in's
        set xc [dict get $x_gate $g]
        rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xc + 0.16}] [expr {$yg + 0.15}]
        pin upper $g $xc $yg
        # Ring to in on met2, from the ring's left end
        filter_lane [expr {$ox + 0.2}] $x_in $yr in "$name ring" [list [expr {$ox + 0.2}]]
        set top_in [expr {max($top_in, $yr)}]
        # Right strip
        if {$right eq "in"} {
            rect m1 [expr {$xrs - 0.115}] [expr {$ys - 0.15}] [expr {$x_in + 0.16}] [expr {$ys + 0.15}]
            via1 $x_in $ys
        } else {
            filter_lane $xl $xrs $ys $right "$name strips" [list $xl $xrs]
        }
        # Left strip: out to its column on met1; the taps meet R_f's lanes
        if {$left eq "out"} {
            rect m1 [expr {$x_out - 0.16}] [expr {$ys - 0.15}] [expr {$xl + 0.115}] [expr {$ys + 0.15}]
            via1 $x_out $ys
            lappend out_ys $ys
        }
        set y [expr {$y - 0.4}]
    }
    dict unset ::pins well
    set y_in [expr {[lindex $sw(xtap1) 1] - 1.0}]
    # out and in columns
    set out_top [tcl::mathfunc::max {*}$out_ys]
    set out_bot [tcl::mathfunc::min {*}$out_ys]
    foreach {x y1 y2 net} [list $x_out $out_bot $out_top out $x_in $y_in $top_in in] {
        set clash [claim $x $y1 $y2 $net "$net column" {}]
        if {$clash ne ""} { error "met2 clash between the $net column and $clash" }
    }
    rect m2 [expr {$x_out - 0.15}] $out_bot [expr {$x_out + 0.15}] $out_top
    rect m2 [expr {$x_in - 0.15}] $y_in [expr {$x_in + 0.15}] $top_in

    # R_f's lanes over its bars to the switches; a lane further left lies lower
    foreach {net name} {r4 xtap1 r8 xtap2 r12 xtap3} {
        lassign $sw($name) xl ys
        filter_lane $rf_pin($net) $xl $ys $net "$net lane" [list $xl]
        set clash [claim $rf_pin($net) $ys $yt $net "$net riser" [list [track_pad $rf_pin($net) $yt m1]]]
        if {$clash ne ""} { error "met2 clash between the $net riser and $clash" }
        rect m2 [expr {$rf_pin($net) - 0.15}] $ys [expr {$rf_pin($net) + 0.15}] $yt
        via1 $rf_pin($net) $yt
    }
    # out: lane to the out column, and down its last bar on met1 under the lanes
    set xd $rf_pin(out)
    filter_lane $xd $x_out $out_top out "out lane" [list $xd]
    set clash [claim $xd $out_top $yt out "out riser" [list [track_pad $xd $yt m1]]]
    if {$clash ne ""} { error "met2 clash between the out riser and $clash" }
    rect m2 [expr {$xd - 0.15}] $out_top [expr {$xd + 0.15}] $yt
    via1 $xd $yt
    set y_low [expr {[pad_y $rf $nwell $l_f bottom] + 1.6}]
    rect m1 [expr {$xd - 0.15}] $y_low [expr {$xd + 0.15}] $out_top
    # then on met2 over the bottom heads, and beside the drivers to its exit
    set y_drop 16.2
    set xo [dict get $exit_x out]
    filter_lane $xd $xo $y_drop out "out jog" {}
    set clash [claim $xd $y_drop $y_low out "out drop" [list [track_pad $xd $y_low m1]]]
    if {$clash ne ""} { error "met2 clash between the out drop and $clash" }
    rect m2 [expr {$xd - 0.15}] $y_drop [expr {$xd + 0.15}] $y_low
    via1 $xd $y_low
    # in: down R_f's left edge to its track, with a lane under the switches
    pin upper in $rf_pin(in) $yt
    filter_lane $rf_pin(in) $x_in $y_in in "in lane" {}

    # Trailing delay capacitor, a PMOS on VDDA, under the tracks that pass over it
    lassign $::filter_cd w l
    mos pfet_01v8 xcd $w $l 1 0.3 1.0 0 {VDDA dly VDDA VDDA} upper upper

    # Drivers, upside down: PMOS abutted in one n-well joined to the capacitor's, then NMOS
    set x 14.8
    set y_row 6.0
    foreach {name w l d g} $::filter_pdrivers {
        set b [mos pfet_01v8 $name $w $l 1 $x $y_row 1 [list $d $g VDDA VDDA] upper lower]
        set x [lindex $b 2]
    }
    rect nwell 14.2 $y_row 14.9 [expr {$y_row + 2.68}]
    set x [expr {$x + 0.5}]
    foreach {name w l d g} $::filter_ndrivers {
        set b [mos nfet_01v8 $name $w $l 1 $x $y_row 1 [list $d $g VSS VSS] upper lower]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # Wiring
    set spine {}
    for {set xj 14.9} {$xj < 49.5} {set xj [expr {$xj + 0.2}]} { lappend spine $xj }
    set jumpers {
        x1 upper lower  g1 upper lower  y upper lower  z upper lower
        dly upper lower  VDDA upper lower  VSS upper lower
    }
    foreach {net channel} {in upper byp lower VDDA lower VSS lower} {
        dict lappend reach [list $channel $net] [dict get $exit_x $net]
    }
    route $tracks $spine $jumpers $reach m1

    # Exits on the bottom edge
    foreach {net channel} {in upper byp lower VDDA lower VSS lower} {
        filter_exit [dict get $exit_x $net] [dict get $tracks $channel $net] $net
    }
    # out: its pad also takes the top plates' met4
    filter_exit $xo $y_drop out 0
    rect m3 [expr {$xo - 1.0}] 0.0 $xo 0.35
    # Top plates: the tabs under each column down to a met4 strip along the edge
    set tabs [list [expr {$mx + 13.56}] [expr {$mx + 43.86}]]
    foreach tx $tabs { rect m4 $tx 0.0 [expr {$tx + 0.52}] $my }
    set xv [expr {$xo - 0.6}]
    rect m4 [lindex $tabs 0] 0.0 [expr {$xv + 0.2}] 0.35
    rect via3 [expr {$xv - 0.16}] 0.015 [expr {$xv + 0.16}] 0.335

    dict set ::filter_exits $cell $exit_x
    load $cell
    select top cell
    dict set ::filter_box $cell [box values]
    select clear
    puts "layout: $cell done"
}
