# Start-up layout

# Device rows, from the startup netlist: name, w, l, d g s, joined in series to the
# previous device. A "-" strip is joined by a met1 link; a strip on the row's rail is
# tied to the guard ring. Every pin of a row rises to the channel above it.
# PMOS left of the free room: replica feed, diode, comparator, output inverter
set ::startup_p_left {
    xhp4 6 1 - vbp VDDA 0
    xhpc4 8 1 vgr vcp - 1
    xhpd 4.7 2 hg hg VDDA 0
    xhcu 9.4 2 hd hg VDDA 0
    xhch 1.1 2 - hg VDDA 0
    xhcs 0.84 0.5 hd hdb - 1
    xhi1 0.42 0.5 hdb hd VDDA 0
}
# PMOS right of the room: core_ok NOR, kick NAND and inverter, vcn kick
set ::startup_p_right {
    xok1 0.84 0.15 - kr VDDA 0
    xok2 0.84 0.15 - enb - 1
    xok3 0.84 0.15 core_ok hdb - 1
    xka1 0.42 0.15 kickb kr VDDA 0
    xka2 0.42 0.15 kickb en VDDA 0
    xki1 0.42 0.15 kick kickb VDDA 0
    xkcn 0.42 2 vcn kickb VDDA 0
}
# NMOS: replica P feed and diode, comparator pull-down, output inverter
set ::startup_n_left {
    xhfc 7.5 2 - ibias hn 0
    xhfu 7.5 2 VSS vgr - 1
    xhnu 3.75 2 - vgr VSS 0
    xhnc 3.75 2 vgr ibias - 1
    xhcd 7.5 2 hd vgr VSS 0
    xhoff 0.42 0.5 hd enb VSS 0
    xhi2 0.42 0.5 hdb hd VSS 0
}
# NMOS: NOR, NAND, inverter, kick devices, sense copy
set ::startup_n_right {
    xok4 0.42 0.15 core_ok kr VSS 0
    xok5 0.42 0.15 core_ok enb VSS 0
    xok6 0.42 0.15 core_ok hdb VSS 0
    xka4 0.42 0.15 - en VSS 0
    xka3 0.42 0.15 kickb kr - 1
    xki2 0.42 0.15 kick kickb VSS 0
    xkbp 0.42 2 vbp kick VSS 0
    xkcp 0.42 2 vcp kick VSS 0
    xns 3 1 - vbn VSS 0
    xnsc 1 1 kr vcn - 1
}
# Pull-up chain, 0.42/8 PMOS stacked bottom up from kr to VDDA
set ::startup_pullup {xpu1 xpu2 xpu3 xpu4 xpu5 xpu6}
# Margin resistor, res_high_po_0p35 bars in series, both ends at the top
set ::startup_rmargin_len 7.31
set ::startup_rmargin_bars 10
# Room beside the comparator's output inverter, both rows high; it holds the weak
# pull-up on hdb and keeps its n-well clear of the rows' wells
set ::startup_room 7.1

# Neighbouring generated devices share their guard rings. Of equal height, their rings
# overlap fully (the contacts coincide); otherwise the contact rows of the shared side
# would clash, so the rings overlap less and a strip of tap fills the gap between them.
set ::startup_ov 0.53
set ::startup_ov_step 0.17

# Tie a device's strip at x to its guard ring with li, on the side away from the
# gate contacts
proc startup_tie {b x} {
    lassign $b bx by
    rect li [expr {$x - 0.085}] [expr {$by + 0.3}] [expr {$x + 0.085}] [expr {$by + 0.75}]
}

# Join the rings of b1 and b2 (b2 to the right)
proc startup_share {device b1 b2} {
    lassign $b1 ax1 ay1 ax2 ay2
    lassign $b2 bx1 by1 bx2 by2
    if {abs(($ay2 - $ay1) - ($by2 - $by1)) < 0.001} {
        # Top ring met1 of both would stand 0.05 um apart
        rect m1 [expr {$ax2 - 0.45}] [expr {$ay2 - 0.38}] [expr {$bx1 + 0.45}] [expr {$ay2 - 0.15}]
    } else {
        set y1 [expr {max($ay1, $by1) + 0.18}]
        set y2 [expr {min($ay2, $by2) - 0.18}]
        set tap [expr {$device eq "pfet_01v8" ? "nsubdiff" : "psubdiff"}]
        rect $tap [expr {$ax2 - 0.18}] $y1 [expr {$bx1 + 0.18}] $y2
        rect li [expr {$ax2 - 0.18}] $y1 [expr {$bx1 + 0.18}] $y2
    }
}

# Height of a generated device's box
proc startup_h {device w} { return [expr {$w + ($device eq "pfet_01v8" ? 1.84 : 1.79)}] }

# Place a row left to right from x; returns the boxes. Strips on a net of direct
# get no pin: the caller joins them.
proc startup_row {device table x y rail channel {direct {}}} {
    set boxes {}
    set previous ""
    set h_prev 0
    foreach {name w l d g s joined} $table {
        set h [startup_h $device $w]
        if {$previous ne "" && abs($h - $h_prev) > 0.001} {
            set x [expr {$x + $::startup_ov - $::startup_ov_step}]
        }
        set tie [expr {$s eq $rail}]
        set tie_d [expr {$d eq $rail}]
        # Drain and gate pads of a 0.5 um gate stand too close to rise side by side:
        # the drain's pad moves 0.35 um out on a met1 jog
        set jog [expr {$l + 0.29 >= 0.62 && $l + 0.29 < 1.0 && $d ne "-"}]
        set nets [list [expr {$jog || $tie_d || $d in $direct ? "-" : $d}] $g \
            [expr {$tie || $s in $direct ? "-" : $s}] -]
        set b [mos $device $name $w $l 1 $x $y 0 $nets $channel $channel]
        if {$tie} { startup_tie $b [expr {[lindex $b 0] + 0.835}] }
        if {$tie_d} { startup_tie $b [expr {[lindex $b 0] + 0.835 + $l + 0.29}] }
        if {$jog} {
            set xd [expr {[lindex $b 0] + 0.835 + $l + 0.29}]
            set yd [expr {[lindex $b 1] + 0.885}]
            rect m1 $xd [expr {$yd - 0.16}] [expr {$xd + 0.35}] [expr {$yd + 0.16}]
            pin $channel $d [expr {$xd + 0.35}] $yd
        }
        if {$previous ne ""} {
            if {$joined} { link $previous $b 0 }
            startup_share $device $previous $b
        }
        lappend boxes $b
        set previous $b
        set h_prev $h
        set x [expr {[lindex $b 2] - $::startup_ov}]
    }
    return $boxes
}

# A supply pin on a device's top ring, at either end
proc startup_ring_pin {channel net b} {
    lassign $b bx by tx ty
    pin $channel $net [list [expr {$bx + 0.465}] [expr {$tx - 0.465}]] [expr {$ty - 0.265}]
}

# met2 join between two met1 pins of one net (no track)
proc startup_join {x y1 y2 net} {
    set clash [claim $x $y1 $y2 $net "$net join" [concat [stub_pieces $x $y1 $y1] [stub_pieces $x $y2 $y2]]]
    if {$clash ne ""} { error "met2 clash at x=$x between $net join and $clash" }
    via1 $x $y1
    via1 $x $y2
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Pull-up chain stacked from y, rings overlapping; strips snake left and right
proc startup_pullups {x y} {
    set boxes {}
    set k 0
    foreach name $::startup_pullup {
        set last [expr {$k == [llength $::startup_pullup] - 1}]
        set s [expr {$k == 0 ? "kr" : "-"}]
        set b [mos pfet_01v8 $name 0.42 8 1 $x $y 0 [list - VSS $s -] m p]
        if {$last} { startup_tie $b [expr {[lindex $b 0] + 0.835}] }
        lappend boxes $b
        set y [expr {[lindex $b 3] - $::startup_ov}]
        incr k
    }
    # Series nodes u1 to u5: right, left, right ... between neighbours
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $boxes $k] bx by
        set x [expr {$bx + 0.835 + ($k % 2 == 0 ? 8.29 : 0.0)}]
        set y1 [expr {$by + 0.885}]
        set y2 [expr {[lindex $boxes $k+1 1] + 0.885}]
        startup_join $x $y1 $y2 u[expr {$k + 1}]
    }
    return $boxes
}

# Margin resistor: bars in series by met1 links, bottom first, so both ends are on top
proc startup_rbar_x {b k} { return [expr {[lindex $b 0] + 1.005 + 0.83 * $k}] }
proc startup_rpad_y {b end} {
    if {$end eq "bottom"} { return [expr {[lindex $b 1] + 1.915}] }
    return [expr {[lindex $b 1] + $::startup_rmargin_len + 3.905}]
}
proc startup_rmargin {x y} {
    set bars $::startup_rmargin_bars
    set rm [place res_high_po_0p35 xrmargin [list l $::startup_rmargin_len nx $bars viagt 100] $x $y]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set yy [startup_rpad_y $rm [expr {$k % 2 == 0 ? "bottom" : "top"}]]
        rect m1 [expr {[startup_rbar_x $rm $k] - 0.125}] [expr {$yy - 0.5}] \
            [expr {[startup_rbar_x $rm [expr {$k + 1}]] + 0.125}] [expr {$yy + 0.5}]
    }
    pin r hg [startup_rbar_x $rm [expr {$bars - 1}]] [startup_rpad_y $rm top]
    set xs {}
    for {set k 1} {$k < $bars - 2} {incr k} { lappend xs [startup_rbar_x $rm [expr {$k + 0.5}]] }
    pin m VSS $xs [expr {[lindex $rm 3] - 0.265}]
    return $rm
}

# Exit: met2 stub from a track to the top edge, at the first free x from x0, with a
# met3 pad and label at its end; without a track, a short stub
proc startup_exit {net x0 ytrack ytop} {
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {round(($x0 + 0.1 * $k) * 100) / 100.0}]
        set y1 [expr {$ytrack eq "" ? $ytop - 1.6 : $ytrack}]
        set pads [list [list [expr {$x - 0.2}] [expr {$ytop - 0.8}] [expr {$x + 0.2}] $ytop]]
        if {$ytrack ne ""} { lappend pads {*}[stub_pieces $x "" $ytrack] }
        if {[claim $x $y1 $ytop $net "$net exit" $pads] ne ""} continue
        if {$ytrack ne ""} { via2 $x $ytrack }
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $ytop
        via2 $x [expr {$ytop - 0.4}]
        rect m3 [expr {$x - 0.2}] [expr {$ytop - 0.8}] [expr {$x + 0.2}] $ytop
        label_at $net m3 $x [expr {$ytop - 0.4}]
        return $x
    }
    error "no room for the exit of $net"
}

proc startup {} {
    new_block startup

    # Channels of met3 tracks, top down at 0.8 um. Every pin rises to the channel
    # above its row, except the stack's kr, which comes down into m's top track.
    set p_nets {VSS VDDA vbn ibias en enb vbp vcp vcn core_ok hg hd hdb kr kickb kick vgr}
    set m_nets {kr vgr ibias vbn hd enb hdb core_ok en kickb kick vbp vcp vcn VSS hg}

    # Rows, bottom up: margin resistor, NMOS under channel m, PMOS under channel p
    set y_n 17.6
    set m_top [expr {$y_n + 2.3 + 0.8 * ([llength $m_nets] - 1)}]
    set y_p [expr {$m_top - 0.3}]
    set p_top [expr {$y_p + 2.5 + 0.8 * ([llength $p_nets] - 1)}]
    set ytop [expr {$p_top + 1.4}]
    set x0 0.4
    set nl [startup_row nfet_01v8 $::startup_n_left $x0 $y_n VSS m hn]
    set pl [startup_row pfet_01v8 $::startup_p_left $x0 $y_p VDDA p]

    # Margin resistor under the NMOS: its hn end joins xhfc's strip straight above,
    # its hg end runs left on a track of its own (r) over the resistor's heads
    set x_hn [expr {[lindex $nl 0 0] + 0.835}]
    set rm [startup_rmargin [expr {$x_hn - 1.005}] 0.0]
    startup_join $x_hn [startup_rpad_y $rm top] [expr {$y_n + 0.885}] hn
    set y_r [expr {[startup_rpad_y $rm top] + 0.65}]

    # Room for later devices, then the logic and the pull-up stack
    set right [expr {max([lindex $nl end 2], [lindex $pl end 2])}]
    set room_x1 [expr {$right + 0.2}]
    set room_x2 [expr {$room_x1 + $::startup_room}]
    set x1 [expr {$room_x2 + 0.2}]

    # Weak pull-up on hdb: two 0.42/4 PMOS in series, gates on VSS, stacked with their
    # rings overlapping; the series node joins their right strips
    set xw [expr {$room_x1 + 0.8}]
    set wa [mos pfet_01v8 xhw1 0.42 4 1 $xw $y_n 0 {- VSS hdb -} m m]
    set wb [mos pfet_01v8 xhw2 0.42 4 1 $xw [expr {[lindex $wa 3] - $::startup_ov}] 0 {- VSS - -} m m]
    startup_tie $wb [expr {[lindex $wb 0] + 0.835}]
    set x_w [expr {[lindex $wa 0] + 0.835 + 4.29}]
    startup_join $x_w [expr {[lindex $wa 1] + 0.885}] [expr {[lindex $wb 1] + 0.885}] hw
    pin p VDDA [expr {[lindex $wb 2] - 0.465}] [expr {[lindex $wb 3] - 0.265}]
    set nr [startup_row nfet_01v8 $::startup_n_right $x1 $y_n VSS m]
    set pr [startup_row pfet_01v8 $::startup_p_right $x1 $y_p VDDA p]
    set pu [startup_pullups [expr {[lindex $pr end 2] - $::startup_ov}] $y_p]
    startup_share pfet_01v8 [lindex $pr end] [lindex $pu 0]
    set p_high 0
    foreach b $pl { set p_high [expr {max($p_high, [lindex $b 3])}] }
    set ::startup_room_box [list $room_x1 $y_n $room_x2 $p_high]

    # Ring pins to the rails, one for each joined ring
    startup_ring_pin p VDDA [lindex $pl 3]
    startup_ring_pin p VDDA [lindex $pu end]
    startup_ring_pin m VSS [lindex $nl 4]
    startup_ring_pin m VSS [lindex $nr 8]

    # Jumpers take the first free place from the left, outside the room
    set tracks [tracks [list p $p_top $p_nets m $m_top $m_nets r $y_r hg]]
    set spine {}
    set x_end [lindex $pu end 2]
    for {set k 2} {$k < 10 * $x_end - 2} {incr k} {
        set xj [expr {$k / 10.0}]
        if {$xj < $room_x1 || $xj > $room_x2} { lappend spine $xj }
    }
    set jumpers {hg r m}
    foreach net $m_nets { lappend jumpers $net p m }
    route $tracks $spine $jumpers [dict create]

    # Exits on the top edge, at least 1.2 um apart; nothing inside uses vgn_ref
    set ::startup_exits [dict create]
    set xe 0.2
    foreach net {VSS VDDA en enb vbn vbp vcn vcp vgn_ref ibias core_ok} {
        set yt [expr {$net eq "vgn_ref" ? "" : [dict get $tracks p $net]}]
        set xe [startup_exit $net $xe $yt $ytop]
        dict lappend ::startup_exits $net $xe
        if {$yt ne ""} {
            lassign [dict get $::track_reach p $net] r1 r2
            track $yt [expr {min($r1, $xe)}] [expr {max($r2, $xe)}]
        }
        set xe [expr {$xe + 1.2}]
    }

    select top cell
    set ::startup_box [box values]
    select clear
    puts "layout: startup done, box $::startup_box"
}
