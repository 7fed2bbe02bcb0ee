if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [snap $value]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# one cut with 0.07 um of metal around it on both sides
set via_layer {1 via1 2 via2 3 via3 4 via4}

proc via {level x y} {
    global via_layer
    rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [dict get $via_layer $level] [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc port_label {name layer x y {size 0.3}} {
    global port_index
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $name c $layer
    select area label
    port make [incr port_index]
    select clear
}
set port_index 0

# kit devices
array set cap_size {ch 15 fixed 8.83 unit 1.66}
set unit_island [expr {$cap_size(unit) / 2.0 + 1.31}]
# top-plate contact over 40% of the width, which keeps the TopMetal1 of neighbouring nodes apart
set cap_cell(ch) [magic::gencell_makecell sg13g2::cap_cmim w $cap_size(ch) l $cap_size(ch) doports 0 ccov 40]
set cap_cell(fixed) [magic::gencell_makecell sg13g2::cap_cmim w $cap_size(fixed) l $cap_size(fixed) doports 0 ccov 40]
set cap_cell(unit) [magic::gencell_makecell sg13g2::cap_cmim w $cap_size(unit) l $cap_size(unit) doports 0]
foreach width {0.5 1 2 4} {
    set mos_cell($width) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $width l 0.13 doports 0 topc 1 botc 0 viagate 0]
}

cellname create cs_stage
load cs_stage
select top cell
tech unlock *

# unit capacitor with its top-plate tab
# The top plate leaves through a TopMetal1 tab and a TopVia1 onto a Metal5 island beside the
# bottom plate, then Via4 to Metal4, because every bottom plate is the VSS Metal5 sheet.

proc tab_geometry {kind} {
    global cap_size
    set size $cap_size($kind)
    set contact_half [expr {$size / 2.0 - 0.2}]
    set top_half [expr {max($contact_half, 0.82)}]
    set via_inner [expr {$contact_half + 1.2}]
    set via_outer [expr {$via_inner + 0.62}]
    set tab_outer [expr {$via_outer + 0.32}]
    return [list $top_half $via_inner $via_outer $tab_outer]
}

proc unit_cap {kind x y side net_track} {
    global cap_cell cap_size
    lassign [tab_geometry $kind] top_half via_inner via_outer tab_outer
    place $cap_cell($kind) $x $y
    set plate_half [expr {$cap_size($kind) / 2.0 + 0.6}]

    rect metal6 $x [expr {$y - 0.82}] [expr {$x + $side * $tab_outer}] [expr {$y + 0.82}]
    set via_x0 [expr {$x + $side * $via_inner}]
    set via_x1 [expr {$x + $side * $via_outer}]
    rect via5 $via_x0 [expr {$y - 0.31}] $via_x1 [expr {$y + 0.31}]
    set island_x [expr {($via_x0 + $via_x1) / 2.0}]

    if {$net_track eq "vss"} {
        # dummy: top plate straight onto the VSS sheet
        rect metal5 [expr {$x + $side * $plate_half}] [expr {$y - 0.31}] $via_x1 [expr {$y + 0.31}]
        return
    }

    via 4 $island_x $y
    vwire metal4 $island_x $y $net_track 0.4
    via 3 $island_x $net_track
}

# grid of units on one VSS Metal5 sheet
proc cap_array {kind columns rows cells} {
    global cap_size
    set plate_half [expr {$cap_size($kind) / 2.0 + 0.6}]
    set y_bottom [expr {[lindex $rows 0] - $plate_half}]
    set y_top [expr {[lindex $rows end] + $plate_half}]
    foreach x $columns {
        rect metal5 [expr {$x - $plate_half}] $y_bottom [expr {$x + $plate_half}] $y_top
    }
    set x_left [expr {[lindex $columns 0] - $plate_half}]
    set x_right [expr {[lindex $columns end] + $plate_half}]
    rect metal5 $x_left [expr {$y_bottom - 2.0}] $x_right $y_bottom
    rect metal5 $x_left $y_top $x_right [expr {$y_top + 2.0}]
    dict for {key value} $cells {
        lassign [split $key ,] row column
        lassign $value side track
        unit_cap $kind [lindex $columns $column] [lindex $rows $row] $side $track
    }
    return [list $x_left [expr {$y_bottom - 2.0}] $x_right [expr {$y_top + 2.0}]]
}

# grounded TopMetal1 between rows of large units
proc shields {columns rows plate_half} {
    set x0 [expr {[lindex $columns 0] - $plate_half}]
    set x1 [expr {[lindex $columns end] + $plate_half}]
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        set y [expr {($lower + $upper) / 2.0}]
        rect metal6 $x0 [expr {$y - 0.82}] $x1 [expr {$y + 0.82}]
        foreach x $columns {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

set nets {IP QP IN QN}

# history array
# Four by four units sit in a ring of dummies. Each row and column holds every node once,
# and the right half mirrors the left with I and Q exchanged (IP <-> QP, IN <-> QN).
set ch_pattern {
    {IP IN QN QP}
    {QN QP IP IN}
    {QP QN IN IP}
    {IN IP QP QN}
}
set ch_pitch_x 18.4
set ch_pitch_y 19.6
set ch_center_gap 24.0
set ch_columns {}
foreach offset {-2 -1 0} {
    lappend ch_columns [expr {-$ch_center_gap / 2.0 + $offset * $ch_pitch_x}]
}
foreach offset {0 1 2} {
    lappend ch_columns [expr {$ch_center_gap / 2.0 + $offset * $ch_pitch_x}]
}
set ch_rows {}
for {set row 0} {$row < 6} {incr row} {
    lappend ch_rows [expr {$row * $ch_pitch_y}]
}

# track of each node under a row, I and Q at mirrored heights, spaced to keep the nodes apart
set ch_slot {IP -6.0 IN -2.0 QN 2.0 QP 6.0}
# vertical trunks at the centre, I and Q mirrored
set ch_trunk {IP -4.5 IN -1.5 QN 1.5 QP 4.5}

set cells [dict create]
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set side [expr {$column < 3 ? 1 : -1}]
        if {$row == 0 || $row == 5 || $column == 0 || $column == 5} {
            dict set cells $row,$column [list $side vss]
        } else {
            set net [lindex $ch_pattern [expr {$row - 1}] [expr {$column - 1}]]
            set y [expr {[lindex $ch_rows $row] + [dict get $ch_slot $net]}]
            dict set cells $row,$column [list $side $y]
            set island [expr {[lindex $ch_columns $column] + $side * 8.81}]
            set trunk [dict get $ch_trunk $net]
            hwire metal3 $island $trunk $y 0.4
            via 2 $trunk $y
        }
    }
}
set ch_box [cap_array ch $ch_columns $ch_rows $cells]
shields $ch_columns $ch_rows 8.1

# switch block
# One column per bank holds the history slots, the devices, the bit lines and the bank line, and sits
# under that bank's own trim group.
# The trim side is shifted right of the history array's axis, which keeps every Metal3 slot line of the
# banks clear of the history trunks' vias.
set unit_pitch_x 5.4
set trim_shift 3.2
set slot_pitch 1.5
proc group_x {bank} {
    global unit_pitch_x trim_shift
    return [expr {(4 * $bank - 6) * $unit_pitch_x + $trim_shift}]
}
set column_x0 {}
for {set bank 0} {$bank < 4} {incr bank} {
    lappend column_x0 [expr {[group_x $bank] - 6.55}]
}
proc slot_x {bank slot} {
    global column_x0 slot_pitch
    return [expr {[lindex $column_x0 $bank] + $slot * $slot_pitch}]
}
proc device_x {bank} {
    global column_x0
    return [expr {[lindex $column_x0 $bank] + 7.5}]
}
proc bank_x {bank} {
    global column_x0
    return [expr {[lindex $column_x0 $bank] + 8.6}]
}

# bit lines left of the devices, bit 0 nearest and right under a unit island of its group
# The others keep 0.6 um or more from every island, so no via pad of a track meets a bit line.
set bit_offset [list [expr {$unit_island - $unit_pitch_x / 2.0}] -1.7 -2.7 -3.7 -7.0]
proc bit_x {bank bit} {
    global bit_offset
    return [expr {[group_x $bank] + [lindex $bit_offset $bit]}]
}
set block_left [expr {[lindex $column_x0 0] - 5.0}]
set block_right [expr {[bank_x 3] + 1.5}]

# history bus between grounded Metal4 lines
# Every history wire runs between grounded neighbours, because charge coupled from a Q node into an
# I node acts as a fixed rotation and moves the centre frequency.
set bus_x0 [expr {[slot_x 0 0] - 0.5}]
set bus_x1 [expr {[slot_x 3 4] + 0.5}]
set y_cursor [expr {[lindex $ch_box 3] + 1.5}]
set bus_shield_y $y_cursor
set bus_y [dict create]
foreach net $nets {
    hwire metal4 [expr {$block_left + 0.6}] $bus_x1 $y_cursor 0.4
    stack 4 5 [expr {$block_left + 0.8}] $y_cursor
    rect metal5 [expr {$block_left - 4.0}] [expr {$y_cursor - 0.2}] [expr {$block_left + 1.0}] [expr {$y_cursor + 0.2}]
    set y_cursor [expr {$y_cursor + 0.75}]
    dict set bus_y $net $y_cursor
    hwire metal4 $bus_x0 $bus_x1 $y_cursor 0.4
    set trunk [dict get $ch_trunk $net]
    stack 2 4 $trunk $y_cursor
    set y_cursor [expr {$y_cursor + 0.75}]
}
hwire metal4 [expr {$block_left + 0.6}] $bus_x1 $y_cursor 0.4
stack 4 5 [expr {$block_left + 0.8}] $y_cursor
rect metal5 [expr {$block_left - 4.0}] [expr {$y_cursor - 0.2}] [expr {$block_left + 1.0}] [expr {$y_cursor + 0.2}]
set bus_top_shield_y $y_cursor

# trunks and slot lines all run the whole bus height, so every node gets the same length
set bus_first [dict get $bus_y [lindex $nets 0]]
set bus_last [dict get $bus_y [lindex $nets end]]
foreach net $nets {
    vwire metal2 [dict get $ch_trunk $net] [expr {[lindex $ch_rows 1] - 6.5}] [expr {$bus_last + 0.2}] 0.4
}
set y_cursor [expr {$y_cursor + 0.8}]

# grounded Metal2 between the trunks, tied to the lowest bus shield
foreach x {-6.0 -3.0 0.0 3.0 6.0} {
    vwire metal2 $x [expr {[lindex $ch_rows 1] - 6.5}] $bus_shield_y 0.4
    stack 2 4 $x $bus_shield_y
}

set ptap_rows {}
proc switch_row {width gate_net y_start} {
    global mos_cell ptap_rows block_left block_right
    set ptap_y0 $y_start
    set ptap_y1 [expr {$y_start + 0.36}]
    rect ptap [expr {$block_left + 0.28}] [expr {$ptap_y0 - 0.12}] [expr {$block_right + 0.12}] [expr {$ptap_y1 + 0.12}]
    rect ptapc [expr {$block_left + 0.4}] $ptap_y0 $block_right $ptap_y1
    lappend ptap_rows [expr {($ptap_y0 + $ptap_y1) / 2.0}]
    set center [expr {$ptap_y1 + 0.6 + $width / 2.0 + 0.095}]
    set gate_y0 [expr {$center + $width / 2.0 + 0.02}]
    set gate_y1 [expr {$center + $width / 2.0 + 0.23}]
    rect metal1 $block_left $gate_y0 $block_right $gate_y1
    port_label $gate_net metal1 [expr {$block_left + 0.2}] [expr {($gate_y0 + $gate_y1) / 2.0}] 0.2
    return [list $center [expr {$gate_y1 + 0.45}]]
}

# rotation switches, bank m on node (m + k) mod 4 in phase k
for {set phase 1} {$phase <= 4} {incr phase} {
    lassign [switch_row 4 PH$phase $y_cursor] center y_cursor
    if {$phase == 1} {
        set bank_line_bottom [expr {$center - 0.2}]
    }
    set rotation_top $y_cursor
    for {set bank 0} {$bank < 4} {incr bank} {
        set node [expr {($bank + $phase) % 4}]
        set net [lindex $nets $node]
        set x [device_x $bank]
        place $mos_cell(4) $x $center
        set slot [slot_x $bank $node]
        hwire metal2 $slot [expr {$x - 0.155}] $center 0.2
        via 2 $slot $center
        vwire metal3 $slot [expr {$bus_first - 0.2}] $center 0.4
        via 3 $slot [dict get $bus_y $net]
        hwire metal2 [expr {$x + 0.155}] [bank_x $bank] $center 0.2
    }
}

# grounded Metal3 beside every history slot line
for {set bank 0} {$bank < 4} {incr bank} {
    for {set slot 0} {$slot < 5} {incr slot} {
        set x [expr {[slot_x $bank $slot] - $slot_pitch / 2.0}]
        vwire metal3 $x [expr {$bus_top_shield_y - 0.2}] $rotation_top 0.4
        via 3 $x $bus_top_shield_y
    }
}

# trim switches, bit 4 first so that bit 0 lies next to the trim group
set trim_width {0.5 0.5 0.5 1 2}
set bit_line_bottom [dict create]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set width [lindex $trim_width $bit]
    lassign [switch_row $width TRIM$bit $y_cursor] center y_cursor
    for {set bank 0} {$bank < 4} {incr bank} {
        set x [device_x $bank]
        place $mos_cell($width) $x $center
        set line [bit_x $bank $bit]
        hwire metal2 $line [expr {$x - 0.155}] $center 0.2
        via 2 $line $center
        dict set bit_line_bottom $bank,$bit $center
        hwire metal2 [expr {$x + 0.155}] [bank_x $bank] $center 0.2
    }
}
set switch_top [expr {$y_cursor + 0.6}]
for {set bank 0} {$bank < 4} {incr bank} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set line [bit_x $bank $bit]
        vwire metal3 $line [dict get $bit_line_bottom $bank,$bit] $switch_top 0.2
        via 2 $line $switch_top
    }
}

# substrate taps to VSS at the left end
foreach y $ptap_rows {
    stack 1 5 [expr {$block_left + 0.8}] $y
    rect metal5 [expr {$block_left - 4.0}] [expr {$y - 0.2}] [expr {$block_left + 1.0}] [expr {$y + 0.2}]
}

# trim groups
# Each bank has its own group of four columns by eight rows above its switches. Bits 0 and 1 sit on
# the row next to the switches, bit 1 on both sides of bit 0. Bits 2 to 4 fill the other seven rows as
# point images about the group centre, (row, column) -> (8 - row, 3 - column). A ring of dummies closes
# the left, right and top sides. The switch side has none, which keeps the bit 0 and bit 1 nets short.
set group_pattern {
    {1 0 1 -}
    {4 3 4 4}
    {4 3 3 4}
    {4 2 4 4}
    {3 2 2 3}
    {4 4 2 4}
    {4 3 3 4}
    {4 4 3 4}
}
set unit_pitch_y 4.0

# tabs alternate from row to row, which halves the TopMetal1 facing the unit above
proc row_side {row} {
    return [expr {$row % 2 == 0 ? 1 : -1}]
}
set unit_columns {}
for {set column 0} {$column < 18} {incr column} {
    lappend unit_columns [expr {($column - 8.5) * $unit_pitch_x + $trim_shift}]
}
set unit_base [expr {$switch_top + 3.0}]
set unit_rows {}
for {set row 0} {$row < 9} {incr row} {
    lappend unit_rows [expr {$unit_base + $row * $unit_pitch_y}]
}

set cells [dict create]
set track_span [dict create]
for {set row 0} {$row < 9} {incr row} {
    for {set column 0} {$column < 18} {incr column} {
        set side [row_side $row]
        if {$row == 8 || $column == 0 || $column == 17} {
            dict set cells $row,$column [list $side vss]
            continue
        }
        set bank [expr {($column - 1) / 4}]
        set bit [lindex $group_pattern $row [expr {($column - 1) % 4}]]
        if {$bit eq "-"} {
            dict set cells $row,$column [list $side vss]
            continue
        }
        dict lappend track_span $bank,$bit,$row $column
    }
}

# one Metal3 track per bit and row, the row's largest bit below the units
# A unit whose island lies over its own bit line is stacked straight down onto it.
set track_y [dict create]
dict for {key columns} $track_span {
    lassign [split $key ,] bank bit row
    set y [lindex $unit_rows $row]
    set line [bit_x $bank $bit]
    set islands {}
    foreach column $columns {
        lappend islands [expr {[lindex $unit_columns $column] + [row_side $row] * $unit_island}]
    }
    set row_bits [lsearch -all -inline -not -exact [lindex $group_pattern $row] -]
    if {[llength $islands] == 1 && abs([lindex $islands 0] - $line) < 0.01} {
        set track $y
    } elseif {$bit == [tcl::mathfunc::max {*}$row_bits]} {
        set track [expr {$y - 1.1}]
    } else {
        set track [expr {$y + 1.1}]
    }
    dict set track_y $key $track
    foreach column $columns {
        dict set cells $row,$column [list [row_side $row] $track]
    }
    set x0 [tcl::mathfunc::min $line {*}$islands]
    set x1 [tcl::mathfunc::max $line {*}$islands]
    if {$x1 > $x0} {
        hwire metal3 $x0 $x1 $track 0.2
    }
    via 2 $line $track
}
set unit_box [cap_array unit $unit_columns $unit_rows $cells]

set bit_line_top [dict create]
dict for {key track} $track_y {
    lassign [split $key ,] bank bit row
    if {![dict exists $bit_line_top $bank,$bit] || [dict get $bit_line_top $bank,$bit] < $track} {
        dict set bit_line_top $bank,$bit $track
    }
}
for {set bank 0} {$bank < 4} {incr bank} {
    for {set bit 0} {$bit < 5} {incr bit} {
        vwire metal2 [bit_x $bank $bit] [expr {$switch_top - 0.2}] [dict get $bit_line_top $bank,$bit] 0.2
    }
}

# fixed bank units, common centroid over the four banks
# Each bank has two neighbouring units on the lower row, above its own bank line, and their point images
# on the upper row. This keeps the bank tracks short, though banks 0 and 3 carry about 6 fF more than 1 and 2.
set fixed_pattern {
    {0 0 1 1 2 2 3 3}
    {3 3 2 2 1 1 0 0}
}
set fixed_pitch_x 12.3
set fixed_pitch_y 13.5
set fixed_half [expr {$cap_size(fixed) / 2.0 + 0.6}]
set fixed_island [expr {$cap_size(fixed) / 2.0 + 1.31}]
set fixed_columns {}
for {set column 0} {$column < 8} {incr column} {
    lappend fixed_columns [expr {($column - 3.5) * $fixed_pitch_x + $trim_shift}]
}
set fixed_base [expr {[lindex $unit_box 3] + $fixed_half}]
set fixed_rows [list $fixed_base [expr {$fixed_base + $fixed_pitch_y}]]

set cells [dict create]
set track_span [dict create]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set bank [lindex $fixed_pattern $row $column]
        set y [expr {[lindex $fixed_rows $row] - 3.0 + $bank * 2.0}]
        dict set cells $row,$column [list 1 $y]
        dict lappend track_span $bank,$row [expr {[lindex $fixed_columns $column] + $fixed_island}]
    }
}
set fixed_box [cap_array fixed $fixed_columns $fixed_rows $cells]
shields $fixed_columns $fixed_rows $fixed_half

# bank lines in Metal2 from the rotation switches to the fixed units
set bank_line_top [dict create]
dict for {key islands} $track_span {
    lassign [split $key ,] bank row
    set y [expr {[lindex $fixed_rows $row] - 3.0 + $bank * 2.0}]
    set line [bank_x $bank]
    hwire metal3 [tcl::mathfunc::min $line {*}$islands] [tcl::mathfunc::max $line {*}$islands] $y 0.3
    via 2 $line $y
    if {![dict exists $bank_line_top $bank] || [dict get $bank_line_top $bank] < $y} {
        dict set bank_line_top $bank $y
    }
}
for {set bank 0} {$bank < 4} {incr bank} {
    vwire metal2 [bank_x $bank] $bank_line_bottom [dict get $bank_line_top $bank] 0.3
}

# VSS and ports
set strap_x0 [expr {$block_left - 4.0}]
set strap_x1 [expr {$block_left - 2.0}]
rect metal5 $strap_x0 [expr {[lindex $ch_box 3] - 2.0}] $strap_x1 [expr {[lindex $unit_box 1] + 2.0}]
port_label VSS metal5 [expr {($strap_x0 + $strap_x1) / 2.0}] [expr {[lindex $ch_box 3] + 0.5}]

foreach net $nets {
    port_label $net metal2 [dict get $ch_trunk $net] [expr {[lindex $ch_box 3] + 0.4}] 0.2
}

select top cell
property FIXED_BBOX [box values]
cd $out_dir
gds write cs_stage.gds
quit -noprompt
