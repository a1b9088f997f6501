# Level shifter layout

# Device table: name, w, l, d g s (from the level_shifter netlist)
# Input PMOS on VDDI
set ::ls_input {xip 0.84 0.5 inb in VDDI}
# NMOS, in a row
set ::ls_nmos {
    xin 0.42 0.5 inb in VSS
    xnd 2 0.5 outb in VSS
    xnu 2 0.5 out inb VSS
    xclr 0.84 0.5 out nopwr VSS
    xsn 0.42 1 nopwr VDDI VSS
}
# Latch and power-on PMOS on VDDO
set ::ls_pmos {
    xpd 0.42 1 outb out VDDO
    xpu 0.42 1 out outb VDDO
    xsp 0.42 4 nopwr VDDI VDDO
}

# Exported nets leave on met3 tracks at the cell's left edge (x = 0)
proc level_shifter {} {
    new_block level_shifter

    # Channel tracks
    set tracks [tracks {
        upper 17.8 {in inb out outb VDDI nopwr VDDO VSS}
        lower 8.0 {inb VDDI VSS outb out VDDO nopwr}
    }]

    # Input PMOS on VDDI
    lassign $::ls_input name w l d g s
    set b [mos pfet_01v8 $name $w $l 1 1.0 8.0 0 [list $d $g $s VDDI] lower upper]
    # NMOS, 1.5 um clear of both n-wells
    set x [expr {[lindex $b 2] + 1.5}]
    foreach {name w l d g s} $::ls_nmos {
        set b [mos nfet_01v8 $name $w $l 1 $x 8.0 0 [list $d $g $s VSS] lower upper]
        set x [expr {[lindex $b 2] + 0.3}]
    }
    # Latch and power-on PMOS on VDDO, abutted in one n-well
    set x [expr {$x + 1.2}]
    foreach {name w l d g s} $::ls_pmos {
        set b [mos pfet_01v8 $name $w $l 1 $x 8.0 0 [list $d $g $s VDDO] lower upper]
        set x [lindex $b 2]
    }

    # Wiring, with jumpers right of the devices
    # Jumpers take the first free place from the left, between the devices where it is free
    set spine {}
    for {set xj 0.5} {$xj < $x + 10.0} {set xj [expr {$xj + 0.4}]} { lappend spine $xj }
    set jumpers {
        inb upper lower  out upper lower  outb upper lower  nopwr upper lower
        VDDI upper lower  VDDO upper lower  VSS upper lower
    }
    set reach [dict create]
    foreach {channel net} {upper in lower out upper VDDI upper VDDO upper VSS} {
        dict lappend reach [list $channel $net] 0.0
    }
    route $tracks $spine $jumpers $reach

    # Block labels
    foreach {channel net} {upper in lower out upper VDDI upper VDDO upper VSS} {
        label_at $net m3 0.2 [dict get $tracks $channel $net]
    }
    foreach net {VDDI VDDO VSS in out} { dict set ::ls_exits $net [dict get $tracks upper $net] }
    dict set ::ls_exits out [dict get $tracks lower out]
    puts "layout: level_shifter done"
}
