# Beta-multiplier core layout

# Device table: name, w per finger, l, fingers, d g s (from the bmr_core netlist)
# Cascode PMOS and the power-down clamps, abutted in one n-well
set ::bmr_pmos_top {
    xpc4 16 1 4 iref_n vcp p4
    xpc1 16 1 4 vbn vcp p1
    xpc2 16 1 4 vbp vcp p2
    xpc5 16 1 4 ibias vcp p5
    xoffbp 0.42 0.15 1 vbp en VDDA
    xoffcp 0.42 0.15 1 vcp en VDDA
}
# Mirror PMOS and the cascode bias
set ::bmr_pmos_mirror {
    xp4 16 1 3 p4 vbp VDDA
    xp1 16 1 3 p1 vbp VDDA
    xp2 16 1 3 p2 vbp VDDA
    xp5 16 1 3 p5 vbp VDDA
    xp3 6 1 2 p3 vbp VDDA
    xpc3 8 1 2 vcn vcp p3
    xbp 0.75 1 1 vcp vcp VDDA
}
# K = 4 units interleaved around MN1
set ::bmr_nmos_units {
    xn2a 12.5 1 4 n2 vbn nr
    xn2b 12.5 1 4 n2 vbn nr
    xn1 12.5 1 4 n1 vbn VSS
    xn2c 12.5 1 4 n2 vbn nr
    xn2d 12.5 1 4 n2 vbn nr
}
# Small NMOS
set ::bmr_nmos_small {
    xnc1 8 1 2 vbn vcn n1
    xnc2 8 1 2 vbp vcn n2
    xn3 6.25 1 2 vcp vbn VSS
    xbn 1 3 1 vcn vcn VSS
    xoffbn 0.42 0.15 1 vbn enb VSS
    xoffcn 0.42 0.15 1 vcn enb VSS
}
# RCORE, res_high_po_2p85, drawn as four bars in series
set ::bmr_rcore_len 36.92

# Four rows, 38 um wide for the column between the filters. In each channel the
# nets of the row above come first and those of the row below last, so stubs from
# the two sides do not meet.
proc bmr_core {} {
    new_block bmr_core

    set tracks [tracks {
        c1 89.2 {vcp en VDDA}
        c2 68.4 {iref_n vbn vbp ibias p4 p1 p2 p5 VDDA vcp p3 vcn}
        c3 41.4 {vbp vcp VDDA vbn VSS}
        c4 21.6 {nr n2 n1 VSS vbn vbp vcp vcn}
        c5 4.0 {vcn vbn enb VSS nr}
        c6 -0.6 {iref_n ibias vbn vbp vcn vcp en enb}
    }]

    # Cascode PMOS and the power-down clamps, abutted in one n-well
    set x 0.5
    foreach {name w l nf d g s} $::bmr_pmos_top {
        set b [mos pfet_01v8 $name $w $l $nf $x 69.2 0 [list $d $g $s VDDA] c2 c1]
        set x [lindex $b 2]
    }

    # Mirror PMOS and the cascode bias, upside down, offset so their strips fall
    # between the cascodes'
    set x 1.1
    foreach {name w l nf d g s} $::bmr_pmos_mirror {
        set b [mos pfet_01v8 $name $w $l $nf $x 42.0 1 [list $d $g $s VDDA] c2 c3]
        set x [lindex $b 2]
    }

    # K = 4 units interleaved around MN1
    set x 0.5
    foreach {name w l nf d g s} $::bmr_nmos_units {
        set b [mos nfet_01v8 $name $w $l $nf $x 22.4 0 [list $d $g $s VSS] c4 c3]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # Small NMOS, upside down, offset likewise
    set x 1.1
    foreach {name w l nf d g s} $::bmr_nmos_small {
        set b [mos nfet_01v8 $name $w $l $nf $x 4.8 1 [list $d $g $s VSS] c4 c5]
        set x [expr {[lindex $b 2] + 0.3}]
    }

    # RCORE: four bars of res_high_po_2p85 in series, both ends at the bottom
    set wr 2.85
    set lr [expr {$::bmr_rcore_len / 4}]
    set b [place res_high_po_2p85 xrcore [list l $lr nx 4 viagb 100] [expr {$x + 0.2}] 4.8]
    set first [expr {[lindex $b 0] + 0.83 + $wr / 2.0}]
    set pitch [expr {$wr + 0.48}]
    set bottom [expr {[lindex $b 1] + 1.91}]
    set top [expr {[lindex $b 1] + $lr + 3.91}]
    foreach {k y} [list 0 $top 1 $bottom 2 $top] {
        rect m1 [expr {$first + $pitch * $k - 0.3}] [expr {$y - 0.5}] \
            [expr {$first + $pitch * ($k + 1) + 0.3}] [expr {$y + 0.5}]
    }
    pin c5 nr $first $bottom
    pin c5 VSS [expr {$first + $pitch * 3}] $bottom
    pin c5 VSS [expr {$first + $pitch * 0.5}] [expr {[lindex $b 1] + 0.265}]

    # Wiring, with jumpers right of the rows; every net the core shares leaves on
    # channel c6 below the rows
    set spine {}
    for {set i 0} {$i < 28} {incr i} { lappend spine [expr {23.0 + 0.6 * $i}] }
    set jumpers {
        vcp c1 c2  VDDA c1 c2
        vbp c2 c3  vcp c2 c3  VDDA c2 c3  vbn c2 c3
        vbn c3 c4  VSS c3 c4  vbp c3 c4  vcp c3 c4
        vcn c4 c5  vbn c4 c5  VSS c4 c5  nr c4 c5
        vcn c2 c4
        iref_n c2 c6  ibias c2 c6  en c1 c6
        vbn c5 c6  vcn c5 c6  enb c5 c6  vbp c4 c6  vcp c4 c6
    }
    route $tracks $spine $jumpers [dict create]
    set ::bmr_tracks $tracks
    set ::bmr_reach $::track_reach

    # Block labels
    foreach {channel net} {c2 VDDA c4 VSS c1 en c5 enb c2 vbn c2 vbp c2 vcn c2 vcp c2 iref_n c2 ibias} {
        label_at $net m3 [expr {[lindex [dict get $::track_reach $channel $net] 0] + 0.1}] [dict get $tracks $channel $net]
    }
    puts "layout: bmr_core done"
}
