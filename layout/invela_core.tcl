# Invela core layout

set root [pwd]
set here [file dirname [file normalize [info script]]]
file mkdir build/layout
units microns
cd build/layout
puts "layout: drawing into [pwd]"

source $here/draw.tcl
source $here/noise_filter.tcl
source $here/level_shifter.tcl
source $here/bmr_core.tcl
source $here/enable_buffer.tcl
source $here/startup.tcl
source $here/mirror_array.tcl

# Floorplan, in um
# Tile 160 x 225. Top band (y 80 to 225): filter_n (x 0 to 60) and filter_p (100 to
# 160), every device of each under its ten MIMs; between them the core, and the level
# shifters below it. Bottom band: a channel of met3 tracks (y 64 to 80) over the mirror
# array (x 0 to 102), the start-up (106 to 160) and the enable buffer under it.
# met4 carries the VSS and VDDA stripes and the top level's vertical lines: the core's
# shared nets, the level shifters' signals and the four logic ports.
set width 160.0
set height 225.0
set band 80.0
# Channel tracks from 79.2 down to 64.4; met4 lines into it span all of them
set chan_high 79.6
set chan_low 64.0
set bottom_top 63.8
# 3 um of met4 carries well over the core's 0.1 mA
set vss_stripe {66.5 69.5}
set vdda_stripe {90.5 93.5}

noise_filter noise_filter_n VSS
noise_filter noise_filter_p VDDA
level_shifter
bmr_core
enable_buffer
startup
mirror_array

# Top cell
puts "layout: assembling invela_core"
foreach cell {level_shifter enable_buffer bmr_core noise_filter_n noise_filter_p mirror_array startup} {
    set local($cell) [cell_bbox $cell]
}
cellname create invela_core
load invela_core

# Place a cell by its box's lower-left corner; return the shift of its own coordinates
proc put {cell name x y {flip ""}} {
    upvar local local
    place_cell $cell $name $x $y $flip
    return [list [expr {$x - [lindex $local($cell) 0]}] [expr {$y - [lindex $local($cell) 1]}]]
}

# met4 line and a single via3 on it
proc line4 {x y1 y2} {
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}
# A single via3: Magic cuts none in a contact under 0.4 um
proc via3s {x y} { via3 $x $y 0.2 }

proc stripe_tap {y x1 x2} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 2.0}]} {
        via3 $x $y 0.2
    }
}

# Blocks
# Filters, filter_p mirrored so its exits face filter_n's
lassign [put noise_filter_n xfilter_n 0.0 $band] fn_dx fn_dy
set fp_x [expr {$width - ([lindex $local(noise_filter_p) 2] - [lindex $local(noise_filter_p) 0])}]
lassign [put noise_filter_p xfilter_p $fp_x $band sideways] fp_dx fp_dy
set fp_right [lindex $local(noise_filter_p) 2]

# Core at the top of the column between the filters, 2.2 um under the tile edge
set core_h [expr {[lindex $local(bmr_core) 3] - [lindex $local(bmr_core) 1]}]
lassign [put bmr_core xcore 60.3 [expr {222.8 - $core_h}]] core_dx core_dy

# Level shifters under the core: pd, byp, core_ok from the bottom up
set ls_x 60.5
set ls_h [expr {[lindex $local(level_shifter) 3] - [lindex $local(level_shifter) 1]}]
foreach {name y} [list xlspd 80.5 xlsbyp [expr {80.5 + $ls_h + 0.4}] xlsok [expr {80.5 + 2 * ($ls_h + 0.4)}]] {
    lassign [put level_shifter $name $ls_x $y] dx ls_dy($name)
    set ls_dx $dx
}

# Bottom band
lassign [put mirror_array xarray 0.0 0.0] arr_dx arr_dy
set arr_top [expr {[lindex $local(mirror_array) 3] + $arr_dy}]
set st_h [expr {[lindex $local(startup) 3] - [lindex $local(startup) 1]}]
lassign [put startup xstartup 106.0 [expr {$bottom_top - $st_h}]] st_dx st_dy
set st_top [expr {[lindex $local(startup) 3] + $st_dy}]
lassign [put enable_buffer xenable 106.0 1.0] en_dx en_dy
if {$arr_top > $bottom_top || $st_top > $bottom_top} { error "a bottom block reaches into the channel" }

# Power stripes, bottom edge to top edge
lassign $vss_stripe vss_x1 vss_x2
lassign $vdda_stripe vdda_x1 vdda_x2
rect m4 $vss_x1 0 $vss_x2 $height
rect m4 $vdda_x1 0 $vdda_x2 $height

# Vertical met4 lines in the column between the stripes, 1 um apart (via3 pads of
# neighbours on neighbouring tracks)
set slots {}
for {set x 70.4} {$x < 89.9} {set x [expr {$x + 1.0}]} { lappend slots $x }
proc slot {net} {
    global slots slot_of
    if {![info exists slot_of($net)]} {
        if {[array size slot_of] >= [llength $slots]} { error "no met4 line left for $net" }
        set slot_of($net) [lindex $slots [array size slot_of]]
    }
    return $slot_of($net)
}

# Channel points: net -> list of {x kind edge}; kind top (met2 down from a filter),
# bottom (met2 up from a bottom block), m4 (a via3 onto a met4 line) or stripe
set points [dict create]
proc point {net x kind {edge 0}} {
    global points
    dict lappend points $net [list $x $kind $edge]
}

# Filter exits, on the bottom edge
foreach {cell dx flip} [list noise_filter_n $fn_dx 0 noise_filter_p $fp_dx 1] {
    dict for {net xs} [dict get $::filter_exits $cell] {
        set cnet $net
        if {$net eq "in"} { set cnet [expr {$flip ? "vgp_ref" : "vgn_ref"}] }
        if {$net eq "out"} { set cnet [expr {$flip ? "vgp" : "vgn"}] }
        if {$net eq "byp"} { set cnet byp_a }
        foreach x $xs {
            set xt [expr {$flip ? $fp_x + ($fp_right - $x) : $x + $dx}]
            point $cnet $xt top $band
        }
    }
}

# Array exits on its top edge; the outputs leave on its bottom edge as ports
dict for {net xs} $::array_exits {
    if {[dict get $::array_exit_edges $net] eq "bottom"} {
        foreach x $xs { label_at $net m2 [expr {$x + $arr_dx}] 0.3 port }
        continue
    }
    foreach x $xs { point $net [expr {$x + $arr_dx}] bottom $arr_top }
}
# The array's supply segments under the stripes
lassign $::array_supply_y vss_y vdda_y
stripe_tap [expr {$vss_y + $arr_dy}] $vss_x1 $vss_x2
stripe_tap [expr {$vdda_y + $arr_dy}] $vdda_x1 $vdda_x2

# Start-up exits on its top edge
dict for {net xs} $::startup_exits {
    set cnet [expr {$net eq "core_ok" ? "ok_a" : $net}]
    foreach x $xs { point $cnet [expr {$x + $st_dx}] bottom $st_top }
}

# Core: its shared nets leave on channel c6 to met4 lines down to the channel
foreach net {iref_n ibias vbn vbp vcn vcp en enb} {
    set cnet [expr {$net eq "iref_n" ? "vgn_ref" : $net}]
    set x [slot $cnet]
    set y [expr {[dict get $::bmr_tracks c6 $net] + $core_dy}]
    lassign [dict get $::bmr_reach c6 $net] x1 x2
    track $y [expr {min($x1 + $core_dx, $x)}] [expr {max($x2 + $core_dx, $x)}]
    via3s $x $y
    line4 $x $y $chan_low
    point $cnet $x m4
}

# Core supplies: its VDDA and VSS tracks run on under the stripes
foreach {channel net stripe} [list c2 VDDA $vdda_stripe c4 VSS $vss_stripe] {
    lassign [dict get $::bmr_reach $channel $net] x1 x2
    lassign $stripe s1 s2
    set y [expr {[dict get $::bmr_tracks $channel $net] + $core_dy}]
    track $y [expr {min($x1 + $core_dx, $s1)}] [expr {max($x2 + $core_dx, $s2)}]
    stripe_tap $y $s1 $s2
}

# Level shifters: rails to the stripes and the VDDD line, signals on met4 lines
# Each exported track of a level shifter runs the cell's width, so its via3 may sit
# anywhere along it.
set ls_right [expr {[lindex $local(level_shifter) 2] + $ls_dx}]
proc ls_y {cell net} {
    global ls_dy
    return [expr {[dict get $::ls_exits $net] + $ls_dy($cell)}]
}
proc ls_via {cell net {x ""}} {
    global ls_dx ls_right
    set y [ls_y $cell $net]
    track $y [expr {$ls_dx + 0.2}] [expr {$ls_right - 0.2}]
    if {$x ne ""} { via3s $x $y }
    return $y
}
foreach cell {xlspd xlsbyp xlsok} {
    stripe_tap [ls_via $cell VSS] $vss_x1 $vss_x2
}
set xvddd [slot VDDD]
foreach cell {xlspd xlsbyp} {
    stripe_tap [ls_via $cell VDDO] $vdda_x1 $vdda_x2
    ls_via $cell VDDI $xvddd
}
stripe_tap [ls_via xlsok VDDI] $vdda_x1 $vdda_x2
set y_vddd_top [ls_via xlsok VDDO $xvddd]
line4 $xvddd 0.0 $y_vddd_top

# Logic ports up to the level shifters on met4 lines
foreach {port cell net} {pd xlspd in byp xlsbyp in core_ok xlsok out} {
    set x [slot $port]
    line4 $x 0.0 [ls_via $cell $net $x]
    label_at $port m4 $x 0.3 port
}
label_at VDDD m4 $xvddd 0.3 port

# Level shifter signals down to the channel
foreach {cnet cell net} {pd_a xlspd out byp_a xlsbyp out ok_a xlsok in} {
    set x [slot $cnet]
    line4 $x [ls_via $cell $net $x] $chan_low
    point $cnet $x m4
}

# Enable buffer: pd_a in on its left edge, en, enb and its supplies out on its right,
# each up a met4 line to the channel
set xe [expr {$en_dx - 1.6}]
set y [expr {[dict get $::enable_tracks upper pd_a] + $en_dy}]
track $y $xe $en_dx
via3s $xe $y
line4 $xe $y $chan_high
point pd_a $xe m4
set i 0
foreach {channel net} {lower en lower enb upper VDDA upper VSS} {
    set x [expr {$en_dx + 17.0 + 1.0 * $i}]
    set y [expr {[dict get $::enable_tracks $channel $net] + $en_dy}]
    track $y [expr {$en_dx + 15.8}] $x
    via3s $x $y
    line4 $x $y $chan_high
    point $net $x m4
    incr i
}

# Supplies in the channel reach the stripes
point VSS [expr {($vss_x1 + $vss_x2) / 2.0}] stripe
point VDDA [expr {($vdda_x1 + $vdda_x2) / 2.0}] stripe

# Channel tracks, one a net, top down. A met2 stub from a filter must reach its track
# above any stub that rises from a bottom block close beside it, so the order follows
# those pairs; among free nets, those with more stubs from above come first.
set pitch 0.8
set y_top 79.2
set y_low 64.4
set nets [dict keys $points]
set above [dict create]
foreach a $nets { dict set above $a {} }
foreach a $nets {
    foreach pa [dict get $points $a] {
        lassign $pa xa ka
        if {$ka ne "top"} continue
        foreach b $nets {
            if {$b eq $a} continue
            foreach pb [dict get $points $b] {
                lassign $pb xb kb
                if {$kb eq "bottom" && abs($xa - $xb) < 0.8 && $b ni [dict get $above $a]} {
                    dict lappend above $a $b
                }
            }
        }
    }
}
proc tops {net} {
    global points
    set n 0
    foreach p [dict get $points $net] { if {[lindex $p 1] eq "top"} { incr n } }
    return $n
}
set order {}
set left $nets
while {[llength $left]} {
    # a net may take the next track once no unplaced net must lie above it
    set ready {}
    foreach b $left {
        set free 1
        foreach a $left { if {$b in [dict get $above $a]} { set free 0; break } }
        if {$free} { lappend ready $b }
    }
    if {![llength $ready]} { error "channel: the stubs of [join $left {, }] need a dogleg" }
    set pick [lindex [lsort -command {apply {{a b} { expr {[tops $b] - [tops $a]} }}} $ready] 0]
    lappend order $pick
    set left [lsearch -all -inline -not -exact $left $pick]
}
set k 0
foreach net $order {
    set y [expr {$y_top - $pitch * $k}]
    if {$y < $y_low} { error "channel full at $net" }
    set xs [lmap p [dict get $points $net] {lindex $p 0}]
    set chan($net) $y
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    incr k
}
puts "layout: channel holds [llength $order] tracks, top down: $order"

# Channel joins
dict for {net list} $points {
    set yt $chan($net)
    foreach p $list {
        lassign $p x kind edge
        switch $kind {
            top - bottom {
                set pads [stub_pieces $x "" $yt]
                if {[set clash [claim $x $edge $yt $net "$net at $x" $pads]] ne ""} {
                    error "met2 clash in the channel: $net at $x against $clash"
                }
                rect m2 [expr {$x - 0.15}] [expr {min($edge, $yt)}] [expr {$x + 0.15}] [expr {max($edge, $yt)}]
                via2 $x $yt
            }
            m4 { via3s $x $yt }
            stripe {
                set s [expr {$net eq "VSS" ? $vss_stripe : $vdda_stripe}]
                stripe_tap $yt {*}$s
            }
        }
    }
}

# Probe labels on the core's lines
foreach net {vbn vbp vcn vcp} {
    set y [expr {[dict get $::bmr_tracks c2 $net] + $core_dy}]
    set x [expr {[lindex [dict get $::bmr_reach c2 $net] 0] + $core_dx + 0.1}]
    label_at $net m3 $x $y
}
foreach net {vgn_ref vgn vgp_ref vgp} {
    label_at $net m3 [expr {[lindex [lsort -real [lmap p [dict get $points $net] {lindex $p 0}]] 0]}] $chan($net)
}

# Supply ports on the stripes' bottom ends
label_at VSS m4 [expr {($vss_x1 + $vss_x2) / 2.0}] 0.5 port
label_at VDDA m4 [expr {($vdda_x1 + $vdda_x2) / 2.0}] 0.5 port

# Write
select top cell
set b [box values]
puts "layout: invela_core spans [lindex $b 0] [lindex $b 1] to [lindex $b 2] [lindex $b 3] um"
writeall force
# Write the GDS once: a second write in one session drops res_xhigh_po's URPM layer.
gds write invela_core.gds
puts "layout: wrote [pwd]/invela_core.gds"
cd $root
quit -noprompt
