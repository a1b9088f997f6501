# Mirror array layout

# Left half of the N rows and bank; the right half mirrors it
set ::array_order {s0 nr s1 pf s2 bp}
# Bar lengths: degeneration, N and P cascode-bias replicas (six bars each)
set ::array_r_len 15.6
set ::array_bnr_len 13.98
set ::array_bpr_len 14.06
# Overlap of neighbouring devices, so that they share a ring side
set ::array_ov 0.53

# Nets of each N stack: cascode drain, shared node, unit gate, unit source
# bp stands the cascode-bias diode over the P feed's copy; they share no node.
set ::array_stacks {
    s0 {isnk0 s0d vgn s0s}
    nr {vgn_ref nrd vgn_ref nrs}
    s1 {isnk1 s1d vgn s1s}
    pf {vgp_ref pfd vgn_ref pfs}
    s2 {isnk2 s2d vgn s2s}
    bp {ibias bnr vgn_ref bps}
}

# Shapes drawn so far, by layer, with their nets
# A new shape closer than the layer's spacing to another net's shape stops the script.
proc array_reset {} {
    set ::array_shapes [dict create m1 {} m2 {} m3 {}]
    set ::array_lines [dict create]
}
proc array_space {layer} { return [dict get {m1 0.14 m2 0.14 m3 0.3} $layer] }
proc array_clash {layer net x1 y1 x2 y2} {
    set space [array_space $layer]
    foreach old [dict get $::array_shapes $layer] {
        lassign $old bx1 by1 bx2 by2 bnet
        if {$bnet eq $net} continue
        set gapx [expr {max($bx1 - $x2, $x1 - $bx2)}]
        set gapy [expr {max($by1 - $y2, $y1 - $by2)}]
        if {$gapx < $space - 1e-6 && $gapy < $space - 1e-6} { return "$bnet at [format {%.3f %.3f %.3f %.3f} $bx1 $by1 $bx2 $by2]" }
    }
    return ""
}
proc array_rect {layer net x1 y1 x2 y2 {draw 1}} {
    set clash [array_clash $layer $net $x1 $y1 $x2 $y2]
    if {$clash ne ""} { error "$layer $net at [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] meets $clash" }
    dict lappend ::array_shapes $layer [list $x1 $y1 $x2 $y2 $net]
    if {$draw} { rect $layer $x1 $y1 $x2 $y2 }
}
proc array_via1 {net x y} {
    array_rect m1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    array_rect m2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}
proc array_via2 {net x y} {
    array_rect m2 $net [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    array_rect m3 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# Lines: met2 across a row, drawn last over every x that joins them
proc array_line {net y x} { dict lappend ::array_lines [list $net $y] $x }
proc array_draw_line {net y} {
    set xs [lsort -real [dict get $::array_lines [list $net $y]]]
    dict unset ::array_lines [list $net $y]
    array_rect m2 $net [expr {[lindex $xs 0] - 0.185}] [expr {$y - 0.185}] [expr {[lindex $xs end] + 0.185}] [expr {$y + 0.185}]
}
proc array_draw_lines {} {
    dict for {key xs} $::array_lines {
        lassign $key net y
        set xs [lsort -real $xs]
        array_rect m2 $net [expr {[lindex $xs 0] - 0.185}] [expr {$y - 0.185}] [expr {[lindex $xs end] + 0.185}] [expr {$y + 0.185}]
    }
}

# Riser: met3 at x joining lines of one net (ys), with a via2 on each
# A riser that would meet another net moves right, then left, in 0.1 um steps.
proc array_riser_fits {net x ys} {
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[array_clash m3 $net [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]] ne ""} { return 0 }
    foreach y $ys {
        if {[array_clash m2 $net [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]] ne ""} { return 0 }
    }
    return 1
}
proc array_riser {net x ys {lines {}}} {
    set x0 $x
    for {set i 0} {$i < 120} {incr i} {
        set x [expr {$x0 + ($i % 2 ? -1 : 1) * 0.1 * (($i + 1) / 2)}]
        if {[array_riser_fits $net $x $ys]} break
    }
    if {$i == 120} { error "no room for the $net riser near $x0" }
    if {abs($x - $x0) > 1e-6} { puts "mirror_array: $net riser moved from $x0 to $x" }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    array_rect m3 $net [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach y $ys { array_via2 $net $x $y }
    foreach y $lines { array_line $net $y $x }
    return $x
}

# MOS from the kit's generator, its metal 1 registered by net
# strips: one net per source/drain strip from the left; a flipped device has its gate
# contacts and ring metal at the bottom. Returns a dict of its pins.
proc array_mos {device name w l nf x y flip strips gate body} {
    set params [list w $w l $l nf $nf viagt 100 botc 0]
    lassign [place $device $name $params $x $y [expr {$flip ? "upsidedown" : ""}]] bx by tx ty
    set h [expr {$ty - $by}]
    set pitch [expr {$l + 0.29}]
    set up [expr {[string match pfet* $device] ? 0.045 : 0.0}]
    # Heights from the box's bottom, unflipped
    set s1 [expr {0.74}]
    set s2 [expr {$w + 0.74}]
    set g1 [expr {$w + 0.9 + $up}]
    set g2 [expr {$g1 + 0.23}]
    # Gate vias sit low on their contacts, clear of the strips and of a rail line on the ring
    set gv [expr {$w + 1.045}]
    set r1 [expr {$w + 1.41 + ($up > 0 ? 0.05 : 0.0)}]
    set r2 [expr {$r1 + 0.23}]
    if {$flip} {
        foreach v {s1 s2 g1 g2 gv r1 r2} { set $v [expr {$h - [set $v]}] }
        foreach {a b} {s1 s2 g1 g2 r1 r2} {
            set t [set $a]; set $a [set $b]; set $b $t
        }
    }
    foreach v {s1 s2 g1 g2 gv r1 r2} { set $v [expr {$by + [set $v]}] }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$bx + 0.835 + $pitch * $k}]
        lappend xs $xk
        array_rect m1 [lindex $strips $k] [expr {$xk - 0.115}] $s1 [expr {$xk + 0.115}] $s2 0
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$l < 0.5} {
            set p1 [expr {$bx + 0.91}]; set p2 [expr {$bx + 1.2}]
        } else {
            set p1 [expr {$bx + 1.0 + $pitch * $k}]; set p2 [expr {$p1 + $l - 0.04}]
        }
        lappend pads [list $p1 $p2]
        array_rect m1 $gate $p1 $g1 $p2 $g2 0
    }
    array_rect m1 $body [expr {$bx + 0.29}] $r1 [expr {$tx - 0.29}] $r2 0
    return [dict create box [list $bx $by $tx $ty] strips $xs nets $strips s1 $s1 s2 $s2 \
        g1 $g1 g2 $g2 gv $gv pads $pads r1 $r1 r2 $r2 flip $flip gate $gate body $body]
}

# Vias from every strip of a net to its line at y
proc array_tap {dev net y} {
    foreach x [dict get $dev strips] n [dict get $dev nets] {
        if {$n ne $net} continue
        array_via1 $net $x $y
        array_line $net $y $x
    }
}

# Join a strip to the gate contact beside it (side -1 left, 1 right) in met1
proc array_strip_gate {dev k side} {
    set x [lindex [dict get $dev strips] $k]
    set net [dict get $dev gate]
    if {[dict get $dev flip]} {
        set y1 [expr {[dict get $dev g2] - 0.1}]; set y2 [expr {[dict get $dev s1] + 0.2}]
    } else {
        set y1 [expr {[dict get $dev s2] - 0.2}]; set y2 [expr {[dict get $dev g1] + 0.1}]
    }
    if {$side > 0} {
        array_rect m1 $net [expr {$x - 0.115}] $y1 [expr {$x + 0.4}] $y2
    } else {
        array_rect m1 $net [expr {$x - 0.4}] $y1 [expr {$x + 0.115}] $y2
    }
}

# Gate contacts joined in met1 along the row of contacts
proc array_gate_bar {dev} {
    set pads [dict get $dev pads]
    array_rect m1 [dict get $dev gate] [lindex $pads 0 0] [dict get $dev g1] [lindex $pads end 1] [dict get $dev g2]
}

# Gate to its ring, for dummies: every strip and contact on the body's net
# A P row between two one-finger dummies on VDDA, rings joined by a bar; table rows are
# name, fingers, gate, strips. Returns the dummies and the devices between them.
proc array_p_row {l x y flip table dummy} {
    set ov $::array_ov
    set d1 [array_mos pfet_01v8 ${dummy}1 7.5 $l 1 $x $y $flip {VDDA VDDA} VDDA VDDA]
    array_tie $d1
    set x [expr {$x + $l + 1.96 - $ov}]
    set devices {}
    foreach {name nf gate strips} $table {
        set d [array_mos pfet_01v8 $name 7.5 $l $nf $x $y $flip $strips $gate VDDA]
        lappend devices $d
        set x [expr {[lindex [dict get $d box] 2] - $ov}]
    }
    set d2 [array_mos pfet_01v8 ${dummy}2 7.5 $l 1 $x $y $flip {VDDA VDDA} VDDA VDDA]
    array_tie $d2
    array_ring_bar $d1 $d2
    return [list $d1 $devices $d2]
}

proc array_tie {dev} {
    set nf [llength [dict get $dev pads]]
    for {set k 0} {$k <= $nf} {incr k} { array_strip_gate $dev $k [expr {$k < $nf ? 1 : -1}] }
    array_gate_bar $dev
    lassign [lindex [dict get $dev pads] 0] p1
    lassign [lindex [dict get $dev pads] end] - p2
    if {[dict get $dev flip]} {
        array_rect m1 [dict get $dev body] $p1 [dict get $dev r2] $p2 [dict get $dev g1]
    } else {
        array_rect m1 [dict get $dev body] $p1 [dict get $dev g2] $p2 [dict get $dev r1]
    }
}

# Gate contact k dropped in met1 between its strips to a line at y
proc array_drop {dev k y} {
    lassign [lindex [dict get $dev pads] $k] p1 p2
    set x [expr {round(($p1 + $p2) / 2.0 / 0.005) * 0.005}]
    set net [dict get $dev gate]
    set ya [expr {[dict get $dev flip] ? [dict get $dev g2] : [dict get $dev g1]}]
    array_rect m1 $net [expr {$x - 0.115}] [expr {min($ya, $y)}] [expr {$x + 0.115}] [expr {max($ya, $y)}]
    array_via1 $net $x $y
    array_line $net $y $x
}

# Ring metal of a row in one piece: the generator stops each device's short of its edge
proc array_ring_bar {first last} {
    array_rect m1 [dict get $first body] [expr {[lindex [dict get $first box] 0] + 0.29}] [dict get $first r1] \
        [expr {[lindex [dict get $last box] 2] - 0.29}] [dict get $first r2]
}

# Vias on the ring metal at a few x, onto a line of the body's net at the ring's height
proc array_ring {dev xs} {
    set y [expr {([dict get $dev r1] + [dict get $dev r2]) / 2.0}]
    foreach x $xs {
        array_via1 [dict get $dev body] $x $y
        array_line [dict get $dev body] $y $x
    }
    return $y
}

# Bank of res_high_po_1p41 bars; returns bar x, pad ranges and ring height
# nets: the bank's net (ring), per bar {bottom top}
proc array_bank {name l nbars x y guard net} {
    set params [list l $l nx $nbars viagb 100]
    if {$guard} { lappend params n_guard 1 }
    lassign [place res_high_po_1p41 $name $params $x $y] bx by tx ty
    set off [expr {$guard ? 0.045 : 0.0}]
    set xs {}
    for {set k 0} {$k < $nbars} {incr k} { lappend xs [expr {$bx + 1.535 + $off + 1.89 * $k}] }
    set bot [list [expr {$by + 0.86 + $off}] [expr {$by + 2.965 + $off}]]
    set top [list [expr {$by + $l + 2.855 + $off}] [expr {$by + $l + 4.96 + $off}]]
    array_rect m1 $net [expr {$bx + 0.29}] [expr {$by + 0.15}] [expr {$tx - 0.29}] [expr {$by + 0.38}] 0
    return [dict create box [list $bx $by $tx $ty] xs $xs bot $bot top $top ring [expr {$by + 0.265}] net $net]
}
# Register a bar's pad with its net; end is bot or top
proc array_pad {bank k end net} {
    set x [lindex [dict get $bank xs] $k]
    lassign [dict get $bank $end] y1 y2
    array_rect m1 $net [expr {$x - 0.655}] $y1 [expr {$x + 0.655}] $y2 0
}
# Join two neighbouring bars' pads at one end
proc array_pair {bank k end net} {
    lassign [dict get $bank $end] y1 y2
    set xa [lindex [dict get $bank xs] $k]
    array_rect m1 $net [expr {$xa + 0.5}] [expr {($y1 + $y2) / 2.0 - 0.5}] [expr {$xa + 1.39}] [expr {($y1 + $y2) / 2.0 + 0.5}]
}
# A bottom pad to the ring metal below it
proc array_pad_ring {bank k} {
    set x [lindex [dict get $bank xs] $k]
    set yr [expr {[dict get $bank ring] + 0.115}]
    array_rect m1 [dict get $bank net] [expr {$x - 0.4}] [expr {$yr - 0.1}] [expr {$x + 0.4}] [expr {[lindex [dict get $bank bot] 0] + 0.1}]
}
# A dummy bar: both pads on the ring's net, strapped over the bar
proc array_bar_tie {bank k} {
    set x [lindex [dict get $bank xs] $k]
    set net [dict get $bank net]
    array_pad $bank $k bot $net
    array_pad $bank $k top $net
    array_pad_ring $bank $k
    array_rect m1 $net [expr {$x - 0.3}] [lindex [dict get $bank bot] 0] [expr {$x + 0.3}] [lindex [dict get $bank top] 1]
}
# A serpentine of bars: first bottom pad is net a, last bottom pad net b (an even count)
proc array_snake {bank a b mid} {
    set n [llength [dict get $bank xs]]
    array_pad $bank 0 bot $a
    array_pad $bank [expr {$n - 1}] bot $b
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 ? "bot" : "top"}]
        set node "$mid[expr {$k + 1}]"
        array_pad $bank $k $end $node
        array_pad $bank [expr {$k + 1}] $end $node
        array_pair $bank $k $end $node
    }
}

# Exit: a met2 stub from the box edge to a via2, labelled on met3
proc array_exit {net x yedge yin} {
    array_rect m2 $net [expr {$x - 0.15}] [expr {min($yedge, $yin)}] [expr {$x + 0.15}] [expr {max($yedge, $yin)}]
    array_via2 $net $x $yin
    array_rect m3 $net [expr {$x - 0.2}] [expr {$yin - 0.4}] [expr {$x + 0.2}] [expr {$yin + 0.4}]
    label_at $net m3 $x $yin
}

# Small clamp, its left strip the drain and its right strip the source, tied to the ring
# Returns the drain's and the gate's via points.
proc array_clamp {device name x y drain gate rail} {
    set d [array_mos $device $name 0.42 0.15 1 $x $y 0 [list $drain $rail] $gate $rail]
    lassign [dict get $d strips] xd xs
    set ys [expr {[dict get $d s1] + 0.21}]
    # Source round the gate contact to the ring
    array_rect m1 $rail [expr {$xs - 0.115}] [dict get $d s1] [expr {$xs + 0.51}] [dict get $d s2]
    array_rect m1 $rail [expr {$xs + 0.125}] [dict get $d s1] [expr {$xs + 0.51}] [dict get $d r2]
    array_via1 $drain $xd $ys
    set xg [expr {[lindex [dict get $d pads] 0 0] + 0.145}]
    array_via1 $gate $xg [dict get $d gv]
    return [list $xd $ys $xg [dict get $d gv] [lindex [dict get $d box] 0] [dict get $d r2]]
}

# Three bands, bottom up: the N cascodes under the N units, the N degeneration bank with
# the N replica and clamps, then the P rows in one n-well beside the P bank, the P clamps
# and the P replica. Each N stack is split in halves placed mirror-wise about the middle
# of the row, and so is each resistor in the bank, so that every unit and its resistor
# share one centroid. Wiring runs over the devices: met2 lines along the rows, met3
# risers across them. iref_n and vgn_ref are drawn as one net, vgn_ref, as invela_core
# ties them.
proc mirror_array {} {
    new_block mirror_array
    array_reset
    # Box width of a two-finger half; neighbours overlap so that they share a ring side
    set half_w 6.25
    set ov $::array_ov
    set order [concat $::array_order [lreverse $::array_order]]

    # Place the N cascodes upside down (gates and ring metal at the bottom), the N units
    # above them; neighbours and the two rows share their ring's sides
    set ycas 0.8
    set yunit [expr {$ycas + 9.29 - $ov}]
    set x0 0.0
    set dc1 [array_mos nfet_01v8 xdnc1 7.5 2 1 $x0 $ycas 1 {VSS VSS} VSS VSS]
    array_tie $dc1
    set du1 [array_mos nfet_01v8 xdnu1 7.5 2 1 $x0 $yunit 0 {VSS VSS} VSS VSS]
    array_tie $du1
    set x [expr {$x0 + 3.96 - $ov}]
    set cas {}
    set unit {}
    foreach s $order i {0 1 2 3 4 5 6 7 8 9 10 11} {
        lassign [dict get $::array_stacks $s] out mid gate src
        set half [expr {$i < 6 ? "a" : "b"}]
        if {$s eq "bp"} {
            set c [array_mos nfet_01v8 xbnd_$half 7.5 2 2 $x $ycas 1 [list ibias bnr ibias] ibias VSS]
            array_strip_gate $c 0 1
            array_strip_gate $c 2 -1
            set u [array_mos nfet_01v8 xbpu_$half 7.5 2 2 $x $yunit 0 [list bps vcpa bps] vgn_ref VSS]
        } else {
            set c [array_mos nfet_01v8 x${s}c_$half 7.5 2 2 $x $ycas 1 [list $out $mid $out] ibias VSS]
            set u [array_mos nfet_01v8 x${s}u_$half 7.5 2 2 $x $yunit 0 [list $src $mid $src] $gate VSS]
            # Join the shared node in met1 straight through both rings
            set xm [lindex [dict get $c strips] 1]
            array_rect m1 $mid [expr {$xm - 0.115}] [expr {[dict get $c s2] - 0.2}] [expr {$xm + 0.115}] [expr {[dict get $u s1] + 0.2}]
        }
        array_gate_bar $u
        lappend cas $c
        lappend unit $u
        set x [expr {$x + $half_w - $ov}]
    }
    set dc2 [array_mos nfet_01v8 xdnc2 7.5 2 1 $x $ycas 1 {VSS VSS} VSS VSS]
    array_tie $dc2
    set du2 [array_mos nfet_01v8 xdnu2 7.5 2 1 $x $yunit 0 {VSS VSS} VSS VSS]
    array_tie $du2
    array_ring_bar $dc1 $dc2
    array_ring_bar $du1 $du2

    # Join the cascode gates in one bar along the row
    set c0 [lindex $cas 0]
    set c1 [lindex $cas end]
    set ygc [dict get $c0 gv]
    array_rect m1 ibias [lindex [dict get $c0 pads] 0 0] [dict get $c0 g1] [lindex [dict get $c1 pads] end 1] [dict get $c0 g2]

    # Tap the strips and drop the unit gates onto lines over the N rows
    set yc [dict create]
    set j 0
    foreach net {isnk0 isnk1 isnk2 vgp_ref vgn_ref bnr s0d nrd s1d pfd s2d} {
        dict set yc $net [expr {[dict get $c0 s1] + 0.35 + 0.6 * $j}]
        incr j
    }
    set yu [dict create]
    set u0 [lindex $unit 0]
    set j 0
    foreach net {s0s nrs s1s pfs s2s bps vcpa} {
        dict set yu $net [expr {[dict get $u0 s1] + 0.35 + 0.6 * $j}]
        incr j
    }
    dict set yu vgn_ref [expr {[dict get $u0 s1] + 0.35 + 0.6 * 10}]
    dict set yu vgn [expr {[dict get $u0 s1] + 0.35 + 0.6 * 11}]
    foreach c $cas u $unit {
        set cn [dict get $c nets]
        set un [dict get $u nets]
        if {[lindex $cn 0] ne "ibias"} { array_tap $c [lindex $cn 0] [dict get $yc [lindex $cn 0]] }
        if {[lindex $cn 1] ne "bnr"} {
            array_tap $c [lindex $cn 1] [dict get $yc [lindex $cn 1]]
        } else {
            array_tap $c bnr [dict get $yc bnr]
            array_tap $u vcpa [dict get $yu vcpa]
        }
        array_tap $u [lindex $un 0] [dict get $yu [lindex $un 0]]
        set g [dict get $u gate]
        foreach k {0 1} { array_drop $u $k [dict get $yu $g] }
    }

    # Draw the N degeneration bank: a dummy bar at each end, each resistor's first bar
    # (source at the bottom) left of the middle and its second (VSS at the bottom) right
    set ybank [expr {$yunit + 9.29 + 0.4}]
    set bank [array_bank xrn $::array_r_len 14 24.2 $ybank 0 VSS]
    array_bar_tie $bank 0
    array_bar_tie $bank 13
    # Join the bars' top pads on lines over the pads, the outermost pair just above them
    set ytop [lindex [dict get $bank top] 1]
    set mids [dict create]
    foreach s {s2 pf s1 nr s0} j {0 1 2 3 4} { dict set mids $s [expr {$ytop - 1.81 + 0.6 * $j}] }
    set ypad [expr {([lindex [dict get $bank bot] 0] + [lindex [dict get $bank bot] 1]) / 2.0}]
    foreach s $::array_order i {0 1 2 3 4 5} {
        set src [lindex [dict get $::array_stacks $s] 3]
        set ka [expr {1 + $i}]
        set kb [expr {12 - $i}]
        array_pad $bank $ka bot $src
        array_pad $bank $kb bot VSS
        array_pad_ring $bank $kb
        array_pad $bank $ka top ${s}rm
        array_pad $bank $kb top ${s}rm
        if {$s eq "bp"} {
            array_pair $bank $ka top bprm
        } else {
            set ym [dict get $mids $s]
            foreach k [list $ka $kb] {
                set xb [lindex [dict get $bank xs] $k]
                if {$ym + 0.16 > $ytop} {
                    array_rect m1 ${s}rm [expr {$xb - 0.3}] [expr {$ytop - 0.3}] [expr {$xb + 0.3}] [expr {$ym + 0.16}]
                }
                array_via1 ${s}rm $xb $ym
                array_line ${s}rm $ym $xb
            }
        }
        # Rise from the unit's source line to its bar's bottom pad
        set xb [lindex [dict get $bank xs] $ka]
        set xr [array_riser $src $xb [list $ypad [dict get $yu $src]] [list [dict get $yu $src]]]
        if {abs($xr - $xb) > 0.3} { error "$src riser off its pad" }
        array_via1 $src $xr $ypad
    }

    # Strap the unit ring to the bank's ring, and put the bank's ring on a VSS line
    set mid0 [expr {[lindex [dict get $bank xs] 0] + 0.945}]
    foreach xs [list [expr {$mid0 + 1.89}] [expr {$mid0 + 6 * 1.89}] [expr {$mid0 + 11 * 1.89}]] {
        array_rect m1 VSS [expr {$xs - 0.2}] [dict get $u0 r1] [expr {$xs + 0.2}] [expr {$ybank + 0.38}]
    }
    set yvss [dict get $bank ring]
    foreach xv [list [expr {$mid0 + 1.89}] [expr {$mid0 + 4 * 1.89}] [expr {$mid0 + 7 * 1.89}] [expr {$mid0 + 10 * 1.89}] [expr {$mid0 + 12 * 1.89}]] {
        array_via1 VSS $xv $yvss
        array_line VSS $yvss $xv
    }

    # Draw the N replica, six bars from bnr down to VSS
    set bn [array_bank xbnrr $::array_bnr_len 6 55.0 $ybank 0 VSS]
    array_snake $bn bnr VSS bnrr
    array_pad_ring $bn 5
    foreach xv {57.5 61.0 64.5} {
        array_via1 VSS $xv $yvss
        array_line VSS $yvss $xv
    }
    set xb [lindex [dict get $bn xs] 0]
    set xr [array_riser bnr $xb [list $ypad [dict get $yc bnr]] [list [dict get $yc bnr]]]
    array_via1 bnr $xr $ypad

    # Give the top level's via3s a VSS segment under its stripe
    array_rect m3 VSS 66.0 [expr {$yvss - 0.6}] 70.0 [expr {$yvss + 0.6}]
    foreach xv {66.5 67.5 68.5 69.5} {
        array_via2 VSS $xv $yvss
        array_line VSS $yvss $xv
    }
    label_at VSS m3 68.0 $yvss
    set ::array_pads [dict create VSS [list 66.0 [expr {$yvss - 0.6}] 70.0 [expr {$yvss + 0.6}]]]

    # Place the N clamps, their drains under the vgn_ref and ibias risers
    set ycl [expr {$ybank + 1.6}]
    lassign [array_clamp nfet_01v8 xoffn 73.0 $ycl vgn_ref enb VSS] xdn ydn xgn ygn bxn yrn
    lassign [array_clamp nfet_01v8 xoffcn 76.0 $ycl ibias enb VSS] xdc ydc xgc ygn2 bxc yrc
    # Run their rings down their left sides to the VSS line
    foreach bx [list $bxn $bxc] {
        array_rect m1 VSS [expr {$bx + 0.29}] [expr {$yvss - 0.16}] [expr {$bx + 0.52}] $yrn
        array_via1 VSS [expr {$bx + 0.405}] $yvss
        array_line VSS $yvss [expr {$bx + 0.405}]
    }
    array_line enb $ygn $xgn
    array_line enb $ygn $xgc

    # Place the P cascodes upside down and the P units above them
    set yp [expr {$ybank + 21.42 + 1.53}]
    # The rows' ring contacts do not line up, so the P rings stay apart
    set ypu [expr {$yp + 9.34 + 0.27}]
    lassign [array_p_row 1 3.27 $yp 1 {
        xprc_a 4 vcpa {prd vgp_ref prd vgp_ref prd}
        xsrc_a 4 vcpa {srd isrc srd isrc srd}
        xbpd 8 vcpa {bpr vcpa bpr vcpa bpr vcpa bpr vcpa bpr}
        xsrc_b 4 vcpa {srd isrc srd isrc srd}
        xprc_b 4 vcpa {prd vgp_ref prd vgp_ref prd}
    } xdpc] dpc1 pcas dpc2
    # Close the n-well between the P rows
    rect nwell [lindex [dict get $dpc1 box] 0] [expr {$yp + 9.3}] [lindex [dict get $dpc2 box] 2] [expr {$ypu + 0.04}]
    set bpd [lindex $pcas 2]
    foreach k {1 3 5 7} { array_strip_gate $bpd $k 1 }
    set pc0 [lindex $pcas 0]
    array_rect m1 vcpa [lindex [dict get $pc0 pads] 0 0] [dict get $pc0 g1] [lindex [dict get [lindex $pcas end] pads] end 1] [dict get $pc0 g2]

    lassign [array_p_row 2 0.0 $ypu 0 {
        xpru_a 4 vgp_ref {prs prd prs prd prs}
        xsru_a 4 vgp {srs srd srs srd srs}
        xsru_b 4 vgp {srs srd srs srd srs}
        xpru_b 4 vgp_ref {prs prd prs prd prs}
    } xdpu] dpu1 punit dpu2
    set pu0 [lindex $punit 0]
    foreach d $punit { array_gate_bar $d }

    # Tap the strips and drop the gates onto lines over the P rows
    set ypc [dict create]
    set j 0
    foreach net {isrc vgp_ref bpr prd srd} {
        dict set ypc $net [expr {[dict get $pc0 s1] + 0.35 + 0.6 * $j}]
        incr j
    }
    set ypl [dict create]
    set j 0
    foreach net {prs srs prd srd} {
        dict set ypl $net [expr {[dict get $pu0 s1] + 0.35 + 0.6 * $j}]
        incr j
    }
    dict set ypl vgp [expr {[dict get $pu0 s1] + 0.35 + 0.6 * 9}]
    dict set ypl vgp_ref [expr {[dict get $pu0 s1] + 0.35 + 0.6 * 10}]
    foreach d $pcas {
        foreach net [lsort -unique [dict get $d nets]] {
            if {$net eq "vcpa"} continue
            array_tap $d $net [dict get $ypc $net]
        }
    }
    foreach d $punit {
        foreach net [lsort -unique [dict get $d nets]] { array_tap $d $net [dict get $ypl $net] }
    }
    foreach d $punit {
        foreach k {0 1 2 3} { array_drop $d $k [dict get $ypl [dict get $d gate]] }
    }

    # Put both P rings on VDDA lines, at the bottom and the top of the band
    set ypb [array_ring $pc0 {8.0 20.0 33.0}]
    set ypt [array_ring $pu0 {6.0 14.0 30.0}]
    array_ring [lindex $punit 3] {40.0}

    # Draw the P degeneration: reference and source bars ABBA, a dummy at each end
    set pb [array_bank xrp $::array_r_len 6 52.0 $yp 1 VDDA]
    array_bar_tie $pb 0
    array_bar_tie $pb 5
    foreach k {1 2} {
        array_pad $pb $k bot VDDA
        array_pad_ring $pb $k
    }
    array_pad $pb 3 bot srs
    array_pad $pb 4 bot prs
    array_pad $pb 2 top srrm
    array_pad $pb 3 top srrm
    array_pair $pb 2 top srrm
    array_pad $pb 1 top prrm
    array_pad $pb 4 top prrm
    set ym [expr {([lindex [dict get $pb top] 0] + [lindex [dict get $pb top] 1]) / 2.0}]
    foreach k {1 4} {
        set xb [lindex [dict get $pb xs] $k]
        array_via1 prrm $xb $ym
        array_line prrm $ym $xb
    }
    foreach xv {54.0 57.0 60.0 63.0} {
        array_via1 VDDA $xv $ypb
        array_line VDDA $ypb $xv
    }
    set ypp [expr {([lindex [dict get $pb bot] 0] + [lindex [dict get $pb bot] 1]) / 2.0}]
    foreach k {3 4} net {srs prs} {
        set xb [lindex [dict get $pb xs] $k]
        set xr [array_riser $net $xb [list $ypp [dict get $ypl $net]] [list [dict get $ypl $net]]]
        if {abs($xr - $xb) > 0.3} { error "$net riser off its pad" }
        array_via1 $net $xr $ypp
    }

    # Draw the P replica, six bars from bpr up to VDDA
    set bpb [array_bank xbprr $::array_bpr_len 6 80.5 $yp 1 VDDA]
    array_snake $bpb bpr VDDA bprr
    array_pad_ring $bpb 5
    foreach xv {84.0 87.0 90.5 91.5 92.5} {
        array_via1 VDDA $xv $ypb
        array_line VDDA $ypb $xv
    }
    set ybp [expr {([lindex [dict get $bpb bot] 0] + [lindex [dict get $bpb bot] 1]) / 2.0}]
    set xb [lindex [dict get $bpb xs] 0]
    set xr [array_riser bpr $xb [list $ybp [dict get $ypc bpr]] [list [dict get $ypc bpr]]]
    array_via1 bpr $xr $ybp

    # Place the P clamps under the top VDDA line, their rings on it
    set ypcl [expr {$ypt - 1.995}]
    lassign [array_clamp pfet_01v8 xoffp 66.5 $ypcl vgp_ref en VDDA] xdp ydp xgp ygp bxp yrp
    lassign [array_clamp pfet_01v8 xoffcp 70.0 $ypcl vcpa en VDDA] xdq ydq xgq ygq bxq yrq
    foreach xv [list 67.0 70.5] {
        array_via1 VDDA $xv $ypt
        array_line VDDA $ypt $xv
    }
    array_line VDDA $ypt 94.0

    # Give the top level's via3s a VDDA segment under its stripe, over both VDDA lines
    array_rect m3 VDDA 90.0 [expr {$ypb - 0.3}] 94.0 [expr {$ypt + 0.3}]
    foreach yv [list $ypb $ypt] {
        foreach xv {90.5 91.5 92.5 93.5} {
            array_via2 VDDA $xv $yv
            array_line VDDA $yv $xv
        }
    }
    label_at VDDA m3 92.0 [expr {($ypb + $ypt) / 2.0}]
    dict set ::array_pads VDDA [list 90.0 [expr {$ypb - 0.3}] 94.0 [expr {$ypt + 0.3}]]

    # Join the P units' drains to the P cascodes' sources, and vgn_ref across the N rows
    set ybot 0.4
    set ytopx [expr {$ypt + 0.9}]
    set exits [dict create]
    array_riser prd 10.0 [list [dict get $ypl prd] [dict get $ypc prd]] [list [dict get $ypl prd] [dict get $ypc prd]]
    array_riser srd 20.0 [list [dict get $ypl srd] [dict get $ypc srd]] [list [dict get $ypl srd] [dict get $ypc srd]]
    array_riser vgn_ref 9.0 [list [dict get $yc vgn_ref] [dict get $yu vgn_ref]] [list [dict get $yc vgn_ref] [dict get $yu vgn_ref]]

    # Take the outputs to the bottom edge
    foreach net {isnk0 isnk1 isnk2} xe {12.0 14.0 16.0} {
        set xe [array_riser $net $xe [list $ybot [dict get $yc $net]] [list [dict get $yc $net]]]
        array_exit $net $xe 0.0 $ybot
        dict set exits $net [list bottom $xe]
    }
    set xe [array_riser isrc 18.0 [list $ybot [dict get $ypc isrc]] [list [dict get $ypc isrc]]]
    array_exit isrc $xe 0.0 $ybot
    dict set exits isrc [list bottom $xe]

    # Join vgp_ref: P unit gates, P cascode drains, the P feed, the P clamp; it and vgp
    # leave at the right, nearest filter_p
    set ylines [list [dict get $ypl vgp_ref] [dict get $ypc vgp_ref] [dict get $yc vgp_ref]]
    array_riser vgp_ref 6.0 $ylines $ylines
    array_riser vgp_ref $xdp [list $ydp [dict get $ypl vgp_ref]] [list [dict get $ypl vgp_ref]]
    set xe [array_riser vgp_ref 87.7 [list $ytopx [dict get $ypl vgp_ref]] [list [dict get $ypl vgp_ref]]]
    dict set exits vgp_ref [list top $xe]
    set xe [array_riser vgp 86.3 [list $ytopx [dict get $ypl vgp]] [list [dict get $ypl vgp]]]
    dict set exits vgp [list top $xe]

    # Take vcpa from the P feed's drain to the P cascode gates and to its clamp
    set xg [expr {[lindex [dict get $pc0 pads] 0 0] + 0.5}]
    array_via1 vcpa $xg [dict get $pc0 gv]
    array_line vcpa [dict get $pc0 gv] $xg
    array_riser vcpa 2.6 [list [dict get $pc0 gv] [dict get $yu vcpa]] [list [dict get $pc0 gv] [dict get $yu vcpa]]
    array_riser vcpa $xdq [list $ydq [dict get $yu vcpa]] [list [dict get $yu vcpa]]

    # Join the P clamps' gates and take en up to the top edge between them
    array_line en $ygp $xgp
    array_line en $ygp $xgq
    set xe [array_riser en 69.3 [list $ygp $ytopx] [list $ygp]]
    array_draw_line en $ygp
    dict set exits en [list top $xe]

    # Bring vgn, vgn_ref and enb down from the top edge
    set xe [array_riser vgn 50.6 [list $ytopx [dict get $yu vgn]] [list [dict get $yu vgn]]]
    dict set exits vgn [list top $xe]
    set xe [array_riser vgn_ref $xdn [list $ytopx $ydn [dict get $yu vgn_ref] [dict get $yc vgn_ref]] \
        [list [dict get $yu vgn_ref] [dict get $yc vgn_ref]]]
    dict set exits vgn_ref [list top $xe]
    set xe [array_riser enb 75.3 [list $ytopx $ygn]]
    array_line enb $ygn $xe
    dict set exits enb [list top $xe]
    # Bring ibias down to its clamp and, under the right dummy, to the cascode gate bar
    set xb [expr {[lindex [dict get $c1 pads] end 1] - 0.4}]
    array_via1 ibias $xb $ygc
    array_line ibias $ygc $xb
    set xe [array_riser ibias $xdc [list $ytopx $ydc $ygc] [list $ygc]]
    dict set exits ibias [list top $xe]

    array_draw_lines

    # Draw the top exits' stubs down from the top edge
    set ytop_edge [lindex [dict get $pb box] 3]
    dict for {net e} $exits {
        lassign $e edge xe
        if {$edge eq "top"} { array_exit $net $xe $ytop_edge $ytopx }
    }

    # Publish the exits (net: x list), their edges, the rail segments and the box
    set ::array_exits [dict create]
    set ::array_exit_edges [dict create]
    dict for {net e} $exits {
        dict set ::array_exits $net [lrange $e 1 end]
        dict set ::array_exit_edges $net [lindex $e 0]
    }
    set ::array_supply_y [list $yvss [expr {($ypb + $ypt) / 2.0}]]
    select top cell
    set ::array_box [box values]
    select clear
    puts "mirror_array: box $::array_box"
}
