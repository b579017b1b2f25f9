# ---------------------------------------------------------------------------
# gibfold_core.tcl: Magic layout of the folders and division array
# ---------------------------------------------------------------------------

# Run in the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gibfold_core.tcl
# Coordinates are in um. Metal 1 runs vertically (device strips and gate
# stubs), metal 2 horizontally (tracks) and metal 3 vertically (buses).

drc off
snap internal
crashbackups stop

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal 1 to metal 2 at a crossing
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# Metal 2 to metal 3 at a crossing
proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.16
    lappend ::via2_at($x) $y
}

# Two vias on one bus closer than metal 2 spacing allows are joined
proc join_vias {} {
    foreach x [array names ::via2_at] {
        set ys [lsort -real $::via2_at($x)]
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            if {$high - $low < 0.7} {
                rect metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            }
        }
    }
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x y index} {
    square $layer $x $y 0.15
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generator
# ---------------------------------------------------------------------------

proc device {cell w l nf} {
    load $cell -silent
    box 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    property gencell sky130_fd_pr__nfet_01v8
    property library sky130
    property parameters $parameters
    select top cell
    set ::bbox($cell) [box values]
    save $cell
}

# Folder pair W = 9 um, L = 0.7 um (W*L near 4 um^2 for matching)
device gibfold_core_pair 9 0.7 1
# Folder tail W = 60 um in six fingers, L = 1.3 um
device gibfold_core_tail 10 1.3 6
# Division unit W = 16 um, L = 4 um (sets the units' mismatch)
device gibfold_core_unit 16 4 1

load gibfold_core -silent

proc place {cell name x y} {
    lassign $::bbox($cell) llx lly urx ury
    box [expr {[u $x] + $llx}] [expr {[u $y] + $lly}] [expr {[u $x] + $llx}] [expr {[u $y] + $lly}]
    getcell $cell
    identify $name
}

# Strip centres and gate pads, from the generated cells, relative to the centre
set strip(gibfold_core_pair) 0.495
set strip(gibfold_core_unit) 2.145
set gate_low(gibfold_core_pair) 4.505
set gate_high(gibfold_core_pair) 4.735
set gate_low(gibfold_core_unit) 8.005
set gate_high(gibfold_core_unit) 8.235
set strip_low(gibfold_core_pair) -4.655
set strip_high(gibfold_core_pair) 4.345
set strip_low(gibfold_core_unit) -8.155
set strip_high(gibfold_core_unit) 7.845
# Tail fingers: seven strips at a 1.59 um pitch, sources at the even ones
set tail_pitch 1.59
set tail_strip0 -4.77
set tail_gate_low 5.005
set tail_gate_high 5.235
set tail_strip_low -5.155

# ---------------------------------------------------------------------------
# Substrate taps
# ---------------------------------------------------------------------------

# A tap strip: p+ diffusion under local interconnect, contacts, metal 1
proc tap_strip {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.5}] [expr {$y - 0.1}] [expr {$x2 - 0.5}] [expr {$y + 0.1}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect viali [expr {$x1 + 0.5}] [expr {$y - 0.1}] [expr {$x2 - 0.5}] [expr {$y + 0.1}]
}

proc tap_column {x y1 y2} {
    rect psubdiff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect locali [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psubdiffcont [expr {$x - 0.1}] [expr {$y1 + 0.5}] [expr {$x + 0.1}] [expr {$y2 - 0.5}]
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect viali [expr {$x - 0.1}] [expr {$y1 + 0.5}] [expr {$x + 0.1}] [expr {$y2 - 0.5}]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Columns, left to right: input pins, VTAIL bus, four folders, folder
# output buses, VCAS bus, division array, output buses
set x_ring_left   1.0
set x_vtail       3.0
set x_folder      6.0
set folder_pitch  17.0
set x_fbus        [expr {$x_folder + 4 * $folder_pitch + 1.5}]
set bus_pitch     1.2
set x_vcas        [expr {$x_fbus + 8 * $bus_pitch + 1.0}]
set x_array       [expr {$x_vcas + 4.0}]
set unit_pitch    6.0
set array_columns 18
set x_obus        [expr {$x_array + $array_columns * $unit_pitch + 1.5}]
set x_ring_right  [expr {$x_obus + 32 * $bus_pitch + 1.0}]

# Rows: ten array rows (dummies at both ends), five folder rows beside them
set row_pitch     20.0
set y_array       12.0
set y_folder      [expr {$y_array + 2.5 * $row_pitch}]
set y_ring_low    [expr {$y_array - 10.0}]
set y_ring_high   [expr {$y_array + 9 * $row_pitch + 10.0}]

# ---------------------------------------------------------------------------
# Net tables
# ---------------------------------------------------------------------------

# Folder outputs are the buses 0 to 7: FP0 FN0 FP1 FN1 ...
proc fbus_index {net} {
    regexp {F([PN])([0-3])} $net -> side folder
    return [expr {2 * $folder + ($side eq "N")}]
}
proc fbus_x {net} { return [expr {$::x_fbus + [fbus_index $net] * $::bus_pitch + 0.5}] }

# Outputs are the buses 0 to 31: OUT0P OUT0N OUT1P ...
proc obus_index {net} {
    regexp {OUT([0-9]+)([PN])} $net -> slice side
    return [expr {2 * $slice + ($side eq "N")}]
}
proc obus_x {net} { return [expr {$::x_obus + [obus_index $net] * $::bus_pitch + 0.5}] }

# A unit of folder output F<side><folder> feeding slice s (0 to 15 after the
# wrap). Slices of the previous folder are fed crossed across the wrap.
proc unit_drain {side folder slice} {
    if {$slice < 0} {
        set side [expr {$side eq "P" ? "N" : "P"}]
        set slice [expr {$slice + 16}]
    }
    return "OUT$slice$side"
}

# Slices of one folder output's eight units in each of its two rows, as
# offsets from 4f. The two rows hold 4, 3, 2, 1 units of slices 4f to
# 4f+3 and 1, 2, 3 of slices 4f-3 to 4f-1.
set sequence(A) {0 1 -1 2 3 -2 1 0}
set sequence(B) {0 -1 2 -3 -2 1 -1 0}

# ---------------------------------------------------------------------------
# Division array
# ---------------------------------------------------------------------------

proc unit_x {column} { return [expr {$::x_array + ($column + 0.5) * $::unit_pitch}] }
proc row_y {row} { return [expr {$::y_array + ($row + 1) * $::row_pitch}] }

# Dummy: gate, source and drain on the tap strip below
proc dummy_unit {name x y} {
    place gibfold_core_unit $name $x $y
    set s $::strip(gibfold_core_unit)
    foreach dx [list -$s $s] {
        vwire metal1 [expr {$x + $dx}] [expr {$y + $::strip_high(gibfold_core_unit) - 0.1}] \
            [expr {$y + $::gate_low(gibfold_core_unit) + 0.1}] 0.23
        vwire metal1 [expr {$x + $dx}] [expr {$y - $::row_pitch / 2.0}] \
            [expr {$y + $::strip_low(gibfold_core_unit) + 0.1}] 0.23
    }
    rect metal1 [expr {$x - $s - 0.115}] [expr {$y + $::gate_low(gibfold_core_unit)}] \
        [expr {$x + $s + 0.115}] [expr {$y + $::gate_high(gibfold_core_unit)}]
}

# Tap strips between rows and dummy rows at both ends
set x_array_left [expr {$x_array - 0.5}]
for {set row -1} {$row <= 9} {incr row} {
    tap_strip $x_array_left $x_ring_right [expr {[row_y $row] - $row_pitch / 2.0}]
}
foreach row {-1 8} {
    for {set column 0} {$column < $array_columns} {incr column} {
        dummy_unit "XDUMMY_[expr {$row + 1}]_$column" [unit_x $column] [row_y $row]
    }
}

set obus_low  [dict create]
set fbus_span [dict create]

proc span {dictname net y} {
    upvar #0 $dictname spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# Row r < 4 holds folder r with its P outputs in the even columns; row 7 - r
# holds it again with P in the odd columns, so each folder output's sixteen
# units share the array's centre.
for {set row 0} {$row < 8} {incr row} {
    set y [row_y $row]
    if {$row < 4} {
        set folder $row
        set half A
        set p_parity 0
    } else {
        set folder [expr {7 - $row}]
        set half B
        set p_parity 1
    }

    # units and their nets
    set tracks [list "FP$folder" "FN$folder"]
    set units {}
    for {set j 0} {$j < 16} {incr j} {
        set side [expr {($j % 2) == $p_parity ? "P" : "N"}]
        set offset [lindex $::sequence($half) [expr {$j / 2}]]
        set drain [unit_drain $side $folder [expr {4 * $folder + $offset}]]
        lappend units [list "F$side$folder" $drain]
        if {[lsearch -exact $tracks $drain] < 0} { lappend tracks $drain }
    }
    set tracks [concat [lrange $tracks 0 1] [lsort -dictionary [lrange $tracks 2 end]]]

    # track heights over the units
    set track_y [dict create]
    set t 0
    foreach net $tracks {
        dict set track_y $net [expr {$y - 7.5 + $t * 1.0}]
        incr t
    }

    # units, with the source on the left strip and the drain on the right
    set s $::strip(gibfold_core_unit)
    set drain_left [dict create]
    for {set j 0} {$j < 16} {incr j} {
        set x [unit_x [expr {$j + 1}]]
        lassign [lindex $units $j] source drain
        place gibfold_core_unit "XMD_${row}_$j" $x $y
        via1 [expr {$x - $s}] [dict get $track_y $source]
        via1 [expr {$x + $s}] [dict get $track_y $drain]
        if {![dict exists $drain_left $drain]} { dict set drain_left $drain [expr {$x + $s}] }
    }
    dummy_unit "XDUMMY_${row}_L" [unit_x 0] $y
    dummy_unit "XDUMMY_${row}_R" [unit_x 17] $y

    # folder output tracks run left to their buses
    foreach net [lrange $tracks 0 1] {
        set ty [dict get $track_y $net]
        hwire metal2 [fbus_x $net] [expr {[unit_x 16] + $s + 0.2}] $ty 0.3
        via2 [fbus_x $net] $ty
        span fbus_span $net $ty
    }

    # output tracks run right to their buses
    foreach net [lrange $tracks 2 end] {
        set ty [dict get $track_y $net]
        hwire metal2 [expr {[dict get $drain_left $net] - 0.2}] [obus_x $net] $ty 0.3
        via2 [obus_x $net] $ty
        span obus_low $net $ty
    }

    # VCAS bar over the gate contacts, out to the bus over the left dummy
    set bar_left [expr {[unit_x 1] - 2.7}]
    rect metal1 $bar_left [expr {$y + $::gate_low(gibfold_core_unit)}] \
        [expr {[unit_x 16] + 1.98}] [expr {$y + $::gate_high(gibfold_core_unit)}]
    set bar_y [expr {$y + ($::gate_low(gibfold_core_unit) + $::gate_high(gibfold_core_unit)) / 2.0}]
    via1 [expr {$bar_left + 0.2}] $bar_y
    hwire metal2 $x_vcas [expr {$bar_left + 0.2}] $bar_y 0.3
    via2 $x_vcas $bar_y
    span fbus_span VCAS $bar_y
}

# ---------------------------------------------------------------------------
# Folders
# ---------------------------------------------------------------------------

# Pair p of folder f: gates, drains (MA first) and whether MA feeds FP
proc pair_nets {folder pair} {
    if {$pair < 4} {
        set input [expr {$folder + 4 * $pair}]
        set a "IN${input}P"
        set b "IN${input}N"
        set ma_p [expr {($pair % 2) == 0}]
    } else {
        switch $folder {
            0 { set a INHIP; set b INHIN; set ma_p 1 }
            1 - 2 { set a VSS; set b VCAS; set ma_p 1 }
            3 { set a INLOP; set b INLON; set ma_p 0 }
        }
    }
    if {$ma_p} {
        return [list $a $b "FP$folder" "FN$folder"]
    }
    return [list $a $b "FN$folder" "FP$folder"]
}

proc folder_row_y {pair} { return [expr {$::y_folder + $pair * $::row_pitch}] }

set x_folder_right [expr {$x_folder + 4 * $folder_pitch - 1.0}]
for {set pair 0} {$pair <= 5} {incr pair} {
    tap_strip $x_ring_left $x_folder_right [expr {[folder_row_y $pair] - 7.0}]
}

set input_pins {}
for {set pair 0} {$pair < 5} {incr pair} {
    set y [folder_row_y $pair]

    # gate tracks above the devices, drain tracks over them
    set gate_track [expr {$y + 6.4}]
    set vtail_y $gate_track
    set drain_track [expr {$y - 4.0}]
    set tf_y [expr {$y + 3.6}]

    for {set folder 0} {$folder < 4} {incr folder} {
        lassign [pair_nets $folder $pair] gate_a gate_b drain_a drain_b
        set xs [expr {$x_folder + $folder * $folder_pitch}]
        set xa [expr {$xs + 1.0}]
        set xb [expr {$xs + 3.5}]
        set xt [expr {$xs + 10.0}]
        set s $::strip(gibfold_core_pair)
        place gibfold_core_pair "XMA_${folder}_$pair" $xa $y
        place gibfold_core_pair "XMB_${folder}_$pair" $xb $y
        place gibfold_core_tail "XMT_${folder}_$pair" $xt $y

        # drains to the folder output tracks, sources to the tail track
        foreach {x net} [list [expr {$xa - $s}] $drain_a [expr {$xb + $s}] $drain_b] {
            set ty [expr {$drain_track + [fbus_index $net] * 1.0}]
            via1 $x $ty
            hwire metal2 $x [fbus_x $net] $ty 0.3
            via2 [fbus_x $net] $ty
            span fbus_span $net $ty
        }
        via1 [expr {$xa + $s}] $tf_y
        via1 [expr {$xb - $s}] $tf_y
        set tail_left [expr {$xt + $::tail_strip0}]
        for {set k 0} {$k < 7} {incr k} {
            set xk [expr {$tail_left + $k * $::tail_pitch}]
            if {$k % 2} {
                via1 $xk $tf_y
            } else {
                vwire metal1 $xk [expr {$y - 7.0}] [expr {$y + $::tail_strip_low + 0.1}] 0.23
            }
        }
        hwire metal2 [expr {$xa + $s - 0.2}] [expr {$tail_left + 5 * $::tail_pitch + 0.2}] $tf_y 0.3

        # tail gates joined, up to VTAIL
        rect metal1 [expr {$xt - 4.6}] [expr {$y + $::tail_gate_low}] [expr {$xt + 4.6}] [expr {$y + $::tail_gate_high}]
        vwire metal1 $xt [expr {$y + $::tail_gate_low}] [expr {$vtail_y + 0.1}] 0.3
        via1 $xt $vtail_y

        # pair gates
        foreach {x net slot} [list $xa $gate_a 0 $xb $gate_b 1] {
            set gate_y [expr {$y + $::gate_low(gibfold_core_pair)}]
            if {$net eq "VSS"} {
                vwire metal1 $x $gate_y [expr {$y + 13.0}] 0.3
                continue
            }
            set ty [expr {$gate_track + 0.8 + (2 * $folder + $slot) * 0.7}]
            vwire metal1 $x $gate_y [expr {$ty + 0.1}] 0.3
            via1 $x $ty
            if {$net eq "VCAS"} {
                hwire metal2 $x $x_vcas $ty 0.3
                via2 $x_vcas $ty
                span fbus_span VCAS $ty
            } else {
                hwire metal2 0.0 $x $ty 0.3
                lappend input_pins [list $net 0.2 $ty]
            }
        }
    }

    # VTAIL along the row to its bus
    hwire metal2 $x_vtail [expr {$x_folder + 3 * $folder_pitch + 10.2}] $vtail_y 0.3
    via2 $x_vtail $vtail_y
    span fbus_span VTAIL $vtail_y
}

# ---------------------------------------------------------------------------
# Buses, ring and ports
# ---------------------------------------------------------------------------

set y_top [expr {$y_ring_high + 2.0}]
foreach net [dict keys $fbus_span] {
    lassign [dict get $fbus_span $net] low high
    switch $net {
        VTAIL   { vwire metal3 $x_vtail [expr {$low - 0.25}] $y_top 0.5 }
        VCAS    { vwire metal3 $x_vcas [expr {$low - 0.25}] $y_top 0.5 }
        default { vwire metal3 [fbus_x $net] [expr {$low - 0.25}] [expr {$high + 0.25}] 0.5 }
    }
}
foreach net [dict keys $obus_low] {
    lassign [dict get $obus_low $net] low high
    vwire metal3 [obus_x $net] [expr {$low - 0.25}] $y_top 0.5
}

join_vias
tap_column $x_ring_left $y_ring_low $y_ring_high
tap_column $x_ring_right $y_ring_low $y_ring_high
tap_strip $x_ring_left $x_ring_right $y_ring_low
tap_strip $x_ring_left $x_ring_right $y_ring_high

# Ports in the schematic's order
set ports {VSS VTAIL VCAS}
for {set k 0} {$k < 16} {incr k} { lappend ports "IN${k}P" "IN${k}N" }
lappend ports INHIP INHIN INLOP INLON
for {set k 0} {$k < 16} {incr k} { lappend ports "OUT${k}P" "OUT${k}N" }

set place [dict create]
dict set place VSS [list metal1 $x_ring_left [expr {$y_ring_high - 1.0}]]
dict set place VTAIL [list metal3 $x_vtail [expr {$y_top - 0.3}]]
dict set place VCAS [list metal3 $x_vcas [expr {$y_top - 0.3}]]
foreach entry $input_pins {
    lassign $entry net x y
    dict set place $net [list metal2 $x $y]
}
foreach net [dict keys $obus_low] {
    dict set place $net [list metal3 [obus_x $net] [expr {$y_top - 0.3}]]
}

set index 1
foreach name $ports {
    pin $name {*}[dict get $place $name] $index
    incr index
}

select top cell
save gibfold_core
gds write gibfold_core
quit -noprompt
