set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]

# DEVICE SIZES
# W and L in um, as in the schematic (xschem/comparator.sch).
set sizes {
    MT1 nfet_01v8     16 0.15
    M1  nfet_01v8_lvt 12 0.75
    M2  nfet_01v8_lvt 12 0.75
    MS1 nfet_01v8     4 0.3
    MS2 nfet_01v8     4 0.3
    MP1 pfet_01v8     1 0.15
    MP2 pfet_01v8     1 0.15
    MC1 pfet_01v8_lvt 6 0.5
    MC2 pfet_01v8_lvt 6 0.5
    MIP pfet_01v8     2 0.15
    MIN nfet_01v8     1 0.15
    MT2 pfet_01v8     2 0.15
    MR1 nfet_01v8_lvt 2 0.15
    MR2 nfet_01v8_lvt 2 0.15
    ML1 pfet_01v8     1 0.15
    ML2 pfet_01v8     1 0.15
    ML3 nfet_01v8     1 0.15
    ML4 nfet_01v8     1 0.15
    MQ1 pfet_01v8     2 0.15
    MQ2 pfet_01v8     2 0.15
    MQ3 nfet_01v8     1 0.15
    MQ4 nfet_01v8     1 0.15
    MB1 pfet_01v8     2 0.15
    MB2 pfet_01v8     2 0.15
    MB3 nfet_01v8     1 0.15
    MB4 nfet_01v8     1 0.15
}

# The input pair is a cross-quad: each device is split into two halves of W/2, M1A and M2A in the
# lower row and M2B and M1B above them, so that both devices share one centroid and each has one
# half on either side of the axis. Every half is two fingers with its drain in the middle, so each
# carries its current both ways, and both rows end in dummies the size of one finger. The other
# halved devices stand side by side, so that every row is a mirror image about x = 0.
set halved {M1 M2 MIP MT2 MIN}

foreach {name model width length} $sizes {
    set size($name) [list $model $width $length]
}
foreach name $halved {
    lassign $size($name) model width length
    foreach half {A B} {
        set size($name$half) [list $model [expr {$width / 2.0}] $length]
    }
}
# Fingers a device, one unless listed. The tail and the pair have gate contacts at both ends, both
# tied to the gate's net. Below 0.26 um the kit's generator puts the contacts of neighbouring
# fingers at opposite ends, and this keeps every finger connected.
array set fingers {MT1 8 M1A 2 M1B 2 M2A 2 M2B 2}
array set sides {MT1 both M1A both M1B both M2A both M2B both}

lassign $size(M1A) model width length
foreach name {DL1 DR1 DL2 DR2} {
    set size($name) [list $model [expr {$width / $fingers(M1A)}] $length]
}

# PLACEMENT
# Device centres along x (um), one row a line from the bottom, and the side that faces the row's
# gate channel. In the pair rows a finger's contact pitch is L + 0.29 um and diffusions stand
# 0.7 um apart.
set contact_pitch [expr {[lindex $size(M1) 2] + 0.29}]
set pair_half [expr {$fingers(M1A) * $contact_pitch / 2.0 + 0.145}]
set inner [expr {0.35 + $pair_half}]
set outer [expr {$inner + $pair_half + 0.7 + $contact_pitch / 2.0 + 0.145}]
set rows [list \
    tail   top    {MS1 -3.0 MT1 0 MS2 3.0} \
    lower  bottom [list DL1 -$outer M1A -$inner M2A $inner DR1 $outer] \
    upper  bottom [list DL2 -$outer M2B -$inner M1B $inner DR2 $outer] \
    load   bottom {MIPA -4.45 MP1 -3.4 MC2 -2.2 MC1 2.2 MP2 3.4 MIPB 4.45} \
    latch  top    {MQ2 -4.7 MQ1 -3.65 ML2 -2.6 MT2A -0.5 MT2B 0.5 ML1 2.6 MB1 3.65 MB2 4.7} \
    reset  bottom {MQ4 -4.7 MQ3 -3.65 ML4 -2.6 MR2 -1.55 MINA -0.5 MINB 0.5 MR1 1.55 ML3 2.6
                   MB3 3.65 MB4 4.7}]

# Vertical metal3 lines (um) in mirror pairs, each used over part of the height. VSS stands on the
# pair's side taps, at least 0.64 um outside the dummies and 0.6 um outside Q and QB.
set landing [expr {$outer + $contact_pitch / 2.0}]
set vss [expr {max($landing + 0.64, 5.6)}]
foreach {left right offset} [list FP FN 2.2 INNL INPR $inner INP INN 2.85 \
        SN1 SN2 3.5 VSSL VSSR $vss CKCOL CKCOR [expr {$vss + 0.74}] CKCL CKCR 0.7 ON OP 3.1 \
        Q QB 4.92] {
    set column($left) [expr {-$offset}]
    set column($right) $offset
}
set column(CKB) 0
set edge [expr {$column(CKCOR) + 0.5}]   ;# half width of the rails and the well
set rail 1.0            ;# rail height
set clear 0.3           ;# rail to diffusion
set pitch 0.5           ;# metal2 track pitch
set reach 0.45          ;# gate contact to its first track

# GEOMETRY HELPERS
# Units are um; Magic's internal grid is 5 nm.
proc grid {value} {expr {int(round($value * 200))}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias are painted last, so that no metal painted later covers a cut.
set cuts {}
proc via1 {x y} {lappend ::cuts [list via1 $x $y]}
proc via2 {x y} {lappend ::cuts [list via2 $x $y]}
proc stack {x y} {via1 $x $y; via2 $x $y}

proc paint_cuts {} {
    foreach cut $::cuts {
        lassign $cut kind x y
        if {$kind eq "via1"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
}

# DEVICES
# Each device is the kit's generator cell with one finger and no guard ring, placed by the centre
# of its diffusion. The source and drain contacts lie 0.145 um outside the gate, and the gate
# contact lies 0.275 um (nMOS) or 0.32 um (pMOS) beyond the diffusion.

proc place {name x y gate} {
    global size device fingers sides
    lassign $size($name) model width length
    set count [expr {[info exists fingers($name)] ? $fingers($name) : 1}]
    if {[info exists sides($name)]} {set gate $sides($name)}
    set finger [expr {$width / $count}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $length nf $count m 1 guard 0 \
        topc [expr {$gate in {top both}}] botc [expr {$gate in {bottom both}}]
    set cell [instance list celldef $name]
    load $cell
    select top cell
    lassign [box values] left bottom
    select area ndiffc,pdiffc
    lassign [select bbox] x1 y1 x2 y2
    load comparator
    select cell $name
    move e [expr {[grid $x] - ($x1 + $x2) / 2 + $left}]
    move n [expr {[grid $y] - ($y1 + $y2) / 2 + $bottom}]
    select clear
    set pitch [expr {(($x2 - $x1) / 200.0 - 0.17) / $count}]
    set device($name) [list $x $y $finger $length [string index $model 0] $gate $count $pitch]
}

proc place_row {row y} {
    foreach {name gate devices} $::rows {
        if {$name ne $row} continue
        foreach {device x} $devices {place $device $x $y $gate}
    }
}

proc widest {row} {
    set widest 0
    foreach {name gate devices} $::rows {
        if {$name ne $row} continue
        foreach {device x} $devices {
            set count [expr {[info exists ::fingers($device)] ? $::fingers($device) : 1}]
            set widest [expr {max($widest, [lindex $::size($device) 1] / $count)}]
        }
    }
    return $widest
}

proc highest_gate {row} {
    set highest -1e9
    foreach {name gate devices} $::rows {
        if {$name ne $row} continue
        foreach {device x} $devices {set highest [expr {max($highest, [gate $device])}]}
    }
    return $highest
}

proc xof {name} {lindex $::device($name) 0}
proc top {name} {lassign $::device($name) x y width; expr {$y + $width / 2.0}}
proc bottom {name} {lassign $::device($name) x y width; expr {$y - $width / 2.0}}

# A strip is L, M or R (the outer ones and the middle one) or a number from the left, from 0.
proc strip {name side} {
    lassign $::device($name) x y width length kind gate count pitch
    set index [string map [list L 0 M [expr {$count / 2}] R $count] $side]
    expr {$x + ($index - $count / 2.0) * $pitch}
}

proc gate {name {end ""}} {
    lassign $::device($name) x y width length kind side
    if {$end ne ""} {set side $end}
    set offset [expr {$width / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    expr {$side eq "top" ? $y + $offset : $y - $offset}
}

# The gate contacts of a device in fingers, joined along metal1.
proc gate_bar {name {end ""}} {
    hwire metal1 [gate $name $end] [strip $name L] [strip $name R] 0.23
}

# Terminal to a metal2 track: a strip through a via where it crosses the track, or carried on
# metal1 past its diffusion first, and a gate through a metal1 stub.
proc tap_strip {name side y} {
    if {$y > [top $name] - 0.16} {
        vwire metal1 [strip $name $side] [top $name] $y
    }
    via1 [strip $name $side] $y
}

proc stub {name y} {
    vwire metal1 [xof $name] [gate $name] $y
    via1 [xof $name] $y
}

# A gate to the metal3 column over it, moved along a metal1 stub where the vias would crowd the
# device's strips.
proc lift {name net offset} {
    set y [expr {[gate $name] + $offset}]
    vwire metal1 [xof $name] [gate $name] $y
    stack $::column($net) $y
}

proc to_rail {name side y} {
    vwire metal1 [strip $name $side] [expr {$y > [top $name] ? [top $name] : [bottom $name]}] $y
}

# Track along y from x1 to x2, with its strips, gates and columns.
proc track {y x1 x2 args} {
    hwire metal2 $y $x1 $x2
    foreach {kind what} $args {
        switch $kind {
            strip {tap_strip {*}$what $y}
            gate {stub $what $y}
            pad {via1 [xof $what] $y}
            column {via2 $::column($what) $y}
        }
    }
}

# TAPS
# A rail is a metal1 strip over a tap diffusion of the same length.
proc tap_rail {kind y} {
    set x [expr {$::edge - 0.18}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] -$x [expr {$y + 0.25}] $x [expr {$y + 0.75}]
    rect locali [expr {-$x + 0.04}] [expr {$y + 0.33}] [expr {$x - 0.04}] [expr {$y + 0.67}]
    rect metal1 -$::edge $y $::edge [expr {$y + $::rail}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {-$x + 0.12}] [expr {$y + 0.415}] \
        [expr {$x - 0.12}] [expr {$y + 0.585}]
    rect mcon [expr {-$x + 0.17}] [expr {$y + 0.415}] [expr {$x - 0.17}] [expr {$y + 0.585}]
}

# A substrate tap along y, with a metal1 strip over it.
proc tap_column {x y1 y2} {
    rect psd [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.17}] [expr {$x + 0.085}] [expr {$y2 - 0.17}]
}

# START
drc off
snap internal
load comparator

# ROWS AND CHANNELS
# From the bottom: VSS rail, tail and switches, channel A, the two pair rows, channel B, precharge
# and control pair, VDDA rail, second-stage and NOR pMOS, channel C, reset and NOR nMOS, VSS rail.
set y(vss_bottom) 0
set tail_finger [expr {[lindex $size(MT1) 1] / $fingers(MT1)}]
set y(tail) [expr {$rail + $clear + max([widest tail], $tail_finger + 1.75) / 2.0}]   ;# room for the CKC bar under the tail
place_row tail $y(tail)

set y(ckc_a) [expr {[highest_gate tail] + 0.2 + $pitch}]
set y(in_a) [expr {$y(ckc_a) + $pitch}]

set half [expr {[lindex $size(M1A) 1] / $fingers(M1A)}]
set y(lower) [expr {$y(in_a) + $reach + $half / 2.0 + 0.275}]
place_row lower $y(lower)
set y(upper) [expr {$y(lower) + $half + 1.3}]
place_row upper $y(upper)

set y(ckc_b) [expr {$y(upper) + $half / 2.0 + 1.0}]
set y(load) [expr {$y(ckc_b) + $pitch + [widest load] / 2.0 + 0.32}]
place_row load $y(load)

set y(vdda) [expr {$y(load) + [widest load] / 2.0 + $clear}]
set y(latch) [expr {$y(vdda) + $rail + $clear + [widest latch] / 2.0}]
place_row latch $y(latch)

set y(ckb_c) [expr {[highest_gate latch] + $reach}]
set y(q_c) [expr {$y(ckb_c) + $pitch}]
set y(op_c) [expr {$y(q_c) + $pitch}]
set y(on_c) [expr {$y(op_c) + $pitch}]
set y(qb_c) [expr {$y(on_c) + $pitch}]
set y(top_c) [expr {$y(qb_c) + $pitch}]
set y(reset) [expr {$y(top_c) + $reach + [widest reset] / 2.0 + 0.275}]
place_row reset $y(reset)
set y(vss_top) [expr {$y(reset) + [widest reset] / 2.0 + $clear}]
set y(top) [expr {$y(vss_top) + $rail}]

# RAILS AND WELL
tap_rail p $y(vss_bottom)
tap_rail n $y(vdda)
tap_rail p $y(vss_top)
foreach name {vss_bottom vdda vss_top} {set middle($name) [expr {$y($name) + $rail / 2.0}]}

set well_bottom $y(vdda)
set well_top $y(vdda)
foreach {row gate devices} $rows {
    if {$row ni {load latch}} continue
    foreach {name x} $devices {
        select cell $name
        lassign [box values] left lower right upper
        set well_bottom [expr {min($well_bottom, $lower / 200.0)}]
        set well_top [expr {max($well_top, $upper / 200.0)}]
    }
}
select clear
rect nwell -$edge $well_bottom $edge $well_top

# MIRROR NETS THAT CROSS
# Magic couples a wire to the nearest wire of its own layer up to 8 um away, so two mirror nets
# that cross cannot just take neighbouring tracks. A crossing track must see the same neighbours
# as its mirror: both lie between tracks of one net on either side, over a row that looks the
# same at both heights, and every column that meets them runs on past both.

# INPUTS
# Each input reaches its lower half in channel A and its upper half through a column on the other
# side. The two cross over the VSS rail, under a VSS track and away from every other signal.
track 0.25 $column(INNL) $column(INN) column INNL column INN
track 0.75 $column(INP) $column(INPR) column INP column INPR
track 1.25 $column(VSSL) $column(VSSR) column VSSL column VSSR

# TAIL AND SWITCHES
# The tail's sources reach VSS through the side columns, because its gate bars close both ends.
set tail_drains {}
set tail_sources {}
for {set index 0} {$index <= $fingers(MT1)} {incr index} {
    lappend [expr {$index % 2 ? "tail_drains" : "tail_sources"}] strip [list MT1 $index]
}
track $y(tail) [strip MS1 R] [strip MS2 L] strip {MS1 R} strip {MS2 L} {*}$tail_drains
track [expr {$y(tail) - 0.5}] $column(VSSL) $column(VSSR) {*}$tail_sources column VSSL column VSSR
track $y(tail) $column(SN1) [strip MS1 L] strip {MS1 L} column SN1
track $y(tail) [strip MS2 R] $column(SN2) strip {MS2 R} column SN2
foreach end {top bottom} {gate_bar MT1 $end}
hwire metal1 [gate MT1 bottom] -2.25 2.25 0.23
foreach x {-2.25 2.25} {via1 $x [gate MT1 bottom]}
track [gate MT1 bottom] $column(CKCOL) $column(CKCOR) column CKCOL column CKCOR

# CHANNEL A
foreach name {MS1 MS2} net {FP FN} {
    track [expr {[gate $name] + 0.2}] [xof $name] $column($net) gate $name column $net
}
foreach x {-1.2 1.2} {
    vwire metal1 $x [gate MT1 top] $y(ckc_a)
    via1 $x $y(ckc_a)
}
track $y(ckc_a) $column(CKCOL) $column(CKCOR) column CKCOL column CKCOR
# Each lower half's far gate bar reaches its input column on metal2, over the dummy, and each upper
# half's its lifted column.
foreach name {M1A M2A M2B M1B} {
    foreach end {top bottom} {gate_bar $name $end}
}
foreach name {M1A M2A} net {INP INN} side {L R} {
    set x [strip $name $side]
    set height [expr {[gate $name top] + 0.2}]
    vwire metal1 $x [gate $name top] $height
    track $height $column($net) $x column $net
    via1 $x $height
}
foreach name {M2B M1B} net {INNL INPR} {
    vwire metal1 [xof $name] [gate $name top] [expr {[gate $name top] + 0.2}]
    stack $column($net) [expr {[gate $name top] + 0.2}]
}
track $y(in_a) $column(INP) [xof M1A] gate M1A column INP
track $y(in_a) [xof M2A] $column(INN) gate M2A column INN

# INPUT PAIR
# The drains cross to the far column over the lower row and the sources over the upper one, each
# pair of crossing tracks between two VSS tracks tied to the dummies.
foreach offset {-0.75 0.75} {
    foreach row {lower upper} left {DL1 DL2} right {DR1 DR2} {
        track [expr {$y($row) + $offset}] [expr {[strip $left L] - 0.1}] \
            [expr {[strip $right R] + 0.1}] strip [list $left R] strip [list $right L]
    }
}
track [expr {$y(lower) - 0.25}] [strip M1A M] $column(FN) strip {M1A M} column FN
track [expr {$y(lower) + 0.25}] $column(FP) [strip M2A M] strip {M2A M} column FP
track [expr {$y(lower) - 1.25}] $column(SN1) [strip M1A R] strip {M1A L} strip {M1A R} column SN1
track [expr {$y(lower) - 1.25}] [strip M2A L] $column(SN2) strip {M2A L} strip {M2A R} column SN2

track [expr {$y(upper) - 0.25}] $column(SN1) [strip M1B R] strip {M1B L} strip {M1B R} column SN1
track [expr {$y(upper) + 0.25}] [strip M2B L] $column(SN2) strip {M2B L} strip {M2B R} column SN2
track [expr {$y(upper) - 1.25}] $column(FP) [strip M2B M] strip {M2B M} column FP
track [expr {$y(upper) - 1.25}] [strip M1B M] $column(FN) strip {M1B M} column FN
foreach name {M2B M1B} net {INNL INPR} {lift $name $net -0.2}

# DUMMIES AND SIDE TAPS
# Gate, drain and source are tied to the outer strip, and that to a substrate tap beside it, which
# keeps the pair within the kit's latch-up distance of a tap however tall it is drawn.
foreach name {DL1 DR1 DL2 DR2} side {L R L R} other {R L R L} net {VSSL VSSR VSSL VSSR} {
    set sign [expr {$side eq "L" ? -1 : 1}]
    set outer [strip $name $side]
    set inner [strip $name $other]
    rect metal1 [expr {$outer + $sign * 0.115}] [expr {[top $name] - 0.3}] \
        [expr {$inner - $sign * 0.115}] [expr {[top $name] + 0.3}]
    rect metal1 [expr {$outer + $sign * 0.115}] [expr {[gate $name] - 0.115}] \
        [xof $name] [expr {[gate $name] + 0.115}]
    rect metal1 [expr {$outer + $sign * 0.115}] [expr {[gate $name] - 0.115}] \
        [expr {$outer - $sign * 0.115}] [expr {[bottom $name] + 0.4}]
    tap_column $column($net) [bottom $name] [top $name]
    hwire metal1 [lindex $device($name) 1] $outer $column($net) 0.3
    stack $column($net) [lindex $device($name) 1]
}

# CHANNEL B
track $y(ckc_b) $column(CKCOL) $column(CKCOR) gate MIPA gate MP1 gate MP2 gate MIPB \
    column CKCOL column CKCOR column CKCL column CKCR
foreach name {MC2 MC1} net {FP FN} {lift $name $net 0}

# PRECHARGE, CONTROL PAIR AND CLOCK INVERTER PMOS
# The drains cross to the far column on either side of the CKB track, between two VDDA tracks.
# The clock inverter stands at the ends, away from both.
foreach {name side} {MIPA L MP1 L MC2 R MC1 L MP2 R MIPB R} {to_rail $name $side $middle(vdda)}
hwire metal1 $y(load) [strip MP1 R] [strip MC2 L] 0.23
hwire metal1 $y(load) [strip MC1 R] [strip MP2 L] 0.23
track $y(load) [strip MIPA R] [strip MIPB L] strip {MIPA R} strip {MIPB L} column CKB
track [expr {$y(load) - $pitch}] [strip MC2 L] $column(FN) strip {MC2 L} column FN
track [expr {$y(load) + $pitch}] $column(FP) [strip MC1 R] strip {MC1 R} column FP
foreach offset {-1.5 1.5} {
    track [expr {$y(load) + $offset}] [expr {[strip MC2 L] - 0.3}] [expr {[strip MC1 R] + 0.3}] \
        strip {MC2 R} strip {MC1 L}
}

# SECOND STAGE AND NOR PMOS
foreach {name side} {MQ1 R MT2A R MT2B L MB1 L} {to_rail $name $side $middle(vdda)}
hwire metal1 $y(latch) [strip MQ2 R] [strip MQ1 L] 0.23
hwire metal1 $y(latch) [strip MB1 R] [strip MB2 L] 0.23
track $y(latch) [strip ML2 R] [strip ML1 L] \
    strip {ML2 R} strip {MT2A L} strip {MT2B R} strip {ML1 L}
track $y(latch) [strip ML2 L] $column(ON) strip {ML2 L} column ON
track $y(latch) [strip ML1 R] $column(OP) strip {ML1 R} column OP
stack [strip MQ2 L] $y(latch)
stack [strip MB2 R] $y(latch)

# CHANNEL C
# Devices that share a gate net in the two rows share one metal1 line. OP and ON cross between Q
# and QB, which hold still while FN and FP fall.
foreach {upper lower} {MQ2 MQ4 MQ1 MQ3 ML2 ML4 ML1 ML3 MB1 MB3 MB2 MB4} {
    vwire metal1 [xof $upper] [gate $upper] [gate $lower]
}
track $y(ckb_c) [xof MT2A] [xof MT2B] gate MT2A gate MT2B column CKB
track $y(q_c) $column(Q) [xof MB2] pad MB2 column Q
track $y(op_c) [xof ML2] [xof MB1] pad ML2 pad MB1 column OP
track $y(on_c) [xof MQ1] [xof ML1] pad MQ1 pad ML1 column ON
track $y(qb_c) [xof MQ2] $column(QB) pad MQ2 column QB
track $y(top_c) $column(CKCL) $column(CKCR) gate MINA gate MINB column CKCL column CKCR
track $y(top_c) [xof MR2] $column(FP) gate MR2 column FP
track $y(top_c) [xof MR1] $column(FN) gate MR1 column FN

# RESET, LATCH AND NOR NMOS
foreach {name side} {MQ4 R MQ3 R ML4 R MR2 R MINA L MINB R MR1 L ML3 L MB3 L MB4 L} {
    to_rail $name $side $middle(vss_top)
}
track $y(reset) [strip MINA R] [strip MINB L] strip {MINA R} strip {MINB L} column CKB
track $y(reset) $column(ON) [strip MR2 L] strip {ML4 L} strip {MR2 L} column ON
track $y(reset) [strip MR1 R] $column(OP) strip {MR1 R} strip {ML3 R} column OP
track $y(reset) [strip MQ4 L] [strip MQ3 L] strip {MQ3 L}
track $y(reset) [strip MB3 R] [strip MB4 R] strip {MB3 R}
stack [strip MQ4 L] $y(reset)
stack [strip MB4 R] $y(reset)

# COLUMNS
foreach {net from to} [list \
        CKCOL 0 $y(ckc_b) \
        CKCOR 0 $y(ckc_b) \
        INP 0 [expr {[gate M1A top] + 0.2}] \
        INN 0 [expr {[gate M2A top] + 0.2}] \
        INPR 0.25 [expr {[gate M1B top] + 0.2}] \
        INNL 0.25 [expr {[gate M2B top] + 0.2}] \
        SN1 $y(tail) [expr {$y(upper) + 0.75}] \
        SN2 $y(tail) [expr {$y(upper) + 0.75}] \
        FP [expr {[gate MS1] + 0.2}] $y(top_c) \
        FN [expr {[gate MS2] + 0.2}] $y(top_c) \
        CKCL $y(ckc_b) $y(top_c) \
        CKCR $y(ckc_b) $y(top_c) \
        CKB [expr {$y(load) - 2}] $y(reset) \
        ON $y(latch) $y(reset) \
        OP $y(latch) $y(reset) \
        Q $y(latch) $y(top) \
        QB $y(latch) $y(top) \
        VSSL $middle(vss_bottom) $middle(vss_top) \
        VSSR $middle(vss_bottom) $middle(vss_top)] {
    vwire metal3 $column($net) $from $to 0.3
}
foreach net {VSSL VSSR} {
    stack $column($net) $middle(vss_bottom)
    stack $column($net) $middle(vss_top)
}

paint_cuts

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}
foreach {name line index} {INP INP 1 INN INN 2 CKC CKCOL 3} {
    pin $name metal3 [expr {$column($line) - 0.15}] 0 [expr {$column($line) + 0.15}] 0.3 $index
}
foreach {name index} {Q 4 QB 5} {
    pin $name metal3 [expr {$column($name) - 0.15}] [expr {$y(top) - 0.3}] \
        [expr {$column($name) + 0.15}] $y(top) $index
}
pin VDDA metal1 -$edge $y(vdda) $edge [expr {$y(vdda) + $rail}] 6
pin VSS metal1 -$edge $y(vss_bottom) $edge [expr {$y(vss_bottom) + $rail}] 7

# INNER NET NAMES
# The schematic's names, so that the extracted netlist and probes use them.
foreach {name layer x height} [list \
        FN metal3 $column(FN) $y(ckc_b) \
        FP metal3 $column(FP) $y(ckc_b) \
        SN1 metal3 $column(SN1) $y(tail) \
        SN2 metal3 $column(SN2) $y(tail) \
        TAIL metal2 0 $y(tail) \
        CKB metal3 $column(CKB) $y(ckb_c) \
        TAIL2 metal2 0 $y(latch) \
        OP metal3 $column(OP) $y(op_c) \
        ON metal3 $column(ON) $y(on_c) \
        QM metal1 [expr {([strip MQ2 R] + [strip MQ1 L]) / 2}] $y(latch) \
        QBM metal1 [expr {([strip MB1 R] + [strip MB2 L]) / 2}] $y(latch)] {
    box values [grid $x] [grid $height] [grid $x] [grid $height]
    label $name c $layer
}

# OUTPUT
file mkdir $out
select top cell
puts "comparator: [format %.3f [expr {2 * $edge}]] um x [format %.3f $y(top)] um"
gds write [file join $out comparator.gds]
quit -noprompt
