# ----------------------------------------------------------------------------
# thr_stage.tcl - layout of the threshold-injection gain stage
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
set w_pair      84.0
set l_pair      1.0
set ng_pair     8
set w_load      2.0
set l_load      58.5
set w_deg       2.0
set l_deg       15.2
set w_tail      9.5
set l_tail      1.0
set ng_tail     2
set w_cross     4.0
set l_cross     1.0
set w_cross_src 0.5
set l_cross_src 16.0
set w_hys_p     1.0
set l_hys_p     7.5
set w_hys_n     0.5
set l_hys_n     10.1
set w_switch_n  0.5
set w_switch_p  1.0
set w_inv_n     0.5
set w_inv_p     1.0
set w_source    16.0
set l_source    3.7
set ng_source   4
set w_cap       20.8
set l_min       0.13

# ----------------------------------------------------------------------------
# Pitches and clearances
# ----------------------------------------------------------------------------
set track_pitch 0.44
set track_width 0.22
set trunk_pitch 0.5
set trunk_space 1.5
set trunk_width 0.22
set margin      0.4
set island_gap  0.5
set bar_gap     1.0
set ring_gap    1.0
set ring_n      0.5
set ring_p      1.0
set well_gap    2.5
set column_room 16.0

set root [file normalize [file join [file dirname [info script]] ..]]
load thr_stage -silent
tech unlock *

# ----------------------------------------------------------------------------
# Row records
# ----------------------------------------------------------------------------
# A row is a list of shapes {layer x1 y1 x2 y2} and stubs {net x y direction}
# in its own coordinates. A stub is a metal1 strap to a metal2 track in the
# channel above (up) or below (down) the row.
set rows {}
set shapes {}
set stubs {}

proc shape {layer x1 y1 x2 y2} {
    lappend ::shapes [list $layer $x1 $y1 $x2 $y2]
}

proc stub {net x y direction} {
    lappend ::stubs [list $net $x $y $direction]
}

proc end_row {name region} {
    lappend ::rows [list $name $region $::shapes $::stubs]
    set ::shapes {}
    set ::stubs {}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Gates across a horizontal diffusion, contacts up and gate pads down
proc fingers {x type w l contacts gates} {
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $gates]
    set pitch [expr {$l + 0.38}]
    set right [expr {$x + 0.68 + ($count - 1) * $pitch + $l}]
    shape $diffusion $x 0 $right $w
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x + 0.34 + $i * $pitch}]
        set centre [expr {$left + $l / 2.0}]
        set pad [expr {max($l, 0.30) / 2.0}]
        shape poly $left -0.22 [expr {$left + $l}] [expr {$w + 0.18}]
        shape poly [expr {$centre - $pad}] -0.52 [expr {$centre + $pad}] -0.22
        shape pc [expr {$centre - 0.08}] -0.45 [expr {$centre + 0.08}] -0.29
        shape m1 [expr {$centre - 0.08}] -0.50 [expr {$centre + 0.08}] -0.24
        stub [lindex $gates $i] $centre -0.37 down
    }
    for {set i 0} {$i <= $count} {incr i} {
        set left [expr {$x + 0.07 + $i * $pitch}]
        shape $contact $left 0.07 [expr {$left + 0.16}] [expr {$w - 0.07}]
        shape m1 $left 0.02 [expr {$left + 0.16}] [expr {$w - 0.02}]
        stub [lindex $contacts $i] [expr {$left + 0.08}] [expr {$w - 0.15}] up
    }
    return $right
}

# Long gates: one diffusion column a finger under a shared gate, sources
# down, drains up, gate pad at the left
proc columns {x type w l gate bottoms tops} {
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $bottoms]
    set pitch [expr {$w + 0.4}]
    set top [expr {$l + 0.68}]
    set right [expr {$x + 0.8 + ($count - 1) * $pitch + $w}]
    shape poly $x 0.34 [expr {$right + 0.18}] [expr {0.34 + $l}]
    shape pc [expr {$x + 0.07}] 0.41 [expr {$x + 0.23}] 0.57
    shape m1 [expr {$x + 0.07}] 0.36 [expr {$x + 0.23}] 0.62
    stub $gate [expr {$x + 0.15}] 0.49 down
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x + 0.8 + $i * $pitch}]
        set centre [expr {$left + $w / 2.0}]
        shape $diffusion $left 0 [expr {$left + $w}] $top
        shape $contact [expr {$left + 0.07}] 0.07 [expr {$left + $w - 0.07}] 0.23
        shape m1 [expr {$left + 0.07}] 0.02 [expr {$left + $w - 0.07}] 0.28
        shape $contact [expr {$left + 0.07}] [expr {$top - 0.23}] [expr {$left + $w - 0.07}] [expr {$top - 0.07}]
        shape m1 [expr {$left + 0.07}] [expr {$top - 0.28}] [expr {$left + $w - 0.07}] [expr {$top - 0.02}]
        stub [lindex $bottoms $i] $centre 0.15 down
        stub [lindex $tops $i] $centre [expr {$top - 0.15}] up
    }
    return [expr {$right + 0.18}]
}

# Straight rppd bar with the heads of the kit's generator
proc resistor {x w l bottom top} {
    set head [expr {$l + 0.43}]
    shape poly $x 0 [expr {$x + $w}] 0.43
    shape poly $x $head [expr {$x + $w}] [expr {$head + 0.43}]
    shape pres $x 0.43 [expr {$x + $w}] $head
    shape pc [expr {$x + 0.07}] 0.07 [expr {$x + $w - 0.07}] 0.23
    shape pc [expr {$x + 0.07}] [expr {$head + 0.2}] [expr {$x + $w - 0.07}] [expr {$head + 0.36}]
    shape m1 [expr {$x + 0.02}] 0.02 [expr {$x + $w - 0.02}] 0.28
    shape m1 [expr {$x + 0.02}] [expr {$head + 0.15}] [expr {$x + $w - 0.02}] [expr {$head + 0.41}]
    stub $bottom [expr {$x + $w / 2.0}] 0.15 down
    stub $top [expr {$x + $w / 2.0}] [expr {$head + 0.28}] up
    return [expr {$x + $w}]
}

# Tap strip along x
proc strip {type x1 x2 width net direction} {
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    set middle [expr {$width / 2.0}]
    shape $diffusion $x1 0 $x2 $width
    shape $contact [expr {$x1 + 0.17}] [expr {$middle - 0.08}] [expr {$x2 - 0.17}] [expr {$middle + 0.08}]
    shape m1 [expr {$x1 + 0.12}] [expr {$middle - 0.13}] [expr {$x2 - 0.12}] [expr {$middle + 0.13}]
    if {$direction ne ""} {
        for {set x [expr {$x1 + 2.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 8.0}]} {
            stub $net $x $middle $direction
        }
    }
}

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------
# Common-centroid order of the binary-weighted units, bit 3 on odd places
set unit_order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

proc unit_nets {prefix} {
    set nets {}
    foreach bit $::unit_order {
        lappend nets $prefix$bit
    }
    return $nets
}

set vss_units [lrepeat [llength $unit_order] vss]
set vdd_units [lrepeat [llength $unit_order] vdd]

# cross-coupled tail sources and hysteresis sinks
set x [columns 0 n $w_cross_src $l_cross_src nbias $vss_units [unit_nets xt]]
columns [expr {$x + $island_gap}] n $w_hys_n $l_hys_n nbias $vss_units [unit_nets hna]
end_row sources nmos

# cross-coupled pair and tail, then switches and inverters
set x [fingers 0 n $w_cross $l_cross {o2p xs o2n} {o2n o2p}]
set w_tail_finger [expr {$w_tail / $ng_tail}]
set tail_contacts vss
for {set i 0} {$i < $ng_tail} {incr i} {
    lappend tail_contacts [expr {$i % 2 ? "vss" : "itail"}]
}
set x [fingers [expr {$x + $island_gap}] n $w_tail_finger $l_tail $tail_contacts [lrepeat $ng_tail nbias]]
set x [expr {$x + $island_gap}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [fingers $x n $w_switch_n $l_min [list xt$bit xs] hys$bit]
    set x [fingers [expr {$x + $island_gap}] n $w_switch_n $l_min [list hna$bit hnb$bit] hys$bit]
    set x [fingers [expr {$x + $island_gap}] n $w_switch_n $l_min [list isp hnb$bit itail] [list dec decb]]
    set x [fingers [expr {$x + $island_gap}] n $w_inv_n $l_min [list vss hysb$bit] hys$bit]
    set x [expr {$x + $island_gap}]
}
end_row switches nmos

# input pair, ABBA over two rows with a dummy at each end
set w_pair_finger [expr {$w_pair / $ng_pair}]
set quarter [expr {$ng_pair / 4}]

proc pair_group {x side count} {
    set source [expr {$side eq "p" ? "isp" : "isn"}]
    set drain  [expr {$side eq "p" ? "o2n" : "o2p"}]
    set gate   [expr {$side eq "p" ? "o1p" : "o1n"}]
    set contacts $source
    for {set i 0} {$i < $count} {incr i} {
        lappend contacts [expr {$i % 2 ? $source : $drain}]
    }
    return [fingers $x n $::w_pair_finger $::l_pair $contacts [lrepeat $count $gate]]
}

foreach {outer inner} {p n n p} {
    set x [fingers 0 n $w_pair_finger $l_pair {vss vss} vss]
    set x [pair_group [expr {$x + $island_gap}] $outer $quarter]
    set x [pair_group [expr {$x + $island_gap}] $inner [expr {2 * $quarter}]]
    set x [pair_group [expr {$x + $island_gap}] $outer $quarter]
    fingers [expr {$x + $island_gap}] n $w_pair_finger $l_pair {vss vss} vss
    end_row pair_$outer$inner nmos
}

# loads and degeneration, each split in two bars and placed ABBA
set x 0
foreach {bottoms tops w l} [list \
        {vdd vdd o2n o2p}    {mid_lp mid_ln mid_ln mid_lp} $w_load $l_load \
        {isp isn itail itail} {mid_tp mid_tn mid_tn mid_tp} $w_deg  $l_deg] {
    foreach bottom $bottoms top $tops {
        set x [expr {[resistor $x $w [expr {$l / 2.0}] $bottom $top] + $bar_gap}]
    }
}
end_row resistors nmos

# ----------------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------------
# hysteresis switches and inverters
set x 0
for {set bit 0} {$bit < 4} {incr bit} {
    set x [fingers $x p $w_switch_p $l_min [list hpa$bit hpb$bit] hysb$bit]
    set x [fingers [expr {$x + $island_gap}] p $w_switch_p $l_min [list isn hpb$bit itail] [list decb dec]]
    set x [fingers [expr {$x + $island_gap}] p $w_inv_p $l_min [list vdd hysb$bit] hys$bit]
    set x [expr {$x + $island_gap}]
}
end_row steering pmos

# hysteresis sources
columns 0 p $w_hys_p $l_hys_p pbias [unit_nets hpa] $vdd_units
end_row hys_sources pmos

# load sources, ABBA in two-finger units with a dummy at each end
set w_source_finger [expr {$w_source / $ng_source}]
fingers 0 p $w_source_finger $l_source \
    {vdd vdd o2p vdd o2n vdd o2n vdd o2p vdd vdd} \
    {vdd pbias pbias pbias pbias pbias pbias pbias pbias vdd}
end_row load_sources source

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# The tap strips are the first and last rows of each region. Their sides are
# drawn once the rows are placed.
set region_right {nmos 0 pmos 0 source 0}
foreach row $rows {
    lassign $row name region items
    foreach item $items {
        dict set region_right $region [expr {max([dict get $region_right $region], [lindex $item 3])}]
    }
}

# Every ring leaves room at its left for the shared trunk columns, so that
# no wire of the cell runs outside its ring.
set inner_left   [expr {-$ring_gap - $column_room}]
set nmos_left    [expr {$inner_left - $ring_n}]
set nmos_right   [expr {[dict get $region_right nmos] + $ring_gap + $ring_n}]
set pmos_left    [expr {$inner_left - $ring_p}]
set pmos_right   [expr {[dict get $region_right pmos] + $ring_gap + $ring_p}]
set source_left  [expr {$inner_left - $ring_p}]
set source_right [expr {[dict get $region_right source] + $ring_gap + $ring_p}]

strip p $nmos_left $nmos_right $ring_n vss up
end_row ring_n_bottom nmos
strip p $nmos_left $nmos_right $ring_n vss ""
end_row ring_n_top nmos
strip n $pmos_left $pmos_right $ring_p vdd up
end_row ring_p_bottom pmos
strip n $pmos_left $pmos_right $ring_p vdd ""
end_row ring_p_top pmos
strip n $source_left $source_right $ring_p vdd up
end_row ring_s_bottom source
strip n $source_left $source_right $ring_p vdd ""
end_row ring_s_top source

set order {ring_n_bottom sources switches pair_pn pair_np resistors ring_n_top
           ring_p_bottom steering hys_sources ring_p_top
           ring_s_bottom load_sources ring_s_top}
set by_name {}
foreach row $rows {
    dict set by_name [lindex $row 0] $row
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
proc paint_rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box {*}$corners
    paint $layer
}

proc bounds {items} {
    set low 1e9
    set high -1e9
    foreach item $items {
        set low [expr {min($low, [lindex $item 2])}]
        set high [expr {max($high, [lindex $item 4])}]
    }
    return [list $low $high]
}

# Signal nets get a free track on each side and a trunk near their terminals,
# to keep their wiring capacitance and their coupling to each other low.
set signal_nets {o2p o2n o1p o1n isp isn itail}

# channel tracks, {channel part net} -> y
set track_y {}
set placed {}
set ring_y {}
set cursor 0.0
set below {}
foreach name $order {
    lassign [dict get $by_name $name] name region items row_stubs
    lassign [bounds $items] low high
    set lower {}
    set upper {}
    foreach item $below {
        if {[lindex $item 3] eq "up" && [lsearch $lower [lindex $item 0]] < 0} {
            lappend lower [lindex $item 0]
        }
    }
    foreach item $row_stubs {
        if {[lindex $item 3] eq "down" && [lsearch $upper [lindex $item 0]] < 0} {
            lappend upper [lindex $item 0]
        }
    }
    set channel [llength $placed]
    set y [expr {$cursor + $margin + $track_width / 2.0}]
    set gap 0
    foreach net [concat $lower $upper] part [concat [lrepeat [llength $lower] lower] [lrepeat [llength $upper] upper]] {
        set spaced [expr {[lsearch $signal_nets $net] >= 0}]
        if {$spaced || $gap} {
            set y [expr {$y + $track_pitch}]
        }
        dict set track_y [list $channel $part $net] $y
        set y [expr {$y + $track_pitch}]
        set gap $spaced
    }
    set height [expr {$y - $track_pitch + $track_width / 2.0 + $margin - $cursor}]
    if {[llength $lower] + [llength $upper] == 0} {
        set height [expr {2 * $margin}]
    }

    # n-well clear of the substrate ring
    if {$name in {ring_p_bottom ring_s_bottom}} {
        set height $well_gap
    }
    set origin [expr {$cursor + $height - $low}]
    lappend placed [list $name $items $row_stubs $origin $channel]
    set cursor [expr {$origin + $high}]
    set below $row_stubs
    dict set ring_y $name $origin
}

# ----------------------------------------------------------------------------
# Devices and terminals
# ----------------------------------------------------------------------------
set track_span {}
foreach row $placed {
    lassign $row name items row_stubs origin channel
    foreach item $items {
        lassign $item layer x1 y1 x2 y2
        paint_rect $layer $x1 [expr {$y1 + $origin}] $x2 [expr {$y2 + $origin}]
    }
    foreach item $row_stubs {
        lassign $item net x y direction
        set y [expr {$y + $origin}]
        if {$direction eq "up"} {
            set key [list [expr {$channel + 1}] lower $net]
        } else {
            set key [list $channel upper $net]
        }
        set y_track [dict get $track_y $key]
        paint_rect m1 [expr {$x - 0.08}] [expr {min($y, $y_track)}] [expr {$x + 0.08}] [expr {max($y, $y_track)}]
        paint_rect m1 [expr {$x - 0.11}] [expr {$y_track - 0.15}] [expr {$x + 0.11}] [expr {$y_track + 0.15}]
        paint_rect via1 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
        dict lappend track_span $key $x
    }
}

# ring sides and n-well
foreach {first last width type left right} [list \
        ring_n_bottom ring_n_top $ring_n p $nmos_left $nmos_right \
        ring_p_bottom ring_p_top $ring_p n $pmos_left $pmos_right \
        ring_s_bottom ring_s_top $ring_p n $source_left $source_right] {
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    set bottom [dict get $ring_y $first]
    set top [expr {[dict get $ring_y $last] + $width}]
    set middle [expr {$width / 2.0}]
    # The inner side keeps every device within the latch-up distance of a
    # tap, with the trunk columns between it and the outer side.
    foreach x [list $left [expr {-$ring_gap - $width}] [expr {$right - $width}]] {
        paint_rect $diffusion $x $bottom [expr {$x + $width}] $top
        paint_rect $contact [expr {$x + $middle - 0.08}] [expr {$bottom + 0.17}] [expr {$x + $middle + 0.08}] [expr {$top - 0.17}]
        paint_rect m1 [expr {$x + $middle - 0.13}] [expr {$bottom + 0.12}] [expr {$x + $middle + 0.13}] [expr {$top - 0.12}]
    }
    if {$type eq "n"} {
        paint_rect nwell [expr {$left - 0.3}] [expr {$bottom - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Tracks and trunks
# ----------------------------------------------------------------------------
set ports {vdd vss o1p o1n o2p o2n isp isn itail hys3 hys2 hys1 hys0 dec decb nbias pbias}
set trunk_x {}

proc trunk {net x low high} {
    global trunk_width ports
    dict set ::trunk_x $net $x
    set high [expr {max($high, $low + 1.0)}]
    set left [expr {$x - $trunk_width / 2.0}]
    set right [expr {$x + $trunk_width / 2.0}]
    paint_rect m3 $left [expr {$low - 0.16}] $right [expr {$high + 0.16}]
    if {[lsearch $ports $net] >= 0} {
        paint_rect m3 $left [expr {$high - 0.5}] $right [expr {$high + 0.16}]
        label $net c metal3
        port make
    }
}

set net_tracks {}
dict for {key positions} $track_span {
    dict lappend net_tracks [lindex $key 2] [dict get $track_y $key]
}

# Signal trunks sit near the middle of their terminals, clear of each other and
# of their own vias.
foreach net $signal_nets {
    set positions {}
    dict for {key span} $track_span {
        if {[lindex $key 2] eq $net} {
            set positions [concat $positions $span]
        }
    }
    set positions [lsort -real $positions]
    set x [expr {round([lindex $positions [expr {[llength $positions] / 2}]] / 0.01) * 0.01 + 0.25}]
    set clear 0
    while {!$clear} {
        set clear 1
        dict for {other placed_x} $trunk_x {
            if {abs($x - $placed_x) < $trunk_space} {set clear 0}
        }
        foreach via $positions {
            if {abs($x - $via) < 0.4} {set clear 0}
        }
        if {!$clear} {set x [expr {$x + 0.25}]}
    }
    set heights [dict get $net_tracks $net]
    trunk $net $x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
}

# The other trunks share columns at the left where their spans do not meet.
set column_top {}
set trunk_right [expr {-$ring_gap}]
set trunk_nets {}
dict for {net heights} $net_tracks {
    if {![dict exists $trunk_x $net] && ([llength $heights] > 1 || [lsearch $ports $net] >= 0)} {
        lappend trunk_nets [list $net [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
    }
}
foreach item [lsort -real -index 1 $trunk_nets] {
    lassign $item net low high
    set column 0
    while {$column < [llength $column_top] && [lindex $column_top $column] > $low - 1.0} {
        incr column
    }
    if {$column == [llength $column_top]} {
        lappend column_top 0
    }
    lset column_top $column [expr {max($high, $low + 1.0)}]
    trunk $net [expr {$trunk_right - $column * $trunk_pitch}] $low $high
}
if {[llength $column_top] * $trunk_pitch > $column_room - $ring_gap} {
    error "thr_stage: [llength $column_top] trunk columns do not fit inside the rings"
}

dict for {key positions} $track_span {
    set net [lindex $key 2]
    set y_track [dict get $track_y $key]
    if {[dict exists $trunk_x $net]} {
        set x_trunk [dict get $trunk_x $net]
        lappend positions $x_trunk
        paint_rect via2 [expr {$x_trunk - 0.1}] [expr {$y_track - 0.1}] [expr {$x_trunk + 0.1}] [expr {$y_track + 0.1}]
    }
    set low [tcl::mathfunc::min {*}$positions]
    set high [expr {max([tcl::mathfunc::max {*}$positions], $low + 1.0)}]
    paint_rect m2 [expr {$low - 0.16}] [expr {$y_track - $track_width / 2.0}] [expr {$high + 0.16}] [expr {$y_track + $track_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Degeneration capacitor
# ----------------------------------------------------------------------------
# The MIM sits over the input pair, top plate isp and bottom plate isn. Each
# plate is reached by a via stack from its own trunk, below the plate, where
# the vias keep their distance from the MIM edge.
set x_isp [dict get $trunk_x isp]
set x_isn [dict get $trunk_x isn]
if {abs($x_isp - $x_isn) > $w_cap} {
    error "thr_stage: isp and isn trunks too far apart for the capacitor"
}
set pair_right 0
foreach item [lindex [dict get $by_name pair_pn] 2] {
    set pair_right [expr {max($pair_right, [lindex $item 3])}]
}
set reach  [expr {$w_cap / 2.0 - 1.0}]
set cap_x  [expr {min(max($pair_right / 2.0, max($x_isp, $x_isn) - $reach), min($x_isp, $x_isn) + $reach)}]
set cap_y  [expr {([dict get $ring_y pair_pn] + [dict get $ring_y pair_np] + $w_pair_finger) / 2.0}]
set half   [expr {$w_cap / 2.0}]
set bottom [expr {$cap_y - $half}]

paint_rect m5 [expr {$cap_x - $half - 0.6}] [expr {$bottom - 0.6}] [expr {$cap_x + $half + 0.6}] [expr {$cap_y + $half + 0.6}]
paint_rect mimcap [expr {$cap_x - $half}] $bottom [expr {$cap_x + $half}] [expr {$cap_y + $half}]
paint_rect mimcc [expr {$cap_x - $half + 0.2}] [expr {$bottom + 0.2}] [expr {$cap_x + $half - 0.2}] [expr {$cap_y + $half - 0.2}]
paint_rect m6 [expr {$cap_x - $half + 0.2}] [expr {$bottom + 0.2}] [expr {$cap_x + $half - 0.2}] [expr {$cap_y + $half - 0.2}]

proc stack {x y layers} {
    foreach {via metal} $layers {
        paint_rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint_rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# bottom plate, isn
set y_isn [expr {$bottom - 1.8}]
paint_rect m5 [expr {$x_isn - 0.5}] [expr {$y_isn - 0.4}] [expr {$x_isn + 0.5}] [expr {$bottom - 0.5}]
paint_rect m3 [expr {$x_isn - 0.11}] [expr {$y_isn - 0.3}] [expr {$x_isn + 0.11}] $cap_y
stack $x_isn $y_isn {via3 m4 via4 m5}

# top plate, isp
set y_isp [expr {$bottom - 4.0}]
paint_rect m5 [expr {$x_isp - 0.5}] [expr {$y_isp - 1.2}] [expr {$x_isp + 0.5}] [expr {$y_isp + 0.5}]
paint_rect via5 [expr {$x_isp - 0.31}] [expr {$y_isp - 0.31}] [expr {$x_isp + 0.31}] [expr {$y_isp + 0.31}]
paint_rect m6 [expr {$x_isp - 0.82}] [expr {$y_isp - 0.82}] [expr {$x_isp + 0.82}] [expr {$bottom + 0.6}]
paint_rect m3 [expr {$x_isp - 0.11}] [expr {$y_isp - 1.1}] [expr {$x_isp + 0.11}] $cap_y
stack $x_isp [expr {$y_isp - 0.8}] {via3 m4 via4 m5}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "thr_stage: [box width] x [box height]"
file mkdir $root/build/layout
gds write $root/build/layout/thr_stage.gds
quit -noprompt
