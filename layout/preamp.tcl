# ----------------------------------------------------------------------------
# preamp.tcl - Magic script that draws the preamp cell
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
# Input pair XMINP, XMINN: total width of each side
set pair_w      20.0
set pair_l      0.5
set pair_nf     4

# Tails XMTP, XMTN and their source resistors XRTP, XRTN
set tail_w      13.0
set tail_l      1.0
set tail_nf     2
set rt_w        0.5
set rt_l        0.55

# Auxiliary pair XMAC, XMAR and its tails XMTAC, XMTAR
set aux_w       2.0
set aux_l       1.0
set aux_tail_w  1.2
set aux_tail_l  1.0

# Resistors XRS, XRSH (rhigh), XRLP, XRLN, XRSA
set rs_w        1.0
set rs_l        22.3
set rsh_w       4.0
set rsh_l       11.7
set rl_w        2.0
set rl_l        30.9
set rsa_w       0.5
set rsa_l       24.3

# Degeneration capacitor XCZ, square
set cap_w       28.3

# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------
# A bar space of 0.9 um keeps SalBlock gaps between rppd bars above Sal.b
set rl_bars     2
set gap_pair    0.6
set gap_row     0.8
set gap_res     0.8
set bar_space   0.9
set ring_w      0.6
set ring_clear  1.2
set track_w     0.4
set track_gap   0.4
set bus_w       0.5
set stub_w      0.3
set via_pad     0.4

# Geometry of the kit's Magic generators
set sd_pitch    0.38
set col_inset   0.15
set col_end     0.07
set col_half    0.13
set endcap      0.18
set pad_gap     0.14
set pad_h       0.16
set pad_ext     0.37
set head        0.43
set head_pad    0.15
set plate_edge  0.6
set top_pad     1.64
set top_gap     1.0

# Magic cuts the 0.42 um TopVia1 only with 0.1 um of painted border round it
set top_via     0.62

set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path [file join $root build layout preamp.gds]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    set left   [snap [expr {min($x0, $x1)}]]
    set right  [snap [expr {max($x0, $x1)}]]
    set bottom [snap [expr {min($y0, $y1)}]]
    set top    [snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Metal pads of 0.4 um meet the Metal2 to Metal4 minimum area
proc via {level x y} {
    global via_pad
    set x [snap $x]
    set y [snap $y]
    set half [expr {$via_pad / 2.0}]
    set lower [lindex {metal1 metal2 metal3 metal4} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4 metal5} [expr {$level - 1}]]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
proc mos_width {l nf} {
    global sd_pitch col_inset
    return [expr {$nf * ($l + $sd_pitch) + 2 * $col_inset}]
}

# One generated cell for each parameter set
proc device_cell {args} {
    global device_cells
    if {![dict exists $device_cells $args]} {
        dict set device_cells $args [magic::gencell_makecell {*}$args]
    }
    return [dict get $device_cells $args]
}
set device_cells [dict create]

# Places an NMOS centred on x with its diffusion starting at y and returns
# its contact columns, diffusion edges and gate contact row
proc mos {inst w l nf side x y} {
    global sd_pitch col_inset endcap pad_gap pad_h pad_ext
    set top [expr {$side eq "top"}]
    set cell [device_cell sg13g2::sg13_lv_nmos w $w l $l nf $nf \
        topc $top botc [expr {!$top}] conn_gates 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0]
    set x0 [snap [expr {$x - [mos_width $l $nf] / 2.0}]]
    set y0 [snap [expr {$y - ($top ? $endcap : $pad_ext)}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell
    identify $inst

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 + $col_inset + $k * ($l + $sd_pitch)}]
    }
    set lo $y
    set hi [expr {$y + $w}]
    if {$top} {
        set gate [list [expr {$hi + $pad_gap}] [expr {$hi + $pad_gap + $pad_h}]]
    } else {
        set gate [list [expr {$lo - $pad_gap - $pad_h}] [expr {$lo - $pad_gap}]]
    }
    return [dict create columns $columns lo $lo hi $hi gate $gate side $side]
}

# Joins the gate contacts of a device with Metal1 and returns the strap centre
proc gate_strap {dev} {
    global col_half
    set columns [dict get $dev columns]
    lassign [dict get $dev gate] lo hi
    rect metal1 [expr {[lindex $columns 0] - $col_half}] $lo [expr {[lindex $columns end] + $col_half}] $hi
    return [expr {($lo + $hi) / 2.0}]
}

# Runs a Metal1 stub from the gate strap to a Metal2 track
proc gate_to_track {dev x y} {
    global stub_w
    set strap [gate_strap $dev]
    vwire metal1 $x $strap $y $stub_w
    via 1 $x $y
}

proc column_via {dev index y} {
    via 1 [lindex [dict get $dev columns] $index] $y
}

# Vertical resistor bar centred on x from y up, or a horizontal one from x to
# the right centred on y; returns the centres of its two contact heads
proc resistor {model inst w l x y {turn 0}} {
    global head head_pad
    set cell [device_cell sg13g2::$model w $w l $l bar 0 guard 0 vias 0]
    set length [expr {$l + 2 * $head}]
    if {$turn} {
        box values [snap $x]um [snap [expr {$y - $w / 2.0}]]um [snap $x]um [snap [expr {$y - $w / 2.0}]]um
        getcell $cell
        clockwise 90
        identify $inst
        return [list [expr {$x + $head_pad}] [expr {$x + $length - $head_pad}]]
    }
    box values [snap [expr {$x - $w / 2.0}]]um [snap $y]um [snap [expr {$x - $w / 2.0}]]um [snap $y]um
    getcell $cell
    identify $inst
    return [list [expr {$y + $head_pad}] [expr {$y + $length - $head_pad}]]
}

# Substrate tie ring, contacted all round
proc ring {x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    foreach layer {psd metal1} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
    set cx0 [expr {$x0 + $half}]
    set cx1 [expr {$x1 - $half}]
    set cy0 [expr {$y0 + $half}]
    set cy1 [expr {$y1 - $half}]
    hwire psc [expr {$cx0 + 0.3}] [expr {$cx1 - 0.3}] $cy0 0.16
    hwire psc [expr {$cx0 + 0.3}] [expr {$cx1 - 0.3}] $cy1 0.16
    vwire psc $cx0 [expr {$cy0 + 0.3}] [expr {$cy1 - 0.3}] 0.16
    vwire psc $cx1 [expr {$cy0 + 0.3}] [expr {$cy1 - 0.3}] 0.16
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
cellname create preamp
load preamp
drc off

if {$pair_nf % 4} {
    error "pair_nf must be a multiple of 4 for the ABBA units"
}
set unit_nf     [expr {$pair_nf / 4}]
set finger_w    [expr {$pair_w / $pair_nf}]
set tail_finger [expr {$tail_w / $tail_nf}]
set unit_width  [mos_width $pair_l $unit_nf]
set dummy_width [mos_width $pair_l 1]
set tail_width  [mos_width $tail_l $tail_nf]
set aux_width   [mos_width $aux_l 1]
set aux_tail_width [mos_width $aux_tail_l 1]
set unit_pitch  [expr {$unit_width + $gap_pair}]
set rsa_length  [expr {$rsa_l + 2 * $head}]
set load_w      [expr {$rl_w / $rl_bars}]
set load_length [expr {$rl_l + 2 * $head}]
set rs_length   [expr {$rs_l + 2 * $head}]
set rt_length   [expr {$rt_l + 2 * $head}]
set rsh_length  [expr {$rsh_l + 2 * $head}]
set track_pitch [expr {$track_w + $track_gap}]

# Pair units: row 0 is A B B A, row 1 is B A A B (A = MINP, B = MINN)
set unit_x {}
for {set i 0} {$i < 4} {incr i} {
    lappend unit_x [expr {($i - 1.5) * $unit_pitch}]
}
set pair_edge  [expr {1.5 * $unit_pitch + $unit_width / 2.0}]
set dummy_x    [expr {$pair_edge + $gap_pair + $dummy_width / 2.0}]

# Vertical buses over the pair
set bus_sp  [lindex $unit_x 0]
set bus_o1n [lindex $unit_x 1]
set bus_o1p [lindex $unit_x 2]
set bus_sn  [lindex $unit_x 3]

# Tail resistors and XRSH in the middle, tails beside them, auxiliary devices
# at both ends
set rt_x       [expr {$bar_space / 2.0 + $rt_w / 2.0}]
set tail_gap   [expr {max($rt_x + $rt_w / 2.0, $rsh_length / 2.0) + $gap_res}]
set tail_x     [expr {$tail_gap + $tail_width / 2.0}]
set stack_edge [expr {max($tail_gap + $tail_width + $gap_row, $rsa_length / 2.0 + $gap_res)}]
set aux_x      [expr {$stack_edge + $aux_width / 2.0}]
set aux_tail_x    [expr {$stack_edge + $aux_tail_width / 2.0}]

# Load array: dummy, A, B, XRS, B, A, dummy (A = XRLP, B = XRLN). Each load is
# split into rl_bars parallel bars. XRS shares the centroid of the loads, so the
# gain ratio of load to degeneration does not follow a linear gradient.
set slots [list dummy rlp rln rs rln rlp dummy]
set slot_pitch [expr {max($load_w, $rs_w) + $bar_space}]
set slot_x {}
for {set i 0} {$i < [llength $slots]} {incr i} {
    lappend slot_x [expr {($i - 3) * $slot_pitch}]
}

# Top plate tab of XCZ to the right of its bottom plate
set plate_half [expr {$cap_w / 2.0 + $plate_edge}]
set top_x      [expr {$plate_half + $top_gap + $top_pad / 2.0}]

set half_width [expr {max($stack_edge + max($aux_width, $aux_tail_width), $dummy_x + $dummy_width / 2.0, \
    3 * $slot_pitch + $load_w / 2.0, $top_x + $top_pad / 2.0)}]
set lane_x     [expr {-$half_width - 0.5}]
set ring_x     [expr {$half_width + $ring_clear + $ring_w}]

# ----------------------------------------------------------------------------
# Lower row: auxiliary tails and XRSA
# ----------------------------------------------------------------------------
set y_nbias_lower [expr {$ring_w + 0.8 + $track_w / 2.0}]
set lower_lo      [expr {$y_nbias_lower + $track_w / 2.0 + 0.5 + $pad_ext}]

set mtar [mos XMTAR $aux_tail_w $aux_tail_l 1 bottom [expr {-$aux_tail_x}] $lower_lo]
set mtac [mos XMTAC $aux_tail_w $aux_tail_l 1 bottom $aux_tail_x $lower_lo]
set rsa_y [expr {$lower_lo + $aux_tail_w / 2.0}]
set rsa_heads [resistor rppd XRSA $rsa_w $rsa_l [expr {-$rsa_length / 2.0}] $rsa_y 1]

# ----------------------------------------------------------------------------
# Tail row: auxiliary pair and tails
# ----------------------------------------------------------------------------
set tail_lo [expr {$lower_lo + $aux_tail_w + 2 * $endcap + $gap_row}]
set mar [mos XMAR $aux_w $aux_l 1 top [expr {-$aux_x}] $tail_lo]
set mtp [mos XMTP $tail_finger $tail_l $tail_nf top [expr {-$tail_x}] $tail_lo]
set mtn [mos XMTN $tail_finger $tail_l $tail_nf top $tail_x $tail_lo]
set mac [mos XMAC $aux_w $aux_l 1 top $aux_x $tail_lo]

set tail_step [expr {($tail_finger - 2 * $col_end) / 4.0}]
set tail_track {}
for {set i 0} {$i < 4} {incr i} {
    lappend tail_track [expr {$tail_lo + $col_end + ($i + 0.5) * $tail_step}]
}
lassign $tail_track y_tail_out y_tail_rt y_tail_sp y_tail_sn

# Upper heads on the tails' source track
set rt_lo [expr {$y_tail_rt + $head_pad - $rt_length}]
set rtp_heads [resistor rppd XRTP $rt_w $rt_l [expr {-$rt_x}] $rt_lo]
set rtn_heads [resistor rppd XRTN $rt_w $rt_l $rt_x $rt_lo]

# XRSH across the middle on the sn track, its left head down to the sp track
set rsh_heads [resistor rhigh XRSH $rsh_w $rsh_l [expr {-$rsh_length / 2.0}] $y_tail_sn 1]
set y_nbias [expr {$tail_lo + $tail_finger + $pad_gap + $pad_h + 0.6}]

# ----------------------------------------------------------------------------
# Input pair (rows 0 and 1)
# ----------------------------------------------------------------------------
set row0_lo [expr {$y_nbias + $track_w / 2.0 + 0.6 + $endcap}]
set row0_hi [expr {$row0_lo + $finger_w}]
set y_inp [expr {$row0_hi + $pad_gap + $pad_h + 0.45 + $track_w / 2.0}]
set y_inn [expr {$y_inp + $track_pitch}]
set row1_lo [expr {$y_inn + $track_w / 2.0 + 0.45 + $pad_h + $pad_gap}]
set row1_hi [expr {$row1_lo + $finger_w}]

set rows {{A B B A} {B A A B}}
set units {}
foreach row {0 1} side {top bottom} lo [list $row0_lo $row1_lo] {
    set index 0
    foreach kind [lindex $rows $row] x $unit_x {
        set inst [expr {$kind eq "A" ? "XMINP" : "XMINN"}]_${row}_$index
        lappend units [list $row $kind [mos $inst $finger_w $pair_l $unit_nf $side $x $lo]]
        incr index
    }
    foreach sign {-1 1} {
        set name XDUMMY_${row}_[expr {$sign < 0 ? "w" : "e"}]
        set dummy_$row$sign [mos $name $finger_w $pair_l 1 $side [expr {$sign * $dummy_x}] $lo]
    }
}

set pair_step [expr {($finger_w - 2 * $col_end) / 4.0}]
set pair_track {}
foreach lo [list $row0_lo $row1_lo] {
    set tracks {}
    for {set i 0} {$i < 4} {incr i} {
        lappend tracks [expr {$lo + $col_end + ($i + 0.5) * $pair_step}]
    }
    lappend pair_track $tracks
}

# ----------------------------------------------------------------------------
# Load array
# ----------------------------------------------------------------------------
set row1_top [expr {$row1_hi + $endcap}]
set y_array_sn  [expr {$row1_top + 0.6 + $track_w / 2.0}]
set y_array_sp  [expr {$y_array_sn + $track_pitch}]
set y_array_o1p [expr {$y_array_sp + $track_pitch}]
set y_array_o1n [expr {$y_array_o1p + $track_pitch}]
set array_lo    [expr {$y_array_o1n + $track_w / 2.0 + 0.6}]
set rs_lo       [expr {$array_lo + ($load_length - $rs_length) / 2.0}]

set bars {}
set count [dict create rlp 0 rln 0 dummy 0]
foreach kind $slots x $slot_x {
    if {$kind eq "rs"} {
        set rs_heads [resistor rppd XRS $rs_w $rs_l $x $rs_lo]
        continue
    }
    set inst X[string toupper $kind]_[dict get $count $kind]
    dict incr count $kind
    lappend bars [list $kind $x [resistor rppd $inst $load_w $rl_l $x $array_lo]]
}
set y_vdd [expr {$array_lo + $load_length + 0.6 + $track_w / 2.0}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
set ring_top [expr {$y_vdd + $track_w / 2.0 + $ring_clear + $ring_w}]
ring [expr {-$ring_x}] 0 $ring_x $ring_top $ring_w
set ring_in [expr {$ring_x - $ring_w / 2.0}]

# ----------------------------------------------------------------------------
# Wiring: auxiliary tails and XRSA
# ----------------------------------------------------------------------------
hwire metal2 [expr {$lane_x - 0.2}] $aux_tail_x $y_nbias_lower $track_w
foreach dev [list $mtar $mtac] {
    set columns [dict get $dev columns]
    gate_to_track $dev [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}] $y_nbias_lower
}

# Outer columns to the ring, inner columns to XRSA and up to the auxiliary pair
foreach dev [list $mtar $mtac] sign {-1 1} head $rsa_heads {
    set columns [dict get $dev columns]
    set outer [lindex $columns [expr {$sign < 0 ? 0 : 1}]]
    set inner [lindex $columns [expr {$sign < 0 ? 1 : 0}]]
    hwire metal1 $outer [expr {$sign * $ring_in}] $rsa_y $stub_w
    hwire metal1 $inner $head $rsa_y $stub_w
    vwire metal1 $inner $rsa_y [expr {$tail_lo + 0.5}] [expr {2 * $col_half}]
}

# ----------------------------------------------------------------------------
# Wiring: tail row
# ----------------------------------------------------------------------------
foreach dev [list $mtp $mtn] net {sp sn} {
    for {set k 0} {$k <= $tail_nf} {incr k} {
        column_via $dev $k [expr {$k % 2 ? [set y_tail_$net] : $y_tail_rt}]
    }
}
set mtp_columns [dict get $mtp columns]
set mtn_columns [dict get $mtn columns]
hwire metal2 [expr {[lindex $mtp_columns 0] - 0.2}] [expr {-$rt_x + 0.2}] $y_tail_rt $track_w
hwire metal2 [expr {$rt_x - 0.2}] [expr {[lindex $mtn_columns end] + 0.2}] $y_tail_rt $track_w

# Tail resistors: upper heads to the source tracks, lower heads down to the ring
foreach x [list [expr {-$rt_x}] $rt_x] heads [list $rtp_heads $rtn_heads] {
    via 1 $x [lindex $heads 1]
    vwire metal1 $x [expr {$ring_w / 2.0}] [expr {[lindex $heads 0] + 0.08}] $stub_w
}
lassign $rsh_heads rsh_sp rsh_sn
hwire metal2 [expr {[lindex $mtp_columns 0] - 0.2}] [expr {max($rsh_sp, $bus_sp) + 0.2}] $y_tail_sp $track_w
hwire metal2 [expr {min($rsh_sn, $bus_sn) - 0.2}] [expr {[lindex $mtn_columns end] + 0.2}] $y_tail_sn $track_w
via 1 $rsh_sp $y_tail_sp
vwire metal1 $rsh_sp $y_tail_sp $y_tail_sn $stub_w
via 1 $rsh_sn $y_tail_sn

# Auxiliary pair drains
set mar_out [lindex [dict get $mar columns] 0]
set mac_out [lindex [dict get $mac columns] 1]
column_via $mar 0 $y_tail_out
column_via $mac 1 $y_tail_out
hwire metal2 [expr {$mar_out - 0.2}] [expr {$bus_o1n + 0.2}] $y_tail_out $track_w
hwire metal2 [expr {$bus_o1p - 0.2}] [expr {$mac_out + 0.2}] $y_tail_out $track_w

# Gates: nbias channel, vref and vc pads
hwire metal2 [expr {$lane_x - 0.2}] [expr {[lindex $mtn_columns end] + 0.2}] $y_nbias $track_w
foreach dev [list $mtp $mtn] {
    set columns [dict get $dev columns]
    gate_to_track $dev [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}] $y_nbias
}
vwire metal3 $lane_x [expr {$y_nbias_lower - 0.2}] [expr {$y_nbias + 0.2}] $track_w
via 2 $lane_x $y_nbias_lower
via 2 $lane_x $y_nbias

set gate_pads {}
foreach dev [list $mar $mac] {
    set columns [dict get $dev columns]
    gate_strap $dev
    set x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    set lo [lindex [dict get $dev gate] 0]
    rect metal1 [expr {$x - 0.3}] $lo [expr {$x + 0.3}] [expr {$lo + 0.6}]
    lappend gate_pads [list $x [expr {$lo + 0.3}]]
}

# ----------------------------------------------------------------------------
# Wiring: input pair
# ----------------------------------------------------------------------------
# Tracks per row: sp, sn, o1n, o1p
foreach item $units {
    lassign $item row kind dev
    lassign [lindex $pair_track $row] track_sp track_sn track_o1n track_o1p
    if {$kind eq "A"} {
        set source $track_sp
        set drain  $track_o1n
        set gate   $y_inp
    } else {
        set source $track_sn
        set drain  $track_o1p
        set gate   $y_inn
    }
    for {set k 0} {$k <= $unit_nf} {incr k} {
        column_via $dev $k [expr {$k % 2 ? $drain : $source}]
    }
    set columns [dict get $dev columns]
    set x [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0 + ($row == 0 ? -0.5 : 0.5)}]
    gate_to_track $dev $x $gate
}
foreach tracks $pair_track {
    foreach y $tracks {
        hwire metal2 [expr {-$pair_edge}] $pair_edge $y $track_w
    }
}
hwire metal2 [expr {-$pair_edge}] $pair_edge $y_inp $track_w
hwire metal2 [expr {-$pair_edge}] $pair_edge $y_inn $track_w

# Dummies: gate and both columns to the ring
foreach row {0 1} {
    foreach sign {-1 1} {
        set dev [set dummy_$row$sign]
        set columns [dict get $dev columns]
        lassign [dict get $dev gate] glo ghi
        set lo [expr {min([dict get $dev lo] + $col_end, $glo)}]
        set hi [expr {max([dict get $dev hi] - $col_end, $ghi)}]
        rect metal1 [expr {[lindex $columns 0] - $col_half}] $lo [expr {[lindex $columns 1] + $col_half}] $hi
        set mid [expr {([dict get $dev lo] + [dict get $dev hi]) / 2.0}]
        hwire metal1 [lindex $columns 0] [expr {$sign * $ring_in}] $mid 1.0
    }
}

# ----------------------------------------------------------------------------
# Wiring: buses
# ----------------------------------------------------------------------------
vwire metal3 $bus_sp  [expr {$y_tail_sp - 0.2}]  [expr {$y_array_sp + 0.2}]  $bus_w
vwire metal3 $bus_sn  [expr {$y_tail_sn - 0.2}]  [expr {$y_array_sn + 0.2}]  $bus_w
vwire metal3 $bus_o1n [expr {$y_tail_out - 0.2}] [expr {$y_array_o1n + 0.2}] $bus_w
vwire metal3 $bus_o1p [expr {$y_tail_out - 0.2}] [expr {$y_array_o1p + 0.2}] $bus_w
via 2 $bus_sp  $y_tail_sp
via 2 $bus_sn  $y_tail_sn
via 2 $bus_o1n $y_tail_out
via 2 $bus_o1p $y_tail_out
foreach tracks $pair_track {
    lassign $tracks track_sp track_sn track_o1n track_o1p
    via 2 $bus_sp  $track_sp
    via 2 $bus_sn  $track_sn
    via 2 $bus_o1n $track_o1n
    via 2 $bus_o1p $track_o1p
}

# ----------------------------------------------------------------------------
# Wiring: load array
# ----------------------------------------------------------------------------
set rlp_x [lindex $slot_x 1]
set rln_x [lindex $slot_x 2]
hwire metal2 [expr {min($rlp_x, $bus_o1p) - 0.2}] [expr {max(-$rlp_x, $bus_o1p) + 0.2}] $y_array_o1p $track_w
hwire metal2 [expr {min($rln_x, $bus_o1n) - 0.2}] [expr {max(-$rln_x, $bus_o1n) + 0.2}] $y_array_o1n $track_w
hwire metal2 [expr {$rlp_x - 0.2}] [expr {-$rlp_x + 0.2}] $y_vdd $track_w
via 2 $bus_o1p $y_array_o1p
via 2 $bus_o1n $y_array_o1n

foreach bar $bars {
    lassign $bar kind x heads
    lassign $heads low high
    switch $kind {
        rlp {
            vwire metal1 $x $y_array_o1p [expr {$low + 0.08}] $stub_w
            via 1 $x $y_array_o1p
        }
        rln {
            vwire metal1 $x $y_array_o1n [expr {$low + 0.08}] $stub_w
            via 1 $x $y_array_o1n
        }
        dummy {
            set sign [expr {$x < 0 ? -1 : 1}]
            foreach y [list $low $high] {
                hwire metal1 $x [expr {$sign * $ring_in}] $y $stub_w
            }
            continue
        }
    }
    vwire metal1 $x [expr {$high - 0.08}] $y_vdd $stub_w
    via 1 $x $y_vdd
}

# XRS: lower head to sp, upper head to sn over the body on Metal3
lassign $rs_heads rs_low rs_high
vwire metal1 0 $y_array_sp [expr {$rs_low + 0.08}] $stub_w
via 1 0 $y_array_sp
hwire metal2 [expr {$bus_sp - 0.2}] 0.2 $y_array_sp $track_w
via 2 $bus_sp $y_array_sp
via 1 0 $rs_high
via 2 0 $rs_high
vwire metal3 0 [expr {$y_array_sn - 0.2}] [expr {$rs_high + 0.2}] $track_w
via 2 0 $y_array_sn
hwire metal2 -0.2 [expr {$bus_sn + 0.2}] $y_array_sn $track_w
via 2 $bus_sn $y_array_sn

# ----------------------------------------------------------------------------
# Degeneration capacitor over the pair
# ----------------------------------------------------------------------------
set cap_y [snap [expr {($row0_lo + $row1_hi) / 2.0}]]
set cap_cell [device_cell sg13g2::cap_cmim w $cap_w l $cap_w]
box values [snap [expr {-$plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um \
    [snap [expr {-$plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um
getcell $cap_cell
identify XCZ

# Bottom plate to sp straight down from the plate
via 3 $bus_sp $cap_y
via 4 $bus_sp $cap_y

# The generator draws no TopMetal1, so the top plate and its tab are painted
# here, down through TopVia1 to a Metal5 island beside the plate
set cap_half [expr {$cap_w / 2.0}]
set tab_half [expr {$top_pad / 2.0}]
set cut_half [expr {$top_via / 2.0}]
rect metal6 [expr {-$cap_half}] [expr {$cap_y - $cap_half}] $cap_half [expr {$cap_y + $cap_half}]
rect metal6 $cap_half [expr {$cap_y - $tab_half}] [expr {$top_x + $tab_half}] [expr {$cap_y + $tab_half}]
rect metal5 [expr {$top_x - $tab_half}] [expr {$cap_y - $tab_half}] [expr {$top_x + $tab_half}] [expr {$cap_y + $tab_half}]
rect via5 [expr {$top_x - $cut_half}] [expr {$cap_y - $cut_half}] [expr {$top_x + $cut_half}] [expr {$cap_y + $cut_half}]
via 4 $top_x $cap_y
hwire metal4 [expr {$bus_sn - 0.2}] [expr {$top_x + 0.2}] $cap_y $track_w
via 3 $bus_sn $cap_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_label vdd   metal2 0 $y_vdd
port_label vss   metal1 [expr {-$ring_in}] [expr {$ring_top / 2.0}]
port_label inp   metal2 [expr {-$pair_edge + 0.3}] $y_inp
port_label inn   metal2 [expr {-$pair_edge + 0.3}] $y_inn
port_label o1p   metal3 $bus_o1p [expr {$row1_hi + 0.5}]
port_label o1n   metal3 $bus_o1n [expr {$row1_hi + 0.5}]
port_label vc    metal1 {*}[lindex $gate_pads 1]
port_label vref  metal1 {*}[lindex $gate_pads 0]
port_label nbias metal2 [expr {$lane_x + 0.5}] $y_nbias

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir [file dirname $gds_path]
select top cell
gds write $gds_path

# Each feedback entry of the GDS write can be a via that lost its cut
if {[feedback count] > 0} {
    puts stderr "preamp: [feedback count] feedback entries from the GDS write"
    exit 1
}
quit -noprompt
