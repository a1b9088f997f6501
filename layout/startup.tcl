# Start-up layout

# Device table: name, w, l, d g s, joined to the previous device in series
# (from the startup netlist; "-" marks a series node joined by a met1 link)
# Pull-up chain of 0.42 um PMOS from VDDA to kr
set ::startup_pullup {
    xpu6 0.42 8 - VSS VDDA 0
    xpu5 0.42 8 - VSS - 1
    xpu4 0.42 8 - VSS - 1
    xpu3 0.42 8 - VSS - 1
    xpu2 0.42 8 - VSS - 1
    xpu1 0.42 8 kr VSS - 1
}
# Other PMOS, abutted in one n-well
set ::startup_pmos {
    xka1 0.42 0.15 kickb kr VDDA 0
    xka2 0.42 0.15 kickb en VDDA 0
    xki1 0.42 0.15 kick kickb VDDA 0
    xkcn 0.42 2 vcn kickb VDDA 0
    xhp4 6 1 - vbp VDDA 0
    xhpc4 8 1 vgr vcp - 1
    xhpd 7.5 2 hg hg VDDA 0
    xhcu 9.4 2 hd hg VDDA 0
    xhch 1.05 2 - hg VDDA 0
    xhcs 0.84 0.5 hd hdb - 1
    xhi1 0.42 0.5 hdb hd VDDA 0
    xok1 0.84 0.15 - kr VDDA 0
    xok2 0.84 0.15 - enb - 1
    xok3 0.84 0.15 core_ok hdb - 1
}
# NMOS
set ::startup_nmos {
    xns 3 1 - vbn VSS 0
    xnsc 1 1 kr vcn - 1
    xka4 0.42 0.15 - en VSS 0
    xka3 0.42 0.15 kickb kr - 1
    xki2 0.42 0.15 kick kickb VSS 0
    xkbp 0.42 2 vbp kick VSS 0
    xkcp 0.42 2 vcp kick VSS 0
    xhnu 3.75 2 - vgr VSS 0
    xhnc 3.75 2 vgr ibias - 1
    xhfu 3.75 2 - vgr VSS 0
    xhfc 3.75 2 hn ibias - 1
    xhcd 6.25 1 hd vbn VSS 0
    xhoff 0.42 0.5 hd enb VSS 0
    xhi2 0.42 0.5 hdb hd VSS 0
    xok4 0.42 0.15 core_ok kr VSS 0
    xok5 0.42 0.15 core_ok enb VSS 0
    xok6 0.42 0.15 core_ok hdb VSS 0
}
# Margin resistor, res_high_po_0p35, drawn as bars in series
set ::startup_rmargin_len 303.884
set ::startup_rmargin_bars 28

# Series pairs are joined by met1 links between abutted strips, so their inner
# nodes need no track
proc startup {} {
    new_block startup

    # Channels, top down; in each, the nets of the row above come first
    set tracks [tracks {
        top 54.8 {VDDA VSS}
        c1 51.6 {kr VDDA kickb kick vcn vgr hg hd hdb core_ok}
        c2 31.7 {vbp vcp hg hn VDDA kr en kickb hdb hd enb vbn vcn kick ibias vgr VSS}
        bottom 9.6 {kr kickb kick vbp vcp vgr hn hd hdb core_ok VSS}
    }]

    # Pull-up chain, 48 um of 0.42 um PMOS from VDDA to kr
    set x 0.5
    set previous ""
    foreach {name w l d g s joined} $::startup_pullup {
        set b [mos pfet_01v8 $name $w $l 1 $x 52.3 0 [list $d $g $s VDDA] c1 top]
        if {$joined} { link $previous $b 0 }
        set previous $b
        set x [lindex $b 2]
    }

    # Other PMOS, upside down, abutted in one n-well
    set x 0.5
    set previous ""
    foreach {name w l d g s joined} $::startup_pmos {
        set b [mos pfet_01v8 $name $w $l 1 $x 32.2 1 [list $d $g $s VDDA] c1 c2]
        if {$joined} { link $previous $b 1 }
        set previous $b
        set x [lindex $b 2]
    }

    # Margin resistor: bars of res_high_po_0p35 in series, both ends at the bottom
    set bars $::startup_rmargin_bars
    set lm [expr {$::startup_rmargin_len / $bars}]
    set rm [place res_high_po_0p35 xrmargin [list l $lm nx $bars viagb 100] [expr {$x + 1.5}] 32.2]
    chain $rm 0 $lm $bars
    set yb [pad_y $rm 0 $lm bottom]
    pin c2 hg [bar_x $rm 0 0] $yb
    pin c2 hn [bar_x $rm 0 [expr {$bars - 1}]] $yb
    set xs {}
    for {set k 1} {$k < $bars - 2} {incr k} { lappend xs [bar_x $rm 0 [expr {$k + 0.5}]] }
    pin c2 VSS $xs [expr {[lindex $rm 1] + 0.265}]

    # NMOS
    set x 0.5
    set previous ""
    foreach {name w l d g s joined} $::startup_nmos {
        # A joined pair abuts; others keep 0.3 um
        if {!$joined && $previous ne ""} { set x [expr {$x + 0.3}] }
        set b [mos nfet_01v8 $name $w $l 1 $x 10.4 0 [list $d $g $s VSS] bottom c2]
        if {$joined} { link $previous $b 0 }
        set previous $b
        set x [lindex $b 2]
    }

    # Wiring, with jumpers right of the rows
    set right [expr {max($x, [lindex $rm 2]) + 0.8}]
    set spine {}
    for {set i 0} {$i < 24} {incr i} { lappend spine [expr {$right + 0.8 * $i}] }
    set jumpers {
        VDDA top c1  VSS top c2  VDDA c1 c2
        kr c1 c2  kickb c1 c2  kick c1 c2  vcn c1 c2  vgr c1 c2  hg c1 c2  hd c1 c2  hdb c1 c2
        core_ok c1 bottom
        VSS c2 bottom  kr c2 bottom  kickb c2 bottom  kick c2 bottom  vbp c2 bottom
        vcp c2 bottom  vgr c2 bottom  hn c2 bottom  hd c2 bottom  hdb c2 bottom
    }
    # Exported nets leave on met3 tracks at the cell's left edge (x = 0)
    set exits {c2 VDDA c2 VSS c2 en c2 enb c2 vbn c2 vbp c2 vcn c2 vcp c2 ibias bottom core_ok}
    set reach [dict create]
    foreach {channel net} $exits { dict lappend reach [list $channel $net] 0.0 }
    route $tracks $spine $jumpers $reach
    set ::startup_tracks $tracks
    set ::startup_reach $::track_reach
    set ::startup_exits $exits

    # Block labels; the port vgn_ref, which nothing inside uses, gets no metal
    # (a lone piece would float in the extracted core)
    foreach {channel net} $exits {
        label_at $net m3 0.1 [dict get $tracks $channel $net]
    }
    puts "layout: startup done"
}
