# Enable buffer layout

# Device table: name, device, w, d g s (l = 0.5 um; from the invela_core netlist)
set ::enable_devices {
    xeni1 pfet_01v8 1 en pd_a VDDA
    xenb1 pfet_01v8 1 enb en VDDA
    xeni2 nfet_01v8 0.5 en pd_a VSS
    xenb2 nfet_01v8 0.5 enb en VSS
}
set ::enable_l 0.5

# pd_a enters on the left edge; en, enb and the supplies leave on the right (x = 16)
proc enable_buffer {} {
    new_block enable_buffer

    set tracks [tracks {
        upper 10.4 {pd_a en VDDA VSS}
        lower 3.2 {en enb VDDA VSS}
    }]

    set x 0.5
    foreach {name device w d g s} $::enable_devices {
        if {$name eq "xeni2"} { set x [expr {$x + 1.0}] }
        set b [mos $device $name $w $::enable_l 1 $x 4.0 0 [list $d $g $s $s] lower upper]
        set x [expr {[lindex $b 2] + ($device eq "nfet_01v8" ? 0.3 : 0.0)}]
    }

    set spine {}
    for {set i 0} {$i < 6} {incr i} { lappend spine [expr {$x + 0.4 + 0.8 * $i}] }
    set reach [dict create]
    dict lappend reach {upper pd_a} 0.0
    foreach {channel net} {lower en lower enb upper VDDA upper VSS} {
        dict lappend reach [list $channel $net] 16.0
    }
    route $tracks $spine {en upper lower  VDDA upper lower  VSS upper lower} $reach
    set ::enable_tracks $tracks

    # Block labels
    label_at pd_a m3 0.2 [dict get $tracks upper pd_a]
    foreach {channel net} {lower en lower enb upper VDDA upper VSS} {
        label_at $net m3 15.8 [dict get $tracks $channel $net]
    }
    puts "layout: enable_buffer done"
}
