set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]

# UNIT TILE
# The kit's MIM generator raises any side under 2.0 um to 2.0 um, so the 1.2 um unit is painted
# here: capm, one contact to a metal4 strap, and metal3 around it as the bottom plate.
set unit 1.2            ;# capm side, as the schematic
set enclosure 0.14      ;# metal3 around capm
set contact 0.4         ;# capm contact square
set strap 0.5           ;# metal4 width

# PITCH
# Units on one metal3 strip need only the capm spacing. Separate plates need 1.2 um between their
# metal3, and Magic wants 1.34 um from a capm to any other metal3. A plate that starts above
# another in its column carries 0.44 um more metal3 below its lowest unit for its via2, which may
# not come nearer than 0.1 um to a capm.
set shared 2.04
set separate 2.68
set boundary 3.0
set reach 0.44

# Centre columns carry six metal2 lines under their plates. A plate reaches its own line through
# a metal3 tab at its via2, and stays as narrow as any other, because a wider plate catches more
# of the capm's fringe and adds to its bit's weight.
set lines {-1.0 -0.6 -0.2 0.2 0.6 1.0}

# DRIVERS
# Bit, then the pMOS and nMOS as fingers of one width each (um); the schematic's W is the sum.
set drivers {
    9 {4 4.0} {2 2.0}
    8 {2 4.0} {1 2.0}
    7 {1 4.0} {1 1.0}
    6 {1 2.0} {1 0.5}
    5 {1 1.0} {1 0.42}
    4 {1 0.5} {1 0.42}
    3 {1 0.42} {1 0.42}
    2 {1 0.42} {1 0.42}
    1 {1 0.42} {1 0.42}
    0 {1 0.42} {1 0.42}
}

# GEOMETRY HELPERS
proc grid {value} {expr {int(round($value * 200))}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cuts are painted last, so that no metal painted later covers one.
set cuts {}
proc cut {kind x y} {lappend ::cuts [list $kind $x $y]}

proc paint_cuts {} {
    foreach item $::cuts {
        lassign $item kind x y
        switch $kind {
            via1 {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                square via1 $x $y 0.13
            }
            via2 {
                rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
                square metal3 $x $y 0.165
                square via2 $x $y 0.14
            }
            via3 {
                square metal3 $x $y 0.2
                square metal4 $x $y 0.25
                square via3 $x $y 0.16
            }
            mimcc {
                square mimcc $x $y [expr {$::contact / 2.0}]
            }
        }
    }
}

# A unit: capm and its contact. Its metal3 comes from the strip of its group.
set units {}
proc tile {x y net} {
    square mimcap $x $y [expr {$::unit / 2.0}]
    cut mimcc $x $y
    lappend ::units [list $x $y $net]
}

# ROWS AND COLUMNS
# A wider row gap wherever a group of the centre columns ends, in both columns, so the rows stay
# point-symmetric.
set wide {7 11 13 14 15 16 17 19 23}
set position 0
for {set row 0} {$row < 32} {incr row} {
    set row_y($row) $position
    set position [expr {$position + ($row in $wide ? $boundary : $shared)}]
}
set middle [expr {($row_y(0) + $row_y(31)) / 2.0}]
for {set row 0} {$row < 32} {incr row} {set row_y($row) [expr {$row_y($row) - $middle}]}

set position 0
for {set column 0} {$column < 32} {incr column} {
    set column_x($column) $position
    set position [expr {$position + ($column in {14 16} ? 3.2 : $column == 15 ? 3.6 : $separate)}]
}
set middle [expr {($column_x(0) + $column_x(31)) / 2.0}]
for {set column 0} {$column < 32} {incr column} {
    set column_x($column) [expr {$column_x($column) - $middle}]
}

set row_y(-1) [expr {$row_y(0) - $separate}]
set row_y(32) [expr {$row_y(31) + $separate}]
set column_x(-1) [expr {$column_x(0) - $separate}]
set column_x(32) [expr {$column_x(31) + $separate}]

# GROUPS
# Column, first and last row, bottom-plate net and metal2 line (offset from the column's centre).
# Whole columns go in mirror pairs about the centre, the pattern interleaving the bits from the
# edge in. The two centre columns hold bit 5 and bits 4 to 0 with the dummy unit, each group
# mirrored through the centre into the other column, bit 0 and the dummy beside the centre.
set groups {}
foreach column {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} bit {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9} {
    lappend groups [list $column 0 31 BOT$bit 0]
    lappend groups [list [expr {31 - $column}] 0 31 BOT$bit 0]
}
foreach {first last net line} {0 15 BOT5 0 16 16 BOT0 1 17 17 BOT1 2 18 19 BOT2 3 20 23 BOT3 4 24 31 BOT4 5} {
    lappend groups [list 15 $first $last $net [lindex $lines $line]]
}
foreach {first last net line} {0 7 BOT4 0 8 11 BOT3 1 12 13 BOT2 2 14 14 BOT1 3 15 15 VSS 5 16 31 BOT5 4} {
    lappend groups [list 16 $first $last $net [lindex $lines $line]]
}

# START
drc off
snap internal
load cdac

# ARRAY
# A group's plate breaks at every wide row gap, so that a unit's plate edges depend on its row and
# not on its bit, and each piece reaches the group's line through its own via2. A piece that
# starts at the bottom row takes its via2 in the gap above that row, any other in its own metal3
# below its lowest unit.
set half_unit [expr {$unit / 2.0}]
set pieces {}
foreach group $groups {
    lassign $group column first last net offset
    for {set row $first} {$row <= $last} {incr row} {
        if {$row in $wide || $row == $last} {
            lappend pieces [list $column $first $row $net $offset]
            set first [expr {$row + 1}]
        }
    }
}
set drops {}
foreach piece $pieces {
    lassign $piece column first last net offset
    set x $column_x($column)
    set half [expr {$half_unit + $enclosure}]
    set low [expr {$row_y($first) - $half_unit - $enclosure}]
    if {$first == 0} {
        set via_y [expr {($row_y(0) + $row_y(1)) / 2.0}]
    } else {
        set via_y [expr {$row_y($first) - $half_unit - 0.26}]
        set low [expr {$row_y($first) - $half_unit - $reach}]
    }
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$row_y($last) + $half_unit + $enclosure}]
    for {set row $first} {$row <= $last} {incr row} {tile $x $row_y($row) $net}
    if {$offset != 0} {
        hwire metal3 $via_y $x [expr {$x + $offset + ($offset < 0 ? -0.165 : 0.165)}] 0.33
    }
    cut via2 [expr {$x + $offset}] $via_y
    lappend drops [list $net [expr {$x + $offset}] $via_y]
}

# TOP PLATE
# A metal4 strap over each column, joined by a bar above and below the array.
set bar_low [expr {$row_y(0) - $separate / 2.0}]
set bar_high [expr {$row_y(31) + $separate / 2.0}]
for {set column 0} {$column < 32} {incr column} {
    vwire metal4 $column_x($column) $bar_low $bar_high $strap
}
foreach y [list $bar_low $bar_high] {
    hwire metal4 $y [expr {$column_x(0) - $strap / 2.0}] [expr {$column_x(31) + $strap / 2.0}] $strap
}

# RING EDGES
set ring_half [expr {$half_unit + $enclosure}]
set left $column_x(-1)
set right $column_x(32)
set bottom $row_y(-1)
set top $row_y(32)

# SHIELD
# The straps cross bare field under the bars and in every wide row gap, and their edges see the
# field between the columns, so metal1 on VSS lies under all of it: a band under each bar and wide
# gap from ring to ring, and a stripe between each pair of columns, each 0.3 um under the plates
# beside it. Metal2 carries the plates' lines and couples more to the straps, so it is not used.
# Each band meets the ring's metal3 through via1 and via2 at both ends, outward of the ring's via3.
set overlap 0.3
foreach row [list -1 {*}$wide 31] {
    set next [expr {$row + 1}]
    set low [expr {$row < 0 ? $bottom : $row_y($row) + $ring_half - $overlap}]
    set high [expr {$next > 31 ? $top : $row_y($next) - $ring_half + $overlap}]
    rect metal1 [expr {$left - $ring_half}] $low [expr {$right + $ring_half}] $high
    set y [expr {($row_y($row) + $row_y($next)) / 2.0}]
    foreach x [list [expr {$left - 0.45}] [expr {$right + 0.45}]] {
        cut via1 $x $y
        cut via2 $x $y
    }
}
for {set column -1} {$column < 32} {incr column} {
    set next [expr {$column + 1}]
    rect metal1 [expr {$column_x($column) + $ring_half - $overlap}] $bottom \
        [expr {$column_x($next) - $ring_half + $overlap}] $top
}

# DUMMY RING
# Both plates on VSS: one metal3 ring under the units and one metal4 ring over them, joined by a
# via3 in every gap.
foreach y [list $bottom $top] {
    rect metal3 [expr {$left - $ring_half}] [expr {$y - $ring_half}] [expr {$right + $ring_half}] [expr {$y + $ring_half}]
    hwire metal4 $y [expr {$left - $strap / 2.0}] [expr {$right + $strap / 2.0}] $strap
    for {set column -1} {$column <= 32} {incr column} {
        tile $column_x($column) $y RING
        if {$column < 32} {
            cut via3 [expr {($column_x($column) + $column_x([expr {$column + 1}])) / 2.0}] $y
        }
    }
}
foreach x [list $left $right] {
    rect metal3 [expr {$x - $ring_half}] [expr {$bottom - $ring_half}] [expr {$x + $ring_half}] [expr {$top + $ring_half}]
    vwire metal4 $x $bottom $top $strap
    for {set row 0} {$row < 32} {incr row} {
        tile $x $row_y($row) RING
        cut via3 $x [expr {($row_y($row) + $row_y([expr {$row + 1}])) / 2.0}]
    }
    cut via3 $x [expr {($row_y(-1) + $row_y(0)) / 2.0}]
}

# CHECKS
# LVS merges parallel units and allows 1% of size, so the count of each bit and its centroid are
# checked here.
set count {}
set sum_x {}
set sum_y {}
foreach unit_entry $units {
    lassign $unit_entry x y net
    dict incr count $net
    dict set sum_x $net [expr {[dict exists $sum_x $net] ? [dict get $sum_x $net] + $x : $x}]
    dict set sum_y $net [expr {[dict exists $sum_y $net] ? [dict get $sum_y $net] + $y : $y}]
}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set net BOT$bit
    if {![dict exists $count $net] || [dict get $count $net] != (1 << $bit)} {
        error "bit $bit has [expr {[dict exists $count $net] ? [dict get $count $net] : 0}] units, not [expr {1 << $bit}]"
    }
    if {$bit > 0} {
        set dx [expr {[dict get $sum_x $net] / [dict get $count $net]}]
        set dy [expr {[dict get $sum_y $net] / [dict get $count $net]}]
        if {hypot($dx, $dy) > $shared / 2.0} {
            error "bit $bit has its centroid at ([format %.3f $dx], [format %.3f $dy]) um, off the centre"
        }
    }
}
if {[dict get $count VSS] != 1} {error "the array has [dict get $count VSS] dummy units, not 1"}
if {[dict get $count RING] != 4 * 33} {error "the ring has [dict get $count RING] units, not 132"}

# BIT LINES
# One metal3 bus per bit under the ring, bit 9 on top. Every plate reaches its bus on a metal2 line
# down from its via2, and every driver on a metal2 line up from its drain.
set bus_width 0.5
set bus_pitch 1.0
foreach bit {9 8 7 6 5 4 3 2 1 0} index {0 1 2 3 4 5 6 7 8 9} {
    set bus_y(BOT$bit) [expr {$bottom - 2.6 - $index * $bus_pitch}]
}
foreach drop $drops {
    lassign $drop net x y
    if {$net eq "VSS"} {
        vwire metal2 $x $bottom $y 0.2
        cut via2 $x $bottom
        continue
    }
    vwire metal2 $x $bus_y($net) $y 0.2
    cut via2 $x $bus_y($net)
    lappend reach_x($net) $x
}

# DRIVER ROW
# From the buses down: the VREF rail over an n-tap, the pMOS aligned at the bottom of their
# diffusion, the gate channel, the nMOS aligned at the top, and the VSS rail over a p-tap.
set rail 1.0
set edge_left [expr {$left - $ring_half}]
set edge_right [expr {$right + $ring_half}]
set vref_top [expr {$bus_y(BOT0) - $bus_width / 2.0 - 1.0}]
set vref_bottom [expr {$vref_top - $rail}]
set p_bottom [expr {$vref_bottom - 0.3 - 4.0}]
set n_top [expr {$p_bottom - 2.6}]
set vss_top [expr {$n_top - 2.0 - 0.3}]
set vss_bottom [expr {$vss_top - $rail}]
set finger_pitch 1.2

proc tap_rail {kind y1 y2} {
    set x1 [expr {$::edge_left + 0.18}]
    set x2 [expr {$::edge_right - 0.18}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 [expr {$y1 + 0.25}] $x2 [expr {$y2 - 0.25}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.33}] [expr {$x2 - 0.04}] [expr {$y2 - 0.33}]
    rect metal1 $::edge_left $y1 $::edge_right $y2
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.12}] [expr {$y1 + 0.415}] \
        [expr {$x2 - 0.12}] [expr {$y2 - 0.415}]
    rect mcon [expr {$x1 + 0.17}] [expr {$y1 + 0.415}] [expr {$x2 - 0.17}] [expr {$y2 - 0.415}]
}

# One finger of the kit's generator, without guard ring, its diffusion centred on x and y.
proc finger {name model width x y gate} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l 0.15 nf 1 m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    set cell [instance list celldef $name]
    load $cell
    select top cell
    lassign [box values] cell_left cell_bottom
    select area ndiffc,pdiffc
    lassign [select bbox] x1 y1 x2 y2
    load cdac
    select cell $name
    move e [expr {[grid $x] - ($x1 + $x2) / 2 + $cell_left}]
    move n [expr {[grid $y] - ($y1 + $y2) / 2 + $cell_bottom}]
    select clear
}

tap_rail n $vref_bottom $vref_top
tap_rail p $vss_bottom $vss_top
rect nwell $edge_left [expr {$p_bottom - 1.1}] $edge_right [expr {$vref_top + 0.2}]

# Each driver sits left of its riser, which stands in a gap between two columns, three columns
# apart, so that no riser meets a plate's metal2 line.
set strip 0.22          ;# diffusion contact from the finger's centre
set gate_y(n) [expr {$n_top + 0.275}]
set gate_y(p) [expr {$p_bottom - 0.32}]
set port_y [expr {($gate_y(n) + $gate_y(p)) / 2.0}]
foreach {bit pmos nmos} $drivers index {0 1 2 3 4 5 6 7 8 9} {
    set column [expr {1 + 3 * $index}]
    set riser [expr {($column_x($column) + $column_x([expr {$column + 1}])) / 2.0}]
    set count [expr {max([lindex $pmos 0], [lindex $nmos 0])}]
    set first [expr {$riser - 0.9 - ($count - 1) * $finger_pitch}]
    foreach kind {p n} size [list $pmos $nmos] {
        lassign $size fingers width
        set last [expr {$first + ($fingers - 1) * $finger_pitch}]
        if {$kind eq "p"} {
            set y [expr {$p_bottom + $width / 2.0}]
            set drain_y [expr {$p_bottom + 0.21}]
        } else {
            set y [expr {$n_top - $width / 2.0}]
            set drain_y [expr {$n_top - 0.21}]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [expr {$first + $finger * $finger_pitch}]
            finger M[string toupper $kind]${bit}_$finger ${kind}fet_01v8 $width $x $y \
                [expr {$kind eq "p" ? "bottom" : "top"}]
            if {$kind eq "p"} {
                vwire metal1 [expr {$x - $strip}] [expr {$p_bottom + $width}] $vref_bottom 0.23
            } else {
                vwire metal1 [expr {$x - $strip}] $vss_top [expr {$n_top - $width}] 0.23
            }
            cut via1 [expr {$x + $strip}] $drain_y
        }
        hwire metal1 $gate_y($kind) [expr {$first - 0.145}] [expr {$last + 0.145}] 0.23
        hwire metal2 $drain_y [expr {$first + $strip}] $riser 0.32
    }
    vwire metal1 $first $gate_y(n) $gate_y(p) 0.26
    cut via1 $first $port_y
    cut via2 $first $port_y
    vwire metal3 $first $vss_bottom $port_y 0.3
    set port_x($bit) $first
    vwire metal2 $riser [expr {$n_top - 0.37}] $bus_y(BOT$bit) 0.28
    cut via2 $riser $bus_y(BOT$bit)
    lappend reach_x(BOT$bit) $riser
}

foreach net [array names bus_y] {
    set xs [lsort -real $reach_x($net)]
    hwire metal3 $bus_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $bus_width
}

# VSS TO THE RING
# A metal3 leg from the ring's corner down to the VSS rail, which it meets through via1 and via2.
vwire metal3 $left [expr {$vss_bottom + 0.1}] $bottom [expr {2 * $ring_half}]
foreach offset {-0.5 0 0.5} {
    cut via1 [expr {$left + $offset}] [expr {($vss_bottom + $vss_top) / 2.0}]
    cut via2 [expr {$left + $offset}] [expr {($vss_bottom + $vss_top) / 2.0}]
}

paint_cuts

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}
pin TOP metal4 -0.25 [expr {$bar_high - 0.25}] 0.25 [expr {$bar_high + 0.25}] 1
foreach bit {9 8 7 6 5 4 3 2 1 0} index {2 3 4 5 6 7 8 9 10 11} {
    pin D\[$bit\] metal3 [expr {$port_x($bit) - 0.15}] $vss_bottom [expr {$port_x($bit) + 0.15}] \
        [expr {$vss_bottom + 0.3}] $index
}
pin VREF metal1 $edge_left $vref_bottom $edge_right $vref_top 12
pin VSS metal1 $edge_left $vss_bottom $edge_right $vss_top 13

# INNER NET NAMES
foreach net [array names bus_y] {
    set x [lindex [lsort -real $reach_x($net)] 0]
    box values [grid $x] [grid $bus_y($net)] [grid $x] [grid $bus_y($net)]
    label $net c metal3
}

# OUTPUT
file mkdir $out
select top cell
set width [expr {$edge_right - $edge_left}]
set height [expr {$top + $ring_half - $vss_bottom}]
puts "cdac: [format %.2f $width] um x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
gds write [file join $out cdac.gds]
quit -noprompt
