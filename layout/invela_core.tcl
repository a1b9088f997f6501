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
# Tile 160 x 225: filter_n (x 0 to 60) and filter_p (100 to 160), each with its MIMs
# over its R_f and its switches and drivers below; the core and the stripes in the
# column between; level shifters and the enable buffer along the bottom edge.
# The mirror array and the start-up do not fit the tile: they stand right of it,
# past a column of met2 risers (x 161.6 to 176), and reach the tile through a
# corridor of met3 tracks between the level shifters and filter_p's switches.
set width 160.0
set height 225.0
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

# Filters, filter_p mirrored so its exits face filter_n's at the same heights
put noise_filter_n xfilter_n [lindex $local(noise_filter_n) 0] [lindex $local(noise_filter_n) 1]
put noise_filter_p xfilter_p [expr {$width - [lindex $local(noise_filter_p) 2]}] \
    [lindex $local(noise_filter_p) 1] sideways
set exit_n [dict get $::filter_exits noise_filter_n]
set exit_p [dict get $::filter_exits noise_filter_p]
set xn 60.0
set xp [expr {$width - 60.0}]

# Core in the column between the filters, under both stripes
# Its top stays at 222.8, 2.2 um under the tile edge
lassign [put bmr_core xcore 60.3 [expr {222.8 - ([lindex $local(bmr_core) 3] - [lindex $local(bmr_core) 1])}]] core_dx core_dy

# Supply crossings along the bottom edge, enable buffer above them
lassign [put level_shifter xlspd 3.0 2.5] pd_dx ls_dy
lassign [put level_shifter xlsbyp 44.0 2.5] byp_dx ls_dy
lassign [put level_shifter xlsok 100.5 2.5] ok_dx ls_dy
lassign [put enable_buffer xenable 3.0 19.5] en_dx en_dy

# Power stripes, met4, bottom edge to top edge
lassign $vss_stripe vss_x1 vss_x2
lassign $vdda_stripe vdda_x1 vdda_x2
rect m4 $vss_x1 0 $vss_x2 $height
rect m4 $vdda_x1 0 $vdda_x2 $height

proc stripe_tap {y x1 x2} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 2.0}]} {
        via3 $x $y 0.2
    }
}
proc to_stripe {y x stripe} {
    lassign $stripe x1 x2
    track $y [expr {min($x, $x1)}] [expr {max($x, $x2)}]
    stripe_tap $y $x1 $x2
}

# Filter supplies: filter_n's rail on VSS, filter_p's on VDDA, and each one's other
to_stripe [dict get $exit_n rail] $xn $vss_stripe
to_stripe [dict get $exit_p rail] $xp $vdda_stripe
to_stripe [dict get $exit_n other] $xn $vdda_stripe
to_stripe [dict get $exit_p other] $xp $vss_stripe

# Core supplies: its VDDA and VSS tracks run on under the stripes
foreach {channel net stripe} [list c2 VDDA $vdda_stripe c4 VSS $vss_stripe] {
    lassign [dict get $::bmr_reach $channel $net] x1 x2
    set y [expr {[dict get $::bmr_tracks $channel $net] + $core_dy}]
    track $y [expr {$x1 + $core_dx}] [expr {$x2 + $core_dx}]
    to_stripe $y [expr {$x2 + $core_dx}] $stripe
}

# Level shifter rails: VSS through all three, VDDD and VDDA for the two inputs
# xlsok runs the other way (VDDA in, VDDD out): its VDDA comes from its lower
# channel, its VDDD over a met2 step from the inputs' VDDD rail.
set ls(in) [expr {17.8 + $ls_dy}]
set ls(out) [expr {4.8 + $ls_dy}]
set ls(VDDI) [expr {14.6 + $ls_dy}]
set ls(VDDO) [expr {13.0 + $ls_dy}]
set ls(VSS) [expr {12.2 + $ls_dy}]
set ls(VDDI_lower) [expr {7.2 + $ls_dy}]
track $ls(VSS) $pd_dx [expr {$ok_dx + 1.0}]
stripe_tap $ls(VSS) $vss_x1 $vss_x2
to_stripe $ls(VDDO) $pd_dx $vdda_stripe
set xd 99.3
track $ls(VDDI) $pd_dx $xd
via2 $xd $ls(VDDI)
via2 $xd $ls(VDDO)
rect m2 [expr {$xd - 0.15}] $ls(VDDO) [expr {$xd + 0.15}] $ls(VDDI)
track $ls(VDDO) $xd $ok_dx
to_stripe $ls(VDDI_lower) [expr {$ok_dx + 2.0}] $vdda_stripe

# Ports and their columns to the level shifters
proc column {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $y2
}
set xvddd 42.6
column $xvddd 0 $ls(VDDI)
set xbyp 43.4
column $xbyp 0 $ls(in)
track $ls(in) $xbyp $byp_dx
set xpd 2.4
column $xpd 0 $ls(in)
track $ls(in) $xpd $pd_dx
set xok 99.9
column $xok 0 $ls(out)
track $ls(out) $xok $ok_dx

# pd_a to the enable buffer; its supplies to the stripes
set en_in [expr {[dict get $::enable_tracks upper pd_a] + $en_dy}]
set xpda 1.6
column $xpda $ls(out) $en_in
via2 $xpda $ls(out)
track $ls(out) $xpda $pd_dx
track $en_in $xpda $en_dx
to_stripe [expr {[dict get $::enable_tracks upper VDDA] + $en_dy}] [expr {$en_dx + 16.0}] $vdda_stripe
to_stripe [expr {[dict get $::enable_tracks upper VSS] + $en_dy}] [expr {$en_dx + 16.0}] $vss_stripe

# byp_a: xlsbyp's output up to both filters' byp tracks
set yb [dict get $exit_n byp]
track $yb $xn $xp
set xb 83.5
column $xb $ls(out) $yb
via2 $xb $ls(out)
track $ls(out) [expr {$byp_dx + 1.0}] $xb

# Mirror array and start-up right of the tile, exits facing a column of met2 risers
# The risers keep 1.9 um from filter_p's MIM bottom plate (1.34 um needed)
lassign [put mirror_array xarray 177.5 1.0] arr_dx arr_dy
lassign [put startup xstartup 177.5 152.0] st_dx st_dy
set riser_x0 161.6
set risers {VSS VDDA en enb vgn_ref ibias vbn vbp vcn vcp vgn vgp_ref vgp ok_a isnk0 isnk1 isnk2 isrc}
foreach net $risers { set riser($net) [expr {$riser_x0 + 0.8 * [lsearch $risers $net]}] }

# Points each riser joins: block exits, then corridor tracks below the filters
foreach net $risers { set joins($net) {} }
foreach {channel net} $::array_exits {
    set y [expr {[dict get $::array_tracks $channel $net] + $arr_dy}]
    lappend joins($net) $y
    track $y $riser($net) $arr_dx
}
foreach {channel net} $::startup_exits {
    set y [expr {[dict get $::startup_tracks $channel $net] + $st_dy}]
    if {$net eq "core_ok"} { set net ok_a }
    lappend joins($net) $y
    track $y $riser($net) $st_dx
}

# Corridor between the level shifters and filter_p's switches, clear of the
# enable buffer's supply tracks (26.5 to 28.1)
set corridor [dict create vgn_ref 22.9 ibias 23.7 vbn 24.5 vbp 25.3 vcn 28.7 vcp 29.5 \
    vgn 30.3 vgp_ref 31.1 vgp 31.9 VDDA 32.7 VSS 33.5]
dict set corridor en [expr {[dict get $::enable_tracks lower en] + $en_dy}]
dict set corridor enb [expr {[dict get $::enable_tracks lower enb] + $en_dy}]
dict set corridor ok_a $ls(in)
dict for {net y} $corridor { lappend joins($net) $y }

# Outputs to the bottom edge
foreach net {isnk0 isnk1 isnk2 isrc} { lappend joins($net) 0.0 }

# Risers
foreach net $risers {
    set ys [lsort -real $joins($net)]
    set x $riser($net)
    rect m2 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    foreach y $ys { if {$y > 0.0} { via2 $x $y } }
}

# Corridor tracks: enable buffer, supplies, xlsok's input
track [dict get $corridor en] [expr {$en_dx + 16.0}] $riser(en)
track [dict get $corridor enb] [expr {$en_dx + 16.0}] $riser(enb)
to_stripe [dict get $corridor VDDA] $riser(VDDA) $vdda_stripe
to_stripe [dict get $corridor VSS] $riser(VSS) $vss_stripe
track $ls(in) $ok_dx $riser(ok_a)

# bmr_core's shared nets leave on its channel c6 and drop down the middle column
set drop_x0 62.0
set drops {iref_n ibias vbn vbp vcn vcp en enb}
foreach net $drops {
    set x [expr {$drop_x0 + 0.8 * [lsearch $drops $net]}]
    set yt [expr {[dict get $::bmr_tracks c6 $net] + $core_dy}]
    lassign [dict get $::bmr_reach c6 $net] x1 x2
    track $yt $x [expr {$x1 + $core_dx}]
    set cnet [expr {$net eq "iref_n" ? "vgn_ref" : $net}]
    set yc [dict get $corridor $cnet]
    rect m2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] $yt
    via2 $x $yt
    via2 $x $yc
    if {$net ni {en enb}} { track $yc $x $riser($cnet) }
    set drop($cnet) $x
}

# Gate lines from the filters' exits to the corridor
set yin [dict get $exit_n in]
track $yin $xn $drop(vgn_ref)
via2 $drop(vgn_ref) $yin
foreach {net side key x} [list vgn n out [expr {$drop_x0 + 0.8 * 8}] vgp_ref p in 97.4 vgp p out 96.6] {
    set y [dict get [set exit_$side] $key]
    set yc [dict get $corridor $net]
    if {$side eq "n"} { track $y $xn $x } else { track $y $x $xp }
    rect m2 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] $y
    via2 $x $y
    via2 $x $yc
    track $yc $x $riser($net)
}
foreach {net side key} {vgn_ref n in vgn n out vgp_ref p in vgp p out} {
    set y [dict get [set exit_$side] $key]
    label_at $net m3 [expr {$side eq "n" ? $xn + 1.0 : $xp - 1.0}] $y
}

# Probe labels on the core's lines
foreach net {vbn vbp vcn vcp} {
    set y [expr {[dict get $::bmr_tracks c2 $net] + $core_dy}]
    set x [expr {[lindex [dict get $::bmr_reach c2 $net] 0] + $core_dx + 0.1}]
    label_at $net m3 $x $y
}

# Ports on the bottom edge
label_at VSS m4 [expr {($vss_x1 + $vss_x2) / 2.0}] 0.5 port
label_at VDDA m4 [expr {($vdda_x1 + $vdda_x2) / 2.0}] 0.5 port
foreach {name x} [list VDDD $xvddd pd $xpd byp $xbyp core_ok $xok] {
    label_at $name m2 $x 0.5 port
}
foreach name {isnk0 isnk1 isnk2 isrc} {
    label_at $name m2 $riser($name) 0.5 port
}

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
