# Mirror array layout

# Device table: name, w per finger, l, fingers, d g s (from the mirror_array netlist)
# iref_n and vgn_ref are drawn as one net, vgn_ref, as invela_core ties them.
# N units and cascodes are 30/2 as four fingers of 7.5 um; P units 60/2 and
# cascodes 60/1 as eight fingers of 7.5 um. Dummies carry one finger, all on the rail.
set ::array_n_cascodes {
    xdnc1 7.5 2 1 VSS VSS VSS
    xs0c 7.5 2 4 isnk0 ibias s0d
    xnrc 7.5 2 4 vgn_ref ibias nrd
    xs1c 7.5 2 4 isnk1 ibias s1d
    xpfc 7.5 2 4 vgp_ref ibias pfd
    xs2c 7.5 2 4 isnk2 ibias s2d
    xbnd 7.5 2 4 ibias ibias bnr
    xdnc2 7.5 2 1 VSS VSS VSS
}
set ::array_n_units {
    xdnu1 7.5 2 1 VSS VSS VSS
    xs0u 7.5 2 4 s0d vgn s0s
    xnru 7.5 2 4 nrd vgn_ref nrs
    xs1u 7.5 2 4 s1d vgn s1s
    xpfu 7.5 2 4 pfd vgn_ref pfs
    xs2u 7.5 2 4 s2d vgn s2s
    xbpu 7.5 2 4 vcpa vgn_ref bps
    xdnu2 7.5 2 1 VSS VSS VSS
    xoffn 0.42 0.15 1 vgn_ref enb VSS
    xoffcn 0.42 0.15 1 ibias enb VSS
}
# P reference and source in halves, ABBA, so they share a centroid
set ::array_p_row {
    xdpu1 7.5 2 1 VDDA VDDA VDDA
    xpru_a 7.5 2 4 prd vgp_ref prs
    xsru_a 7.5 2 4 srd vgp srs
    xsru_b 7.5 2 4 srd vgp srs
    xpru_b 7.5 2 4 prd vgp_ref prs
    xdpu2 7.5 2 1 VDDA VDDA VDDA
    xdpc1 7.5 1 1 VDDA VDDA VDDA
    xprc_a 7.5 1 4 vgp_ref vcpa prd
    xsrc_a 7.5 1 4 isrc vcpa srd
    xbpd 7.5 1 8 vcpa vcpa bpr
    xsrc_b 7.5 1 4 isrc vcpa srd
    xprc_b 7.5 1 4 vgp_ref vcpa prd
    xdpc2 7.5 1 1 VDDA VDDA VDDA
    xoffp 0.42 0.15 1 vgp_ref en VDDA
    xoffcp 0.42 0.15 1 vcpa en VDDA
}
# Degeneration, res_high_po_2p85: each resistor two bars of half its length in series,
# a dummy bar at each end (both ends on the rail)
set ::array_r_len 65.44
set ::array_n_res {VSS s0s nrs s1s pfs s2s bps VSS}
set ::array_p_res {VDDA prs srs VDDA}
# Cascode-bias replica resistors, two bars each, above the rows beside the P bank
set ::array_bnrr_len 181.74
set ::array_bprr_len 182.74

# Pads of a res_high_po_2p85 bank: bar centre and pad heights
proc bar2_x {b k} { return [expr {[lindex $b 0] + 0.83 + 1.425 + 3.33 * $k}] }
proc pad2_y {b l end} {
    if {$end eq "bottom"} { return [expr {[lindex $b 1] + 1.91}] }
    return [expr {[lindex $b 1] + $l + 3.91}]
}

# A bank of two-bar resistors joined at the far end; pins at the near end
# nets lists the resistors left to right. With dummies, the first and last name the
# rail and stand for dummy bars strapped end to end in met1. The guard ring is tied
# to the rail from its bottom side, the only one with vias.
proc res_bank {name l nets x y nwell channel near {dummies 1}} {
    set rail [lindex $nets end]
    if {$dummies} {
        set inner [lrange $nets 1 end-1]
        set rail [lindex $nets 0]
    } else {
        set inner [lrange $nets 0 end-1]
    }
    set bars [expr {2 * [llength $inner] + 2 * $dummies}]
    set params [list l $l nx $bars viagb 100]
    if {$nwell} { lappend params n_guard 1 }
    set b [place res_high_po_2p85 $name $params $x $y]
    set far [expr {$near eq "top" ? "bottom" : "top"}]
    set yn [pad2_y $b $l $near]
    set yf [pad2_y $b $l $far]
    if {$dummies} {
        set last [expr {$bars - 1}]
        foreach k [list 0 $last] {
            set xb [bar2_x $b $k]
            rect m1 [expr {$xb - 0.3}] [expr {min($yn, $yf) - 0.3}] [expr {$xb + 0.3}] [expr {max($yn, $yf) + 0.3}]
            pin $channel $rail $xb $yn
        }
    }
    set i 0
    foreach net $inner {
        set k1 [expr {2 * $i + $dummies}]
        set k2 [expr {$k1 + 1}]
        rect m1 [expr {[bar2_x $b $k1] - 0.3}] [expr {$yf - 0.5}] [expr {[bar2_x $b $k2] + 0.3}] [expr {$yf + 0.5}]
        pin $channel $net [bar2_x $b $k1] $yn
        pin $channel $rail [bar2_x $b $k2] $yn
        incr i
    }
    set xs {}
    for {set k 0} {$k < $bars - 1} {incr k} { lappend xs [bar2_x $b [expr {$k + 0.5}]] }
    pin $channel $rail $xs [expr {[lindex $b 1] + 0.265}]
    return $b
}

# A row of devices from a table; returns the row's right edge
proc array_row {device table x y flip sd g body {gap 0.3}} {
    foreach {name w l nf d gate s} $table {
        set dev $device
        set bn $body
        set b [mos $dev $name $w $l $nf $x $y $flip [list $d $gate $s $bn] $sd $g]
        set x [expr {[lindex $b 2] + $gap}]
    }
    return $x
}

# Exported nets leave on met3 tracks at the cell's left edge (x = 0)
proc mirror_array {} {
    new_block mirror_array
    set l2 [expr {$::array_r_len / 2.0}]

    # Channels, top down; in each, nets of the row above first
    set tracks [tracks {
        ctop 108.8 {VDDA prs srs prd srd vgp_ref isrc vcpa bpr bnr VSS}
        cpg 90.0 {vgp vgp_ref vcpa en VDDA ibias VSS}
        cmid 73.4 {isnk0 isnk1 isnk2 vgp_ref bnr s0d nrd s1d pfd s2d vgn_ref ibias vcpa VSS s0s nrs s1s pfs s2s bps}
        cng 46.8 {vgn vgn_ref enb VSS s0s nrs s1s pfs s2s bps}
    }]

    # N degeneration bank at the bottom, pins on top
    set bn [res_bank xrn $l2 $::array_n_res 2.0 0.5 0 cng top]

    # N units, upside down (drains and sources up; sources drop to the bank by jumpers),
    # offset half a finger so their strips fall between the cascodes', then N cascodes (sources down)
    set right [array_row nfet_01v8 $::array_n_units 2.145 47.8 1 cmid cng VSS]
    set right [expr {max($right, [array_row nfet_01v8 $::array_n_cascodes 1.0 74.4 0 cmid cpg VSS])}]

    # P row in one n-well, upside down (drains up), dummies abutted
    set right [expr {max($right, [array_row pfet_01v8 $::array_p_row 1.0 91.0 1 ctop cpg VDDA 0.0])}]

    # P degeneration bank on top, pins at the bottom, in its own n-well
    set bp [res_bank xrp $l2 $::array_p_res 2.0 109.6 1 ctop bottom]

    # Wiring, with jumpers right of the rows
    set spine {}
    for {set i 0} {$i < 16} {incr i} { lappend spine [expr {$right + 0.6 + 0.8 * $i}] }

    # Replica resistors above the jumpers, clear of the P row's strips, ends at the bottom
    set x [expr {$right + 0.5}]
    set b [res_bank xbnrr [expr {$::array_bnrr_len / 2.0}] {bnr VSS} $x 109.6 0 ctop bottom 0]
    set x [expr {[lindex $b 2] + 1.0}]
    res_bank xbprr [expr {$::array_bprr_len / 2.0}] {bpr VDDA} $x 109.6 1 ctop bottom 0
    set jumpers {
        VDDA ctop cpg  vgp_ref ctop cpg  vcpa ctop cpg  bnr ctop cmid  VSS ctop cpg
        vgp_ref cpg cmid  vcpa cpg cmid  ibias cpg cmid  VSS cpg cmid
        vgn_ref cmid cng  VSS cmid cng
        s0s cmid cng  nrs cmid cng  s1s cmid cng  pfs cmid cng  s2s cmid cng  bps cmid cng
    }
    set exits {ctop isrc cpg vgp cpg vgp_ref cpg en cpg VDDA cpg ibias cpg VSS
        cmid isnk0 cmid isnk1 cmid isnk2 cng vgn cng vgn_ref cng enb}
    set reach [dict create]
    foreach {channel net} $exits { dict lappend reach [list $channel $net] 0.0 }
    route $tracks $spine $jumpers $reach
    set ::array_tracks $tracks
    set ::array_reach $::track_reach
    set ::array_exits $exits

    # Block labels
    foreach {channel net} $exits {
        label_at $net m3 0.1 [dict get $tracks $channel $net]
    }
    puts "layout: mirror_array done"
}
