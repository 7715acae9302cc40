# VCO core layout

# Sizes in um, the same as in cells/vco_core.spice (checked below)
array set size {
    pair_w      18
    pair_l      0.13
    pair_ng     8
    master_w    6
    master_l    0.25
    reference_w 6
    replica_w   12.2
    replica_ng  2
    sense_w     2
    sense_l     0.5
    sink_w      32
    sink_ng     4
    line_w      230
    line_ng     20
    line_l      0.2
    decap_w     32
    decap_l     4
    decap_ng    4
    unit_w      24
    unit_l      0.2
    unit_ng     2
    invp_w      0.6
    invn_w      0.4
    switch_l    0.13
    passn_w     {3 3 6 24 32}
    passn_ng    {1 1 1 6 8}
    passp_w     {3 3 6 12 16}
    passp_ng    {1 1 1 3 4}
    off_w       {1 1 1 2 4}
    delayp_w    0.6
    delayn_w    0.15
    delayn_l    {2 2 2 2 0.8}
    varshort_w  5.2
    varshort_l  0.15
    varshort_ng 4
    varlong_w   9
    varlong_l   0.18
    varlong_ng  4
    varlongest_w  18
    varlongest_l  0.25
    varlongest_ng 9
    bandcap_w   2
    bandcap_l   {2.2 4 8.2}
    bandsw_w    {3.4 6.8 13.6}
    bandsw_l    0.13
    bandsw_ng   {2 4 8}
    bandup_w    0.15
    bandup_l    1
}

# Tail DAC order, one bit per unit, bit 0 in the middle
set dac_order {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}

# Drawing choices in um
set dummies    1      ;# dummy fingers at each end of the pair and the DAC row
set signal_w   0.3    ;# signal tracks and risers
set power_w    0.6    ;# supply and tail tracks
set track_gap  0.3
set device_gap 0.7
set well_space 1.8    ;# NWell to NWell of another net (NW.b1)
set trunk_w    2.4    ;# TopMetal1 tank trunk
set rail_w     0.5    ;# pair gate rails, Metal2 and Metal3
set band_gap   0.55   ;# pair's tank bands from its tail band's centre
set end_h      1.6    ;# via array at each end of the pair, from the pair's centre
set var_gap    0.7    ;# between the varactor rows, whose wells share vctrl
set var_guard  1.2    ;# varactor core to its ring; nearer, the ring adds 1 fF of tank to vctrl
set tap_in     0.25   ;# varactor gate tap from the gate bar's centre towards the strips
set tap_out    0.9    ;# and towards the ring, for three rows of vias
set bar_h      2.0    ;# TopMetal1 bar under the band caps
set bar_clear  0.5    ;# bar to the caps' bottom plates
set cap_margin 0.6    ;# bottom plate beyond the MIM, the kit's MIM.c
set cap_gap    0.6
set cap_order  {0 1 2} ;# band caps from the middle outwards
set tm1_min    1.64   ;# TopMetal1 width, TM1.a
set swnode_w   1.0    ;# band switch node track
set tab_w      2.0    ;# Metal5 tab from a band cap's bottom plate
set spine_w    1.2    ;# vdd and vss risers at the sides
set pad_len    0.74   ;# Metal2 pad on a strip, 0.2 um wide: the least for M2.d

set schematic cells/vco_core.spice
set gds_out   build/layout/vco_core.gds

namespace path {::tcl::mathop ::tcl::mathfunc}

# Check the schematic against the size table
proc number {text} {
    set scale [dict create f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3]
    if {[regexp {^([0-9.eE+-]+)([fpnum]?)$} $text all value unit]} {
        if {$unit eq ""} {return [* $value 1e6]}
        return [* $value [dict get $scale $unit]]
    }
    error "cannot read the value $text"
}

proc expect {name w l {ng 1}} {
    global expected
    dict set expected $name [list $w $l $ng]
}

foreach side {p n} {
    expect xvarshort$side $size(varshort_w) $size(varshort_l) $size(varshort_ng)
    expect xvarlong$side $size(varlong_w) $size(varlong_l) $size(varlong_ng)
    expect xvarlongest$side $size(varlongest_w) $size(varlongest_l) $size(varlongest_ng)
    foreach bit {0 1 2} {
        expect xbandcap$side$bit $size(bandcap_w) [lindex $size(bandcap_l) $bit]
        expect xbandsw$side$bit [lindex $size(bandsw_w) $bit] $size(bandsw_l) [lindex $size(bandsw_ng) $bit]
        expect xbandup$side$bit $size(bandup_w) $size(bandup_l)
    }
}
expect xpairp $size(pair_w) $size(pair_l) $size(pair_ng)
expect xpairn $size(pair_w) $size(pair_l) $size(pair_ng)
expect xmaster $size(master_w) $size(master_l)
expect xreference $size(reference_w) $size(master_l)
expect xreplica $size(replica_w) $size(line_l) $size(replica_ng)
expect xsensediode $size(sense_w) $size(sense_l)
expect xsensemirror $size(sense_w) $size(sense_l)
expect xsink $size(sink_w) $size(sense_l) $size(sink_ng)
expect xdacmaster $size(line_w) $size(line_l) $size(line_ng)
expect xmasterdecap $size(decap_w) $size(decap_l) $size(decap_ng)
# Each DAC bit is one device of 2^bit units in the schematic, drawn as that many units of unit_ng fingers
for {set bit 0} {$bit < 5} {incr bit} {
    expect xunit$bit [* $size(unit_w) [<< 1 $bit]] $size(unit_l) [* $size(unit_ng) [<< 1 $bit]]
    expect xinvp$bit $size(invp_w) $size(switch_l)
    expect xinvn$bit $size(invn_w) $size(switch_l)
    expect xdelayp$bit $size(delayp_w) $size(switch_l)
    expect xdelayn$bit $size(delayn_w) [lindex $size(delayn_l) $bit]
    expect xpassn$bit [lindex $size(passn_w) $bit] $size(switch_l) [lindex $size(passn_ng) $bit]
    expect xpassp$bit [lindex $size(passp_w) $bit] $size(switch_l) [lindex $size(passp_ng) $bit]
    expect xoff$bit [lindex $size(off_w) $bit] $size(switch_l)
}

puts "vco_core: checking $schematic against the size table"
set found [dict create]
set channel [open $schematic]
foreach line [split [read $channel] \n] {
    if {![regexp -nocase {^x(\S+)} $line all]} {continue}
    set name [string tolower [lindex $line 0]]
    set params [dict create ng 1]
    foreach word [lrange $line 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word all key value]} {dict set params $key $value}
    }
    if {![dict exists $expected $name]} {error "schematic instance $name is not drawn"}
    lassign [dict get $expected $name] w l ng
    set drawn [list [number [dict get $params w]] [number [dict get $params l]] [dict get $params ng]]
    foreach want [list $w $l $ng] have $drawn {
        if {abs($want - $have) > 1e-6} {error "$name: schematic has w l ng $drawn, the table $w $l $ng"}
    }
    dict set found $name 1
}
close $channel
foreach name [dict keys $expected] {
    if {![dict exists $found $name]} {error "table instance $name is missing from the schematic"}
}
if {$size(pair_ng) % 2} {error "the pair's interdigitation needs an even pair_ng"}
if {[llength $dac_order] != 31} {error "dac_order needs 31 units"}

# Drawing helpers
proc snap {value} {return [/ [round [* $value 200.0]] 200.0]}

proc setbox {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc rect {layer x1 y1 x2 y2} {
    setbox [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $layer
}

proc hwire {layer y x1 x2 w} {rect $layer $x1 [- $y [/ $w 2.0]] $x2 [+ $y [/ $w 2.0]]}
proc vwire {layer x y1 y2 w} {rect $layer [- $x [/ $w 2.0]] $y1 [+ $x [/ $w 2.0]] $y2}

# Draw one via of minimum size with the kit's via procedure
proc via {level x y {direction horz}} {
    set half [expr {$level == 5 ? 0.31 : 0.1}]
    setbox [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    kit_via $level $direction
}

# The kit's via procedures measure the box in internal units
proc kit_via {level {direction horz}} {
    units internal
    if {$level == 1} {
        sg13g2::via1_draw $direction
    } else {
        sg13g2::via${level}_draw
    }
    units microns
}

# Fill a rectangle with via arrays from one metal up to another
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.35 : 0.05}]
        rect via$level [+ $x1 $inset] [+ $y1 $inset] [- $x2 $inset] [- $y2 $inset]
    }
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
}

# Join Metal3 up to the TopMetal1 trunk at x over y1 to y2, the TopVia1 row kept back from a trunk end at y1
proc trunk_via {x y1 y2 end} {
    global half
    stack [- $x $half] $y1 [+ $x $half] $y2 3 5
    rect via5 [- $x $half -0.35] [+ $y1 $end] [+ $x $half -0.35] $y2
    rect m6 [- $x $half] $y1 [+ $x $half] $y2
}

proc pin {net layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# Make a kit device once and measure it in its own coordinates
proc make {type args} {
    global made top
    set key "$type $args"
    if {[dict exists $made $key]} {return [dict get $made $key]}
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    select top cell
    set shape [dict create def $def bbox [box values]]
    foreach {part names} {strip0 {D0 D} strip1 {S1 S} gate {G0 G} ring {B}} {
        dict set shape $part {0 0}
        foreach name $names {
            box values 1000 1000 1000 1000
            catch {findlabel $name}
            lassign [box values] x y
            if {$x < 999} {dict set shape $part [list $x $y]; break}
        }
    }
    load $top
    dict set made $key $shape
    return $shape
}

# Place a device with its origin at x y and give its geometry in the cell
proc put {name shape x y} {
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    setbox [+ $x $bx1] [+ $y $by1] [+ $x $bx1] [+ $y $by1]
    getcell [dict get $shape def]
    identify $name

    # Move it to the measured box, since getcell aligns a smaller one
    select cell $name
    move to [snap [+ $x $bx1]]um [snap [+ $y $by1]]um
    select clear
    lassign [dict get $shape strip0] s0x s0y
    set geometry [dict create name $name \
        x0 [+ $x $s0x] dx [- [lindex [dict get $shape strip1] 0] $s0x] \
        ysd [+ $y $s0y] \
        left [+ $x $bx1] bottom [+ $y $by1] right [+ $x $bx2] top [+ $y $by2]]
    if {[dict exists $shape gate]} {dict set geometry ygate [+ $y [lindex [dict get $shape gate] 1]]}
    set inset [- [lindex [dict get $shape ring] 1] $by1]
    foreach {side edge sign} {ringl left 1 ringb bottom 1 ringr right -1 ringt top -1} {
        dict set geometry $side [+ [dict get $geometry $edge] [* $sign $inset]]
    }
    return $geometry
}

proc strip {geometry k} {
    return [+ [dict get $geometry x0] [* $k [dict get $geometry dx]]]
}

proc gatex {geometry i} {
    return [+ [dict get $geometry x0] [* [+ $i 0.5] [dict get $geometry dx]]]
}

proc width {shape} {
    lassign [dict get $shape bbox] x1 y1 x2 y2
    return [- $x2 $x1]
}

proc height {shape} {
    lassign [dict get $shape bbox] x1 y1 x2 y2
    return [- $y2 $y1]
}

proc bottom_offset {shape} {return [- [lindex [dict get $shape bbox] 1]]}

# Tracks: horizontal Metal3 levels in a channel, drawn over every x that uses them
proc channel {name base levels} {
    global tracks track_gap
    set y $base
    foreach level $levels {
        lassign $level nets w
        set y [+ $y [/ $w 2.0]]
        foreach net $nets {dict set tracks $name $net [list $y $w]}
        set y [+ $y [/ $w 2.0] $track_gap]
    }
    return [- $y $track_gap]
}

proc level {name net} {
    global tracks
    return [lindex [dict get $tracks $name $net] 0]
}

proc use {name net x} {
    global uses
    dict lappend uses "$name $net" $x
}

proc draw_tracks {} {
    global tracks uses
    dict for {key xs} $uses {
        lassign $key name net
        lassign [dict get $tracks $name $net] y w
        set x1 [- [min {*}$xs] 0.2]
        set x2 [+ [max {*}$xs] 0.2]
        if {$x2 - $x1 < 0.6} {set x2 [+ $x1 0.6]}
        hwire m3 $y $x1 $x2 $w
    }
}

# Join a source or drain strip down to its track
proc down {geometry k name net} {
    set x [strip $geometry $k]
    set y [level $name $net]
    vwire m1 $x [- [dict get $geometry ysd] 0.4] [dict get $geometry ysd] 0.26
    vwire m2 $x [- $y 0.145] [dict get $geometry ysd] 0.2
    via 2 $x $y
    use $name $net $x
}

# Join a source or drain strip to Metal3 over y1 to y2, on a Metal2 pad of its minimum area from y
proc strip_via {x y1 y2 y} {
    global pad_len
    rect m2 [- $x 0.1] $y [+ $x 0.1] [+ $y $pad_len]
    foreach layer {via1 via2} {rect $layer [- $x 0.1] $y1 [+ $x 0.1] $y2}
}

# Raise a gate contact on Metal1 to a via clear of the source and drain vias
proc gate_via {x ygate sign} {
    set yvia [+ $ygate [* $sign 0.15]]
    vwire m1 $x [- $ygate [* $sign 0.13]] [+ $yvia [* $sign 0.15]] 0.3
    via 1 $x $yvia
    return $yvia
}

# Join a top gate contact up to its track
proc up {x ygate name net} {
    set y [level $name $net]
    set yvia [gate_via $x $ygate 1]
    vwire m2 $x [- $yvia 0.145] [+ $y 0.145] 0.2
    via 2 $x $y
    use $name $net $x
}

# Tie both bottom corners of a guard ring down to a track
proc tie {geometry name net} {
    set y [level $name $net]
    foreach x [list [dict get $geometry ringl] [dict get $geometry ringr]] {
        via 1 $x [dict get $geometry ringb]
        vwire m2 $x [- $y 0.145] [dict get $geometry ringb] 0.2
        via 2 $x $y
        use $name $net $x
    }
}

# Tie a dummy gate to its outer strip on Metal1
proc dummy_gate {geometry i k} {
    set x [strip $geometry $k]
    set y [dict get $geometry ygate]
    hwire m1 $y [gatex $geometry $i] $x 0.26
    vwire m1 $x [dict get $geometry ysd] [+ $y 0.13] 0.26
}

# Tie a guard ring's side up to Metal3
proc side_tie {x y} {
    via 1 $x $y vert
    vwire m2 $x [- $y 0.3] [+ $y 0.3] 0.29
    via 2 $x $y
}

# Vertical Metal4 riser with vias onto its tracks
proc riser {net x y1 y2 w taps} {
    global risers
    foreach other $risers {
        lassign $other onet ox oy1 oy2 ow
        if {$onet ne $net && abs($x - $ox) < ($w + $ow) / 2.0 + 0.3 && $y1 < $oy2 && $oy1 < $y2} {
            error "riser $net at x $x runs into riser $onet at x $ox"
        }
    }
    lappend risers [list $net $x $y1 $y2 $w]
    vwire m4 $x $y1 $y2 $w
    foreach name $taps {
        set y [level $name $net]
        setbox [- $x [/ $w 2.0] -0.05] [- $y 0.1] [+ $x [/ $w 2.0] -0.05] [+ $y 0.1]
        kit_via 3
        use $name $net $x
    }
}

# Start the cell
set top vco_core
set made [dict create]
set tracks [dict create]
set uses [dict create]
set risers {}
drc off
cellname rename (UNNAMED) $top
load $top
puts "vco_core: drawing"

# Device shapes, gates up and sources and drains down
# Move the guard ring out to clear the gate vias and the gate ends without a contact,
# and shorten the source and drain contacts to clear the gate contacts of neighbouring fingers.
set p_params {guard 1 topc 1 botc 0 viagate 0 set_y_to_guard 0.6 diffcov 90 viasrc 90 viadrn 90 gate_to_polycont 0.3}
set shape(master) [make sg13_lv_pmos w $size(master_w) l $size(master_l) nf 1 {*}$p_params]
set shape(reference) [make sg13_lv_pmos w $size(reference_w) l $size(master_l) nf 1 {*}$p_params]
set shape(replica) [make sg13_lv_pmos w [/ $size(replica_w) [double $size(replica_ng)]] l $size(line_l) \
    nf $size(replica_ng) conn_gates 1 {*}$p_params]
set shape(line) [make sg13_lv_pmos w [/ $size(line_w) [double $size(line_ng)]] l $size(line_l) \
    nf $size(line_ng) conn_gates 1 {*}$p_params]
set shape(sense) [make sg13_lv_nmos w $size(sense_w) l $size(sense_l) nf 1 {*}$p_params]
set shape(sink) [make sg13_lv_nmos w [/ $size(sink_w) [double $size(sink_ng)]] l $size(sense_l) \
    nf $size(sink_ng) conn_gates 1 {*}$p_params]
set shape(decap) [make sg13_lv_pmos w [/ $size(decap_w) [double $size(decap_ng)]] l $size(decap_l) \
    nf $size(decap_ng) conn_gates 1 {*}$p_params]
set shape(invp) [make sg13_lv_pmos w $size(invp_w) l $size(switch_l) nf 1 {*}$p_params]
set shape(invn) [make sg13_lv_nmos w $size(invn_w) l $size(switch_l) nf 1 {*}$p_params]
set shape(delayp) [make sg13_lv_pmos w $size(delayp_w) l $size(switch_l) nf 1 {*}$p_params]
for {set bit 0} {$bit < 5} {incr bit} {
    set shape(off$bit) [make sg13_lv_pmos w [lindex $size(off_w) $bit] l $size(switch_l) nf 1 {*}$p_params]
    foreach type {p n} {
        set ng [lindex $size(pass${type}_ng) $bit]
        set shape(pass$type$bit) [make sg13_lv_${type}mos w [/ [lindex $size(pass${type}_w) $bit] [double $ng]] \
            l $size(switch_l) nf $ng conn_gates 1 {*}$p_params]
    }
    # Keep the narrow delay device's gate contact clear of its dogbone contacts, as for the band pull-up
    set shape(delayn$bit) [make sg13_lv_nmos w $size(delayn_w) l [lindex $size(delayn_l) $bit] nf 1 \
        {*}$p_params gate_to_polycont 0.35]
}
set dac_fingers [expr {31 * $size(unit_ng)}]
set dac_nf [expr {$dac_fingers + 2 * $dummies}]
set shape(dac) [make sg13_lv_pmos w [/ $size(unit_w) [double $size(unit_ng)]] l $size(unit_l) nf $dac_nf \
    conn_gates 0 {*}$p_params]
# Tank devices without Metal2 along their strips, joined by short via columns instead
# A full-length Metal2 strip doubles a strip's coupling to its neighbours and to the gate.
set pair_nf [expr {2 * $size(pair_ng) + 2 * $dummies}]
set shape(pair) [make sg13_lv_pmos w [/ $size(pair_w) [double $size(pair_ng)]] l $size(pair_l) \
    nf $pair_nf guard 1 topc 1 botc 1 conn_gates 0 viagate 0 set_y_to_guard 0.6 diffcov 90 viasrc 0 viadrn 0]
foreach var {short long longest} {
    set shape(var$var) [make sg13_lv_pmos w [/ $size(var${var}_w) [double $size(var${var}_ng)]] \
        l $size(var${var}_l) nf $size(var${var}_ng) guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 \
        set_y_to_guard $var_guard]
}
for {set bit 0} {$bit < 3} {incr bit} {
    set ng [lindex $size(bandsw_ng) $bit]
    set shape(bandsw$bit) [make sg13_lv_nmos w [/ [lindex $size(bandsw_w) $bit] [double $ng]] \
        l $size(bandsw_l) nf $ng conn_gates 1 {*}$p_params]
    set shape(bandcap$bit) [make cap_cmim w $size(bandcap_w) l [lindex $size(bandcap_l) $bit]]
}
# Move the narrow pull-up's gate contact away from its dogbone contacts
set shape(bandup) [make sg13_lv_pmos w $size(bandup_w) l $size(bandup_l) nf 1 {*}$p_params gate_to_polycont 0.35]

# Logic slices: x of each device in its row, and of the risers
set slice_x {}
set slice_w 0
for {set bit 0} {$bit < 5} {incr bit} {
    set x 0
    set places {}
    foreach device [list invp delayp passp$bit off$bit] {
        lappend places [+ $x [/ [width $shape($device)] 2.0]]
        set x [+ $x [width $shape($device)] $device_gap]
    }
    set row_p $x
    set x 0
    foreach device [list invn delayn$bit passn$bit] {
        lappend places [+ $x [/ [width $shape($device)] 2.0]]
        set x [+ $x [width $shape($device)] $device_gap]
    }
    set slice_w [max $slice_w $row_p $x 4.0]
    lappend slice_x $places
}
set logic_w [* 5 $slice_w]
set logic_left [- [/ $logic_w 2.0]]

# Row heights
set h_p [max [height $shape(invp)] [height $shape(delayp)]]
set h_n [height $shape(invn)]
for {set bit 0} {$bit < 5} {incr bit} {
    set h_p [max $h_p [height $shape(passp$bit)] [height $shape(off$bit)]]
    set h_n [max $h_n [height $shape(passn$bit)] [height $shape(delayn$bit)]]
}

# Place devices side by side, centred on x = 0, with their bottoms at y
proc row {y names} {
    global shape device_gap
    set row_w [- $device_gap]
    foreach {name kind} $names {set row_w [+ $row_w [width $shape($kind)] $device_gap]}
    set x [- [/ $row_w 2.0]]
    set placed [dict create]
    foreach {name kind} $names {
        dict set placed $name [put $name $shape($kind) [+ $x [/ [width $shape($kind)] 2.0]] [+ $y [bottom_offset $shape($kind)]]]
        set x [+ $x [width $shape($kind)] $device_gap]
    }
    return [list $row_w $placed]
}

# Sink channel: drains of the servo's NMOS row and the ground
set y 0
set y [channel chn $y [list [list sense $signal_w] [list servo $signal_w] [list dacbias $signal_w] [list vss $power_w]]]
set y [+ $y 0.5]

# Servo row: sense pair, then the line's sink
lassign [row $y {xsensediode sense xsensemirror sense xsink sink}] servo_row_w placed
dict with placed {}
set y [+ $y [max [height $shape(sense)] [height $shape(sink)]] 0.5]

# Bottom channel: servo gates below, the masters' sources and drains above
set y [channel bottom $y [list [list sense $signal_w] [list servo $signal_w] [list iref $signal_w] \
    [list dacbias $signal_w] [list vdd $power_w]]]
set y [+ $y 0.5]

# Servo row wiring
down $xsensediode 0 chn sense
down $xsensediode 1 chn vss
up [gatex $xsensediode 0] [dict get $xsensediode ygate] bottom sense
down $xsensemirror 0 chn servo
down $xsensemirror 1 chn vss
up [gatex $xsensemirror 0] [dict get $xsensemirror ygate] bottom sense
for {set k 0} {$k <= $size(sink_ng)} {incr k} {down $xsink $k chn [expr {$k % 2 ? "dacbias" : "vss"}]}
up [gatex $xsink 0] [dict get $xsink ygate] bottom servo
foreach device [list $xsensediode $xsensemirror $xsink] {tie $device chn vss}

# Decap row: mirror master, the servo's copy and replica, the line's master and its decap
lassign [row $y {xmaster master xreference reference xreplica replica xdacmaster line xmasterdecap decap}] \
    decap_row_w placed
dict with placed {}
set y [+ $y [max [height $shape(master)] [height $shape(replica)] [height $shape(line)] [height $shape(decap)]] 0.5]

# Channel B: decap row gates below, NMOS sources and drains above
set y [channel chb $y [list [list iref $signal_w] [list dacbias $signal_w] [list vss $power_w] \
    [list {tailb0 tailb1 tailb2 tailb3 tailb4} $signal_w] [list {gate0 gate1 gate2 gate3 gate4} $signal_w] \
    [list {offgate0 offgate1 offgate2 offgate3 offgate4} $signal_w]]]
set y [+ $y 0.5]

# Decap row wiring
down $xmaster 0 bottom iref
down $xmaster 1 bottom vdd
up [gatex $xmaster 0] [dict get $xmaster ygate] chb iref
down $xreference 0 bottom servo
down $xreference 1 bottom vdd
up [gatex $xreference 0] [dict get $xreference ygate] chb iref
for {set k 0} {$k <= $size(replica_ng)} {incr k} {down $xreplica $k bottom [expr {$k % 2 ? "sense" : "vdd"}]}
up [gatex $xreplica 0] [dict get $xreplica ygate] chb dacbias
for {set k 0} {$k <= $size(line_ng)} {incr k} {down $xdacmaster $k bottom [expr {$k % 2 ? "dacbias" : "vdd"}]}
up [gatex $xdacmaster 0] [dict get $xdacmaster ygate] chb dacbias
for {set k 0} {$k <= $size(decap_ng)} {incr k} {down $xmasterdecap $k bottom vdd}
up [gatex $xmasterdecap 0] [dict get $xmasterdecap ygate] chb dacbias
foreach device [list $xmaster $xreference $xreplica $xdacmaster $xmasterdecap] {tie $device bottom vdd}

# NMOS row of the logic slices
set row_n_y $y
set y [+ $y $h_n 0.5]

# Channel M: NMOS gates below, PMOS sources and drains above
set y [channel chm $y [list [list {tail0 tail1 tail2 tail3 tail4} $signal_w] \
    [list {gate0 gate1 gate2 gate3 gate4} $signal_w] [list {tailb0 tailb1 tailb2 tailb3 tailb4} $signal_w] \
    [list {offgate0 offgate1 offgate2 offgate3 offgate4} $signal_w] [list dacbias $signal_w] [list vdd $power_w]]]
set y [+ $y 0.5]
set row_p_y $y
set y [+ $y $h_p 0.5]

# Channel G: PMOS gates below, DAC sources and drains above
set y [channel chg $y [list [list {tail0 tail1 tail2 tail3 tail4} $signal_w] \
    [list {tailb0 tailb1 tailb2 tailb3 tailb4} $signal_w] [list {offgate0 offgate1 offgate2 offgate3 offgate4} $signal_w] \
    [list tail $power_w] [list vdd $power_w]]]
set y [+ $y 0.5]

# Logic slices
for {set bit 0} {$bit < 5} {incr bit} {
    set left [+ $logic_left [* $bit $slice_w]]
    lassign [lindex $slice_x $bit] x_invp x_delayp x_passp x_off x_invn x_delayn x_passn
    set invp [put xinvp$bit $shape(invp) [+ $left $x_invp] [+ $row_p_y [bottom_offset $shape(invp)]]]
    set delayp [put xdelayp$bit $shape(delayp) [+ $left $x_delayp] [+ $row_p_y [bottom_offset $shape(delayp)]]]
    set passp [put xpassp$bit $shape(passp$bit) [+ $left $x_passp] [+ $row_p_y [bottom_offset $shape(passp$bit)]]]
    set off [put xoff$bit $shape(off$bit) [+ $left $x_off] [+ $row_p_y [bottom_offset $shape(off$bit)]]]
    set invn [put xinvn$bit $shape(invn) [+ $left $x_invn] [+ $row_n_y [bottom_offset $shape(invn)]]]
    set delayn [put xdelayn$bit $shape(delayn$bit) [+ $left $x_delayn] [+ $row_n_y [bottom_offset $shape(delayn$bit)]]]
    set passn [put xpassn$bit $shape(passn$bit) [+ $left $x_passn] [+ $row_n_y [bottom_offset $shape(passn$bit)]]]

    # Join sources, drains, gates and rings
    down $invp 0 chm vdd
    down $invp 1 chm tailb$bit
    down $delayp 0 chm vdd
    down $delayp 1 chm offgate$bit
    for {set k 0} {$k <= [lindex $size(passp_ng) $bit]} {incr k} {
        down $passp $k chm [expr {$k % 2 ? "gate$bit" : "dacbias"}]
    }
    down $off 0 chm gate$bit
    down $off 1 chm vdd
    down $invn 0 chb vss
    down $invn 1 chb tailb$bit
    down $delayn 0 chb vss
    down $delayn 1 chb offgate$bit
    for {set k 0} {$k <= [lindex $size(passn_ng) $bit]} {incr k} {
        down $passn $k chb [expr {$k % 2 ? "gate$bit" : "dacbias"}]
    }
    foreach device [list $invp $delayp $passp $off] {tie $device chm vdd}
    foreach device [list $invn $delayn $passn] {tie $device chb vss}
    up [gatex $invp 0] [dict get $invp ygate] chg tail$bit
    up [gatex $delayp 0] [dict get $delayp ygate] chg tailb$bit
    up [gatex $off 0] [dict get $off ygate] chg offgate$bit
    up [gatex $passp 0] [dict get $passp ygate] chg tailb$bit
    up [gatex $invn 0] [dict get $invn ygate] chm tail$bit
    up [gatex $delayn 0] [dict get $delayn ygate] chm tailb$bit
    up [gatex $passn 0] [dict get $passn ygate] chm tail$bit

    # Risers: control in from the bottom edge, inverted control, pull-up gate, DAC gate up
    set x_tail [+ $left 0.4]
    set x_tailb [+ $left [/ $slice_w 2.0]]
    set x_gate [+ $left $slice_w -0.4 -$device_gap]
    # Keep the riser on a 10 nm grid: a via box that snaps narrower than 0.2 um gets no via
    set x_offgate [/ [round [* [+ $x_tailb $x_gate] 50.0]] 100.0]
    riser tail$bit $x_tail 0 [+ [level chg tail$bit] 0.2] $signal_w {chm chg}
    pin tail$bit m4 [- $x_tail 0.15] 0 [+ $x_tail 0.15] 0.3
    riser tailb$bit $x_tailb [- [level chb tailb$bit] 0.2] [+ [level chg tailb$bit] 0.2] $signal_w {chb chm chg}
    riser offgate$bit $x_offgate [- [level chb offgate$bit] 0.2] [+ [level chg offgate$bit] 0.2] $signal_w {chb chm chg}
    set gate_riser($bit) $x_gate
    riser gate$bit $x_gate [- [level chb gate$bit] 0.2] [+ [level chm gate$bit] 0.2] $signal_w {chb chm}
}

# Tail DAC row
set dac_y [+ $y [bottom_offset $shape(dac)]]
set dac [put xdac $shape(dac) 0 $dac_y]
# Give each end dummy the net of the unit strip beside it on both sides, so it shorts itself
set last_net [expr {$dac_fingers % 2 ? "tail" : "vdd"}]
for {set k 0} {$k <= $dac_nf} {incr k} {
    set offset [- $k $dummies]
    if {$offset < 0} {
        set net vdd
    } elseif {$offset > $dac_fingers} {
        set net $last_net
    } else {
        set net [expr {$offset % 2 ? "tail" : "vdd"}]
    }
    down $dac $k chg $net
}
tie $dac chg vdd
set y [+ $y [height $shape(dac)] 0.5]

# DAC gate channel
set y [channel chdac $y [list [list gate0 $signal_w] [list gate1 $signal_w] [list gate2 $signal_w] \
    [list gate3 $signal_w] [list gate4 $signal_w]]]
for {set i 0} {$i < $dac_nf} {incr i} {
    set j [- $i $dummies]
    if {$j < 0} {
        dummy_gate $dac $i $i
    } elseif {$j >= $dac_fingers} {
        dummy_gate $dac $i [+ $i 1]
    } else {
        up [gatex $dac $i] [dict get $dac ygate] chdac gate[lindex $dac_order [/ $j $size(unit_ng)]]
    }
}
for {set bit 0} {$bit < 5} {incr bit} {
    riser gate$bit $gate_riser($bit) [+ [level chm gate$bit] 0.2] [+ [level chdac gate$bit] 0.2] $signal_w {chdac}
}
set y [+ $y 0.6]

# Pair row, interdigitated in finger pairs AABB.., A drives tankp, B tankn
set pair_w_finger [/ $size(pair_w) [double $size(pair_ng)]]
lassign [dict get $shape(pair) strip0] dummy ysd_offset
lassign [dict get $shape(pair) gate] dummy ygate_offset
set pair_y [+ $y 0.5 0.35 $rail_w [- $ygate_offset [* 2 $ysd_offset]]]
set pair [put xpair $shape(pair) 0 $pair_y]
set ysd [dict get $pair ysd]
set ygate_top [dict get $pair ygate]
set ygate_bottom [- [* 2 $ysd] $ygate_top]
set usable [- [* [- $pair_w_finger 0.15] 0.45] 0.005]
set tail_band [list [- $ysd 0.15] [+ $ysd 0.15]]
set tankn_band [list [+ $ysd $band_gap] [+ $ysd $usable]]
set tankp_band [list [- $ysd $usable] [- $ysd $band_gap]]
set rail_top [list [+ $ygate_top 0.35] [+ $ygate_top 0.35 $rail_w]]
set rail_bottom [list [- $ygate_bottom 0.35 $rail_w] [- $ygate_bottom 0.35]]

# Tank trunk x, clear of the pair's guard ring
set trunk_x [+ [dict get $pair right] 0.6 [/ $trunk_w 2.0]]
set half [/ $trunk_w 2.0]

# Strips up to their bands through one via column each, gates onto the rails
set last(tankp) -1e9
set first(tankn) 1e9
for {set k 0} {$k <= $pair_nf} {incr k} {
    set offset [- $k $dummies]
    set x [strip $pair $k]
    if {$offset % 2 == 1 && $offset > 0 && $offset < 2 * $size(pair_ng)} {
        set net [expr {($offset / 2) % 2 ? "tankn" : "tankp"}]
        lassign [set ${net}_band] y1 y2
        if {$net eq "tankp"} {set last(tankp) [max $last(tankp) $x]} else {set first(tankn) [min $first(tankn) $x]}
    } else {
        lassign $tail_band y1 y2
    }
    if {$y1 > $ysd} {
        strip_via $x $y1 [- $y2 0.05] [- $y2 $pad_len]
    } elseif {$y2 < $ysd} {
        strip_via $x [+ $y1 0.05] $y2 $y1
    } else {
        strip_via $x $y1 $y2 [- $ysd [/ $pad_len 2.0]]
    }
}
for {set i 0} {$i < $pair_nf} {incr i} {
    set j [- $i $dummies]
    set x [gatex $pair $i]
    if {$j < 0 || $j >= 2 * $size(pair_ng)} {
        dummy_gate $pair $i [expr {$j < 0 ? $i : $i + 1}]
        vwire m1 $x [- $ygate_bottom 0.3] [+ $ygate_bottom 0.13] 0.26
    } elseif {($j / 2) % 2 == 0} {
        set yvia [gate_via $x $ygate_top 1]
        vwire m2 $x [- $yvia 0.145] [lindex $rail_top 1] 0.2
        vwire m1 $x [- $ygate_bottom 0.3] [+ $ygate_bottom 0.13] 0.26
    } else {
        set yvia [gate_via $x $ygate_bottom -1]
        vwire m2 $x [lindex $rail_bottom 0] [+ $yvia 0.145] 0.2
        vwire m1 $x [- $ygate_top 0.13] [+ $ygate_top 0.3] 0.26
    }
}
rect m3 [- $trunk_x] [lindex $tankp_band 0] [+ $last(tankp) 0.15] [lindex $tankp_band 1]
rect m3 [- $first(tankn) 0.15] [lindex $tankn_band 0] $trunk_x [lindex $tankn_band 1]
rect m3 [dict get $pair ringl] [lindex $tail_band 0] [dict get $pair ringr] [lindex $tail_band 1]
set x_first [- [gatex $pair $dummies] 0.1]
set x_last [+ [gatex $pair [- $pair_nf $dummies 1]] 0.1]
stack $x_first [lindex $rail_top 0] $trunk_x [lindex $rail_top 1] 2 3
stack [- $trunk_x] [lindex $rail_bottom 0] $x_last [lindex $rail_bottom 1] 2 3
foreach x [list [dict get $pair ringl] [dict get $pair ringr]] {side_tie $x $ysd}

# Pair ends onto the trunks, rail and band on Metal3, up through one via array
# Start each trunk at its own band and let the rails reach the via arrays on Metal3, since TopMetal1
# hanging past a band only adds capacitance.
set trunk_start(p) [- $ysd $end_h]
set trunk_start(n) [+ $ysd $band_gap]
rect m3 [- 0 $trunk_x $half] [lindex $rail_bottom 0] [- $half $trunk_x] [lindex $tankp_band 1]
rect m3 [- $trunk_x $half] [lindex $tankn_band 0] [+ $trunk_x $half] [lindex $rail_top 1]
trunk_via [- $trunk_x] $trunk_start(p) [- $ysd $band_gap] 0.35
trunk_via $trunk_x $trunk_start(n) [+ $ysd $end_h] 0.35

# Tail risers from the DAC drains to the pair's sources, between the gate risers
set candidates {}
set gate_xs {}
for {set bit 0} {$bit < 5} {incr bit} {lappend gate_xs $gate_riser($bit)}
set gate_xs [lsort -real $gate_xs]
for {set n 0} {$n < 4} {incr n} {
    set x [/ [+ [lindex $gate_xs $n] [lindex $gate_xs [+ $n 1]]] 2.0]
    if {abs($x) < [dict get $pair right] - 1.5} {lappend candidates $x}
}
foreach x $candidates {
    riser tail $x [- [level chg tail] 0.35] [+ $ysd 0.35] $power_w {chg}
    setbox [- $x 0.25] [- $ysd 0.1] [+ $x 0.25] [+ $ysd 0.1]
    kit_via 3
}
set y [+ [dict get $pair top] $well_space]

# Varactor rows centred on the trunks, gate bars tapped where the trunk crosses them
set var_half 0
foreach var {short long longest} {set var_half [max $var_half [/ [width $shape(var$var)] 2.0]]}
set vctrl_ys {}
foreach var {short long longest} {
    set var_y [+ $y [bottom_offset $shape(var$var)]]
    foreach sign {-1 1} suffix {p n} {
        set x [* $sign $trunk_x]
        set varactor [put xvar$var$suffix $shape(var$var) $x $var_y]
        set nf $size(var${var}_ng)
        set ysd [dict get $varactor ysd]
        set ytop [dict get $varactor ygate]
        set ybottom [- [* 2 $ysd] $ytop]

        # Gate bars up to the trunk through via arrays as wide as the trunk, on pads reaching out towards the ring
        # Widen the bar's Metal1 outwards only: on the inner side it is at its least space to the strips.
        foreach ybar [list $ytop $ybottom] out {1 -1} {
            set y1 [min [- $ybar [* $out $tap_in]] [+ $ybar [* $out $tap_out]]]
            set y2 [max [- $ybar [* $out $tap_in]] [+ $ybar [* $out $tap_out]]]
            rect m1 [- $x $half] [- $ybar [* $out 0.105]] [+ $x $half] [+ $ybar [* $out 0.6]]
            rect via1 [- $x $half -0.1] [- $ybar [* $out 0.1]] [+ $x $half -0.1] [+ $ybar [* $out 0.51]]
            rect m2 [- $x $half] $y1 [+ $x $half] $y2
            rect via2 [- $x $half -0.05] [+ $y1 0.05] [+ $x $half -0.05] [- $y2 0.05]
            trunk_via $x $y1 $y2 0
        }

        # Strips and ring onto the vctrl strap
        for {set k 0} {$k <= $nf} {incr k} {
            strip_via [strip $varactor $k] [- $ysd 0.1] [+ $ysd 0.1] [- $ysd [/ $pad_len 2.0]]
        }
        foreach x [list [dict get $varactor ringl] [dict get $varactor ringr]] {side_tie $x $ysd}
    }
    hwire m3 $ysd [- [dict get $varactor ringr]] [dict get $varactor ringr] 0.4
    lappend vctrl_ys $ysd
    set y [+ [dict get $varactor top] $var_gap]
}
set vctrl_low [lindex $vctrl_ys 0]

# Band caps side by side around the trunk, bottoms aligned
# Keep the TopMetal1 bar below the caps' bottom plates and reach each top plate through a neck,
# since TopMetal1 over a bottom plate's margin couples the tank to the switch node.
set bar_bottom $y
set bar_top [+ $bar_bottom $bar_h]
set cap_bottom [+ $bar_top $bar_clear $cap_margin]
set cap_pitch [+ $size(bandcap_w) [* 2 $cap_margin] $cap_gap]
set cap_offset {}
for {set bit 0} {$bit < 3} {incr bit} {lappend cap_offset [* [- [lsearch $cap_order $bit] 1] $cap_pitch]}
set cap_top 0
for {set bit 0} {$bit < 3} {incr bit} {
    set cap_top [max $cap_top [+ $cap_bottom [lindex $size(bandcap_l) $bit] $cap_margin]]
}
set cap_outer [+ $trunk_x [max {*}$cap_offset] [/ $size(bandcap_w) 2.0] $cap_margin]

# Band switch slices, bit 0 nearest the middle
set band_inner 1.5
set band_x {}
set x $band_inner
for {set bit 0} {$bit < 3} {incr bit} {
    set slice [+ [width $shape(bandsw$bit)] $device_gap [width $shape(bandup)]]
    lappend band_x [list $x $slice]
    set x [+ $x $slice $device_gap 0.5]
}
set band_outer $x

# Switch node tracks, one level a bit, then the switch row
set y [+ $cap_top 0.6]
set y [channel chband $y [list [list {bandswp0 bandswn0} $swnode_w] [list {bandswp1 bandswn1} $swnode_w] \
    [list {bandswp2 bandswn2} $swnode_w] [list vss $power_w] [list vdd $power_w]]]
set y [+ $y 0.5]
set band_row_y $y
set band_row_h [height $shape(bandup)]
for {set bit 0} {$bit < 3} {incr bit} {set band_row_h [max $band_row_h [height $shape(bandsw$bit)]]}
set y [+ $y $band_row_h 0.5]
set y [channel chbandg $y [list [list band0 $signal_w] [list band1 $signal_w] [list band2 $signal_w]]]
set top_edge [+ $y 0.6]

foreach sign {-1 1} suffix {p n} {
    set trunk [* $sign $trunk_x]
    set bar_x1 [- $trunk $half]
    set bar_x2 [+ $trunk $half]
    for {set bit 0} {$bit < 3} {incr bit} {
        set center [+ $trunk [* $sign [lindex $cap_offset $bit]]]
        set l [lindex $size(bandcap_l) $bit]
        put xbandcap$suffix$bit $shape(bandcap$bit) $center [+ $cap_bottom [/ $l 2.0]]

        # Neck from the bar into the top plate
        set neck [/ [max $tm1_min [- $size(bandcap_w) 0.4]] 2.0]
        rect m6 [- $center $neck] $bar_bottom [+ $center $neck] [+ $cap_bottom 0.5]
        set bar_x1 [min $bar_x1 [- $center $neck]]
        set bar_x2 [max $bar_x2 [+ $center $neck]]

        # Tab from the bottom plate to the switch node track
        set track [level chband bandsw$suffix$bit]
        rect m5 [- $center [/ $tab_w 2.0]] [+ $cap_bottom $l 0.5] [+ $center [/ $tab_w 2.0]] [+ $track [/ $swnode_w 2.0]]
        stack [- $center [/ $tab_w 2.0]] [- $track [/ $swnode_w 2.0]] [+ $center [/ $tab_w 2.0]] [+ $track [/ $swnode_w 2.0]] 3 5
        use chband bandsw$suffix$bit $center

        # Switch and pull-up side by side, the switch nearer the middle
        lassign [lindex $band_x $bit] start slice
        set x_switch [* $sign [+ $start [/ [width $shape(bandsw$bit)] 2.0]]]
        set x_up [* $sign [+ $start $slice [/ [width $shape(bandup)] -2.0]]]
        set switch [put xbandsw$suffix$bit $shape(bandsw$bit) $x_switch [+ $band_row_y [bottom_offset $shape(bandsw$bit)]]]
        set pullup [put xbandup$suffix$bit $shape(bandup) $x_up [+ $band_row_y [bottom_offset $shape(bandup)]]]
        set ng [lindex $size(bandsw_ng) $bit]
        for {set k 0} {$k <= $ng} {incr k} {
            down $switch $k chband [expr {$k % 2 ? "bandsw$suffix$bit" : "vss"}]
        }
        tie $switch chband vss
        up [gatex $switch 0] [dict get $switch ygate] chbandg band$bit
        set up_strips [expr {$sign < 0 ? {vdd bandsw} : {bandsw vdd}}]
        foreach k {0 1} net $up_strips {
            down $pullup $k chband [expr {$net eq "vdd" ? "vdd" : "bandsw$suffix$bit"}]
        }
        tie $pullup chband vdd
        up [gatex $pullup 0] [dict get $pullup ygate] chbandg band$bit
    }

    # TopMetal1 bar under the caps and the trunk down to the pair
    rect m6 $bar_x1 $bar_bottom $bar_x2 $bar_top
    rect m6 [- $trunk $half] $trunk_start($suffix) [+ $trunk $half] $bar_top
    pin tank$suffix m6 $bar_x1 $bar_bottom $bar_x2 $bar_top
}

# vctrl riser up to the top edge
riser vctrl 0 [- $vctrl_low 0.3] $top_edge 0.4 {}
foreach ysd $vctrl_ys {
    setbox -0.15 [- $ysd 0.1] 0.15 [+ $ysd 0.1]
    kit_via 3
}
pin vctrl m4 -0.2 [- $top_edge 0.4] 0.2 $top_edge

# Band controls in at the middle of their tracks
for {set bit 0} {$bit < 3} {incr bit} {
    set y [level chbandg band$bit]
    use chbandg band$bit -1.0
    use chbandg band$bit 1.0
    pin band$bit m3 -0.9 [- $y 0.15] -0.5 [+ $y 0.15]
}

# Bias risers left of the bias rows and the logic, the iref pin at the bottom edge
set x_iref [- [min [dict get $xmaster left] [dict get $xsensediode left] $logic_left] 0.6]
riser iref $x_iref 0 [+ [level chb iref] 0.2] $signal_w {bottom chb}
pin iref m4 [- $x_iref 0.15] 0 [+ $x_iref 0.15] 0.3
set x_servo [- $x_iref 0.8]
riser servo $x_servo [- [level chn servo] 0.2] [+ [level bottom servo] 0.2] $signal_w {chn bottom}
set x_sense [- $x_servo 0.8]
riser sense $x_sense [- [level chn sense] 0.2] [+ [level bottom sense] 0.2] $signal_w {chn bottom}
set x_dacbias [- $x_sense 0.8]
riser dacbias $x_dacbias [- [level chn dacbias] 0.2] [+ [level chm dacbias] 0.2] $signal_w {chn bottom chb chm}

# Supply spines at both sides
set extent [max [/ $logic_w 2.0] [/ $decap_row_w 2.0] [/ $servo_row_w 2.0] [- $x_dacbias] \
    [dict get $dac right] $band_outer [+ $trunk_x $var_half] $cap_outer]
set vss_x [+ $extent 1.0 [/ $spine_w 2.0]]
set vdd_x [+ $vss_x $spine_w 0.6]
foreach sign {-1 1} {
    foreach net {vss vdd} {
        set x [* $sign [set ${net}_x]]
        vwire m4 $x 0 $top_edge $spine_w
        dict for {name nets} $tracks {
            if {![dict exists $nets $net]} {continue}
            set y [level $name $net]
            rect via3 [- $x [/ $spine_w 2.0] -0.05] [- $y 0.25] [+ $x [/ $spine_w 2.0] -0.05] [+ $y 0.25]
            use $name $net $x
        }
    }
}
pin vdd m4 [- $vdd_x [/ $spine_w 2.0]] 0 [+ $vdd_x [/ $spine_w 2.0]] 0.5
pin vss m4 [- $vss_x [/ $spine_w 2.0]] 0 [+ $vss_x [/ $spine_w 2.0]] 0.5

# Tracks last, over every x that joined them
draw_tracks

# Write the cell
puts "vco_core: writing $gds_out"
select top cell
puts "vco_core: [box values] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
