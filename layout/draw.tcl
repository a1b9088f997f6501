# Layout drawing helpers

# Shapes and labels, in um
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_at {text layer x y {port ""}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text c $layer
    if {$port ne ""} { port make }
}

# Place a generated device with its bounding box's lower-left corner at x, y
proc place {device name params x y {flip ""}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    return [flip_and_move $name $x $y $flip]
}

# Flip a placed instance, then move its box's lower-left corner to x, y; return its box
proc flip_and_move {name x y flip} {
    select cell $name
    if {$flip eq "upsidedown"} { upsidedown }
    if {$flip eq "sideways"} { sideways }
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set b [box values]
    select clear
    return $b
}

# Bounding box of a cell of our own
proc cell_bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return $b
}

# Place an instance of a cell of our own
proc place_cell {cell name x y {flip ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    return [flip_and_move $name $x $y $flip]
}

# Vias with their metal pads
# A cut too close to one already drawn is left out: both sit on one net's merged pads.
set ::cuts {}
proc cut {layer x y half space} {
    foreach old $::cuts {
        lassign $old l ox oy
        if {$l eq $layer && abs($ox - $x) < 2 * $half + $space && abs($oy - $y) < 2 * $half + $space} return
    }
    lappend ::cuts [list $layer $x $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut via1 $x $y 0.13 0.17
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.14 0.2
}
proc via3 {x y {half 0.3}} {
    set pad [expr {$half + 0.1}]
    rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generated MOS with pins for the channels (guard ring, gate contacts on top only)
# Strips alternate source and drain from the left; gate and ring pins go to g_channel,
# strips to sd_channel. A flipped device mirrors y inside its box. The gate via sits
# high on its pad to keep 0.14 um from the strips; the pfet generator draws its gate
# pad and ring 0.045 um higher than the nfet's. Where strips are too close for two
# pads side by side (short gates), the drain's pad moves 0.35 um out on a met1 jog.
proc mos {device name w l nf x y flip nets sd_channel g_channel} {
    lassign $nets d g s b
    set params [list w $w l $l nf $nf viagt 100 botc 0]
    set box [place $device $name $params $x $y [expr {$flip ? "upsidedown" : ""}]]
    lassign $box bx by tx ty
    set ox [expr {$bx + 0.265}]
    set pitch [expr {$l + 0.29}]
    set up [expr {[string match pfet* $device] ? 0.045 : 0.0}]
    set stagger [expr {$pitch < 0.62}]
    set points {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $s : $d}]
        set xs [expr {$ox + 0.57 + $pitch * $k}]
        if {$stagger && $k % 2 == 1} {
            if {$k != $nf} { error "$name: short gates with more than one finger" }
            lappend points $sd_channel $net [expr {$xs + 0.35}] 0.62 -0.35
        } else {
            lappend points $sd_channel $net $xs 0.62 0
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend points $g_channel $g [expr {$ox + 0.715 + $l / 2.0 + $pitch * $k}] [expr {$w + 0.78 + $up}] 0
    }
    set ::last_strip([join $box ,]) [list [expr {$ox + 0.57 + $pitch * $nf}]]
    set right [expr {$ox + $pitch * $nf + 0.91}]
    lappend points $g_channel $b [list [expr {$ox + 0.2}] $right] [expr {$w + 1.26 + $up}] 0
    foreach {channel net xs local reach} $points {
        # A strip named "-" is joined by a link of its own (see link)
        if {$net eq "-"} continue
        if {$flip} {
            set yy [expr {$ty - 0.265 - $local}]
        } else {
            set yy [expr {$by + 0.265 + $local}]
        }
        if {$reach != 0} {
            rect m1 [expr {$xs + $reach}] [expr {$yy - 0.16}] $xs [expr {$yy + 0.16}]
        }
        pin $channel $net $xs $yy
    }
    return $box
}

# Join the facing strips of two devices of one row in series with a met1 link
# Both strips carry "-" as their net. The link sits where the narrowest strips overlap.
proc link {b1 b2 flip} {
    set x1 [lindex $::last_strip([join $b1 ,]) 0]
    set x2 [expr {[lindex $b2 0] + 0.265 + 0.57}]
    set y [expr {[lindex $b1 1] + ($flip ? 1.31 : 0.885)}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
}

# Pins wait for their stubs, by channel
proc pin {channel net x y} {
    dict lappend ::pins $channel [list $net $x $y]
}

# Channel wiring: pins reach a net's track by a met2 stub
# Tracks are met3, reached by via2, or met1, reached by via1, where met3 is a MIM's
# bottom plate. Every met2 piece is kept, so a clash with another net stops the script.
set ::pieces {}

proc track_pad {x y layer} {
    set h [expr {$layer eq "m1" ? 0.16 : 0.185}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc track_via {x y layer} {
    if {$layer eq "m1"} { via1 $x $y } else { via2 $x $y }
}

proc stub_pieces {x ypin ytrack {layer m3}} {
    set pieces {}
    if {$ypin ne ""} { lappend pieces [track_pad $x $ypin m1] }
    lappend pieces [track_pad $x $ytrack $layer]
    return $pieces
}

proc claim {x y1 y2 net what pads} {
    set fill {}
    set pieces $pads
    lappend pieces [list [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]]
    foreach piece $pieces {
        lassign $piece ax1 ay1 ax2 ay2
        foreach old $::pieces {
            lassign $old bx1 by1 bx2 by2 bnet bwhat
            set gapx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gapy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$gapx >= 0.14 || $gapy >= 0.14} continue
            # Pieces of one net may overlap; a narrow gap between them is filled
            if {$bnet eq $net} {
                if {$gapx <= 0 && $gapy <= 0} continue
                if {$gapy <= 0} {
                    lappend fill [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
                    continue
                }
                if {$gapx <= 0} {
                    lappend fill [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
                    continue
                }
            }
            return $bwhat
        }
    }
    foreach piece $fill { rect m2 {*}$piece }
    foreach piece $pieces { lappend ::pieces [concat $piece [list $net $what]] }
    return ""
}

# A pin may offer several x; the first that clashes with nothing is used
proc stub {xs ypin ytrack net what {layer m3}} {
    set clash ""
    foreach x $xs {
        set clash [claim $x $ypin $ytrack $net $what [stub_pieces $x $ypin $ytrack $layer]]
        if {$clash eq ""} break
    }
    if {$clash ne ""} { error "met2 clash at x=$xs between $what and $clash" }
    via1 $x $ypin
    rect m2 [expr {$x - 0.15}] [expr {min($ypin, $ytrack)}] [expr {$x + 0.15}] [expr {max($ypin, $ytrack)}]
    track_via $x $ytrack $layer
    return $x
}

# Jumper between two tracks of one net, at the first free x of a list
proc jumper {candidates y1 y2 net what {layer m3}} {
    foreach x $candidates {
        set pads [list [track_pad $x $y1 $layer] [track_pad $x $y2 $layer]]
        if {[claim $x $y1 $y2 $net $what $pads] eq ""} {
            track_via $x $y1 $layer
            track_via $x $y2 $layer
            rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
            return $x
        }
    }
    error "no room for the jumper of $what"
}

proc track {y x1 x2 {layer m3}} {
    # Keep the metal's minimum area
    if {$x2 - $x1 < 0.4} { set x2 [expr {$x1 + 0.4}] }
    set h [expr {$layer eq "m1" ? 0.16 : 0.2}]
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

# Channel tracks, top down at 0.8 um: a dict of channel, net, y
proc tracks {channels} {
    set tracks [dict create]
    foreach {name top nets} $channels {
        set i 0
        foreach net $nets {
            dict set tracks $name $net [expr {$top - 0.8 * $i}]
            incr i
        }
    }
    return $tracks
}

# Wire every pin, then the jumpers, then draw each track over its reach
# reach may hold extra x for a track (exits, vias of its own)
proc route {tracks spine jumpers reach {layer m3}} {
    dict for {channel list} $::pins {
        foreach item $list {
            lassign $item net x y
            set yt [dict get $tracks $channel $net]
            set x [stub $x $y $yt $net "$net pin at $x $y" $layer]
            dict lappend reach [list $channel $net] $x
        }
    }
    foreach {net from to} $jumpers {
        set x [jumper $spine [dict get $tracks $from $net] [dict get $tracks $to $net] $net "$net jumper" $layer]
        dict lappend reach [list $from $net] $x
        dict lappend reach [list $to $net] $x
    }
    set ::track_reach [dict create]
    dict for {key xs} $reach {
        lassign $key channel net
        set xs [lsort -real $xs]
        track [dict get $tracks $channel $net] [lindex $xs 0] [lindex $xs end] $layer
        dict set ::track_reach $channel $net [list [lindex $xs 0] [lindex $xs end]]
    }
}

proc new_block {cell} {
    puts "layout: drawing $cell"
    cellname create $cell
    load $cell
    set ::pieces {}
    set ::cuts {}
    set ::pins [dict create]
}

