# SIZES
# Device groups of spice/porvex_core.spice, widths and lengths in um. A MOS group of count
# units with nf fingers is drawn as count times nf single-finger units of w/nf, which LVS
# merges back. Caps take w and l of one MIM.
#   group      w      l      nf   count
set sizes {
    pair       36     0.15   1    1
    load       3.6    0.15   1    8
    rload      0.35   27     -    8
    clamp      0.7    0.15   1    8
    tail       4      1      1    4
    taildiode  4      1      1    1
    reppair    9      0.15   1    1
    repload    3.6    0.15   1    2
    rrep       0.35   27     -    2
    repclamp   0.7    0.15   1    2
    reptail    4      1      1    2
    ct         8      8       -    1
    rswing     0.35   30.5   -    1
    swdiode    1      2      1    2
    swmirror   1      2      1    2
    swpd       4      0.5    1    1
    swps       4      0.5    1    1
    swtop      2      0.5      1    1
    swref      2      2      1    1
    swfol      2      0.5      1    1
    rref       0.35   77     -    1
    offgate    1      0.15   1    1
    otatail    1      2      1    6
    otain      2      0.5    1    1
    otamirror  2      1      1    1
    otalow     2      1      1    1
    compsupply 13.5   13.5   -    1
    compground 4.5    4.5    -    1
    eninvp     1      0.15   1    1
    eninvn     0.5    0.15   1    1
    enbufp     2      0.15   1    1
    enbufn     1      0.15   1    1
    off        1      0.15   1    1
    rdelay     0.35   214    -    1
    cdelay     3.7    3.7    -    1
    hold       2      0.15   1    1
}
foreach {group width length fingers count} $sizes {
    set L($group) $length
    if {$fingers eq "-"} {
        set W($group) $width
        set N($group) $count
    } else {
        set W($group) [expr {$width / double($fingers)}]
        set N($group) [expr {$count * $fingers}]
    }
}

# Each pair device is drawn as this many separate units, half on each side of the axis.
set pair_units 6

# A resistor longer than a load resistor is drawn as straight segments in series, none
# longer than the load resistor, so the resistor row keeps its height.
foreach group {rload rrep rswing rref rdelay} {
    set series($group) [expr {max(1, int(ceil(double($L($group)) / $L(rload) - 1e-6)))}]
}

# WIRING RULES
set pitch 0.6          ;# m2 track pitch in a channel
set trunk_pitch 0.8    ;# m3 trunk pitch
set quiet_pitch 2.4    ;# around the trunks of the timing nets, to keep their coupling low
set quiet {outn outp srcn srcp vbp}
set cap_gap 2.6        ;# between MIM abutment boxes, clears one bottom-plate via column
set axis_gap 3.6       ;# between the two C_T halves, clears both of their via columns

# UNITS AND PAINT
units internal
snap internal

proc I {um} { return [expr {int(round($um * 200.0))}] }
proc U {i} { return [expr {$i / 200.0}] }

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    set a [I [expr {min($x1, $x2)}]]
    set b [I [expr {min($y1, $y2)}]]
    set c [I [expr {max($x1, $x2)}]]
    set d [I [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
    if {$net ne ""} { lappend shapes($layer) [list $net $a $b $c $d] }
}

proc square {layer x y size {net ""}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net
}

proc via1 {x y net} {
    square metal1 $x $y 0.32 $net
    square metal2 $x $y 0.32 $net
    square via1 $x $y 0.26
}

proc via2 {x y net} {
    square metal2 $x $y 0.38 $net
    square metal3 $x $y 0.38 $net
    square via2 $x $y 0.28
}

proc via3 {x y net} {
    square metal3 $x $y 0.42 $net
    square metal4 $x $y 0.42 $net
    square via3 $x $y 0.32
}

# DEVICE PLACEMENT
# Every device is placed with its abutment box (the guard ring centre line) at the given
# lower-left corner, so neighbours in a row share one guard ring side.

set models {
    nfet  sky130_fd_pr__nfet_01v8
    nlvt  sky130_fd_pr__nfet_01v8_lvt
    pfet  sky130_fd_pr__pfet_01v8
    plvt  sky130_fd_pr__pfet_01v8_lvt
    res   sky130_fd_pr__res_high_po_0p35
    cap   sky130_fd_pr__cap_mim_m3_1
}

proc generate {name kind params x y} {
    global models
    box values [I $x] [I $y] [I $x] [I $y]
    eval magic::gencell sky130::[dict get $models $kind] $name $params
    select cell $name
    set abut [instance list abutment]
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    select clear
    return [list $abut $fixed]
}

proc shift {name dx} {
    select cell $name
    if {$dx < 0} {
        move w [expr {-$dx}]um
    } elseif {$dx > 0} {
        move e ${dx}um
    }
    select clear
}

proc abut_of {name} {
    select cell $name
    set abut [instance list abutment]
    select clear
    return [lmap v $abut {U $v}]
}

# Neighbours of equal height share a guard ring side. Between unequal ones a gap keeps the
# two rings' contacts apart while their wells still merge.
set ring_gap 0.48
set direction 1
set core_half 0
proc advance {name abut} {
    global cursor last_height ring_gap direction
    set width [U [expr {[lindex $abut 2] - [lindex $abut 0]}]]
    set height [expr {[lindex $abut 3] - [lindex $abut 1]}]
    set cursor [expr {$cursor + $width}]
    if {[info exists last_height] && $last_height != $height} {
        set cursor [expr {$cursor + $ring_gap}]
        if {$direction > 0} { shift $name $ring_gap }
        set width [expr {$width + $ring_gap}]
    }
    set last_height $height
    return $width
}

# One MOS unit: nets {d g s b}; flip 1 puts the drain on the right.
proc mos {name kind w l nets flip} {
    global cursor device
    set params [list w $w l $l nf 1 topc 1 botc 0 guard 1]
    lassign [generate $name $kind $params $cursor 0] abut fixed
    set device($name) [list mos $kind $w $l $nets $flip $fixed]
    return [advance $name $abut]
}

# A group of parallel resistor units in one guard ring, each unit made of segments in
# series. Unit ends are {a b body}; side says where a and b leave an even unit.
proc res {name l units segments ends side} {
    global cursor device
    set nx [expr {$units * $segments}]
    set params [list w 0.35 l [expr {$l / double($segments)}] nx $nx m 1 guard 1]
    lassign [generate $name res $params $cursor 0] abut fixed
    set device($name) [list res $units $segments $ends $side $fixed]
    return [advance $name $abut]
}

proc cap {name w l nets flip} {
    global cursor device cap_gap
    set params [list w $w l $l]
    lassign [generate $name cap $params $cursor 0] abut fixed
    if {$flip} {
        select cell $name
        sideways
        set back [expr {[lindex $abut 0] - [lindex [instance list abutment] 0]}]
        select clear
        shift $name [U $back]
    }
    set width [U [expr {[lindex $abut 2] - [lindex $abut 0]}]]
    set device($name) [list cap $w $l $nets $flip $fixed]
    set cursor [expr {$cursor + $width + $cap_gap}]
    return $width
}

# ROWS
# A row is placed outward from the axis (x = 0): the outn side to the left, the outp side
# to the right, then the other blocks beyond each side. Units on the left side are mirrored
# against those on the right.

proc place_row {row left center right {left_extra {}} {right_extra {}}} {
    global cursor rowdevs last_height direction core_half
    set rowdevs($row) {}
    unset -nocomplain last_height
    set half 0
    if {$center ne ""} {
        set cursor 0
        set half [expr {[eval $center] / 2.0}]
        set cname [lindex $center 1]
        shift $cname [expr {-$half}]
        lappend rowdevs($row) $cname
    }
    set axis_height [expr {[info exists last_height] ? $last_height : ""}]

    # Left side, outward from the axis
    set direction -1
    set x [expr {-$half}]
    set scratch -2000
    set count 0
    foreach item [concat $left $left_extra] {
        set scratch [expr {$scratch - 100}]
        set cursor $scratch
        set width [eval $item]
        set name [lindex $item 1]
        set x [expr {$x - $width}]
        shift $name [expr {$x - $scratch}]
        lappend rowdevs($row) $name
        if {[incr count] == [llength $left]} { set core_half [expr {max($core_half, -$x)}] }
    }

    # Right side and the blocks beyond it
    set direction 1
    unset -nocomplain last_height
    if {$axis_height ne ""} { set last_height $axis_height }
    set cursor $half
    set count 0
    foreach item [concat $right $right_extra] {
        eval $item
        lappend rowdevs($row) [lindex $item 1]
        if {[incr count] == [llength $right]} { set core_half [expr {max($core_half, $cursor)}] }
    }
}

# MIM capacitors: the C_T halves face each other across the axis, each with its
# bottom-plate via column on the axis side.
proc place_cap_row {row left right} {
    global cursor rowdevs cap_gap axis_gap
    set rowdevs($row) {}
    set x [expr {-$axis_gap / 2.0}]
    set scratch -2000
    foreach item $left {
        set scratch [expr {$scratch - 100}]
        set cursor $scratch
        set width [eval $item]
        set name [lindex $item 1]
        set x [expr {$x - $width}]
        shift $name [expr {$x - $scratch}]
        set x [expr {$x - $cap_gap}]
        lappend rowdevs($row) $name
    }
    set cursor [expr {$axis_gap / 2.0}]
    foreach item $right {
        eval $item
        lappend rowdevs($row) [lindex $item 1]
    }
}

# OUTPUT
# The devices go to a folder of their own, emptied on every run, so no stale cell is read back.
file mkdir build/layout
file delete -force build/layout/porvex_core.mag build/layout/porvex_core_cells
file mkdir build/layout/porvex_core_cells
cd build/layout/porvex_core_cells
load porvex_core
cellname delete (UNNAMED)

# PLACEMENT
# Nets follow the schematic: MOS {d g s b}, resistors {a b body}, MIMs {top bottom}.
set cursor 0

proc units {first count body} {
    set list {}
    for {set i $first} {$i < $first + $count} {incr i} { lappend list [string map [list @ $i] $body] }
    return $list
}

# The replica is split between the two ends of the core columns, so outn and outp see the
# same neighbours.
proc half {count side} {
    return [expr {$side eq "left" ? $count / 2 : $count - $count / 2}]
}

# Row 0: MIM capacitors
place_cap_row 0 \
    [list [list cap CTA $W(ct) $L(ct) {srcn srcp} 0]] \
    [list [list cap CTB $W(ct) $L(ct) {srcp srcn} 1] \
          [list cap COMPGROUND $W(compground) $L(compground) {vbp_ota vss} 0] \
          [list cap CDELAY $W(cdelay) $L(cdelay) {en_delay vss} 0]]

# The OTA goes to the left of the core and the swing reference, enable and start-state
# devices to the right, so the outn and outp sides see similar wiring.

# Row 1: tail sinks with the itail diode on the axis, replica sinks, OTA tail, swing reference mirrors
set left [concat [units 0 $N(tail) "mos TAILN@ nfet $W(tail) $L(tail) {srcn itail vss vss} 0"] \
    [units 0 [half $N(reptail) left] "mos REPTAIL@ nfet $W(reptail) $L(reptail) {replica_src itail vss vss} 0"]]
set right [concat [units 0 $N(tail) "mos TAILP@ nfet $W(tail) $L(tail) {srcp itail vss vss} 1"] \
    [units [half $N(reptail) left] [half $N(reptail) right] "mos REPTAIL@ nfet $W(reptail) $L(reptail) {replica_src itail vss vss} 1"]]
place_row 1 $left [list mos TAILDIODE nfet $W(taildiode) $L(taildiode) {itail itail vss vss} 0] $right \
    [units 0 $N(otatail) "mos OTATAIL@ nfet $W(otatail) $L(otatail) {ota_tail iswing vss vss} 0"] \
    [concat [units 0 $N(swdiode) "mos SWDIODE@ nfet $W(swdiode) $L(swdiode) {iswing iswing vss vss} 1"] \
        [units 0 $N(swmirror) "mos SWMIR@ nfet $W(swmirror) $L(swmirror) {feed iswing vss vss} 1"] \
        [units 0 $N(swref) "mos SWREF@ nlvt $W(swref) $L(swref) {vref vref vss vss} 1"]]

# Row 2: the pair, interdigitated about the axis with a dummy at each end, the replica
# pair unit drawn as two halves, the OTA input pair and low mirror, the off switches and
# the swing reference followers
set unit_w [expr {$W(pair) * $N(pair) / double($pair_units)}]
set replica_w [expr {$W(reppair) * $N(reppair) / 2.0}]
set left {}
set right {}
for {set i 0} {$i < $pair_units} {incr i} {
    if {$i % 2 == 0} {
        lappend left [list mos PAIRP_L$i nfet $unit_w $L(pair) {outp outn srcp vss} 0]
        lappend right [list mos PAIRP_R$i nfet $unit_w $L(pair) {outp outn srcp vss} 1]
    } else {
        lappend left [list mos PAIRN_L$i nfet $unit_w $L(pair) {outn outp srcn vss} 0]
        lappend right [list mos PAIRN_R$i nfet $unit_w $L(pair) {outn outp srcn vss} 1]
    }
}
lappend left [list mos DUMMY_L nfet $unit_w $L(pair) {vss vss vss vss} 0] \
    [list mos REPPAIR_L nfet $replica_w $L(reppair) {replica vdd replica_src vss} 0]
lappend right [list mos DUMMY_R nfet $unit_w $L(pair) {vss vss vss vss} 1] \
    [list mos REPPAIR_R nfet $replica_w $L(reppair) {replica vdd replica_src vss} 1]
place_row 2 $left "" $right \
    [list [list mos INREP nlvt $W(otain) $L(otain) {mirror_rep replica ota_tail vss} 0] \
          [list mos INSWING nlvt $W(otain) $L(otain) {mirror_swing swing ota_tail vss} 0] \
          [list mos DIODELOW nfet $W(otalow) $L(otalow) {mirror_low mirror_low vss vss} 0] \
          [list mos OUTDOWN nfet $W(otalow) $L(otalow) {vbp_ota mirror_low vss vss} 0]] \
    [concat [list [list mos OFFTAIL nfet $W(off) $L(off) {itail en_b vss vss} 1] \
          [list mos OFFSWING nfet $W(off) $L(off) {iswing en_b vss vss} 1] \
          [list mos OFFVBP nfet $W(off) $L(off) {vbp_ota en_b vss vss} 1] \
          [list mos OFFGATE nfet $W(offgate) $L(offgate) {gate_ref en_b vss vss} 1] \
          [list mos ENINVN nfet $W(eninvn) $L(eninvn) {en_b en vss vss} 1] \
          [list mos ENBUFN nfet $W(enbufn) $L(enbufn) {en_buf en_b vbp_ota vss} 1]] \
        [units 0 $N(swtop) "mos SWTOP@ nlvt $W(swtop) $L(swtop) {gate_ref gate_ref vref vss} 1"] \
        [units 0 $N(swfol) "mos SWFOL@ nlvt $W(swfol) $L(swfol) {swing gate_ref follow vss} 1"]]

# Row 3: clamps, hold devices and replica clamps, the OTA mirrors, the enable inverters and
# the swing reference feed
set left [concat [units 0 $N(clamp) "mos CLAMPN@ pfet $W(clamp) $L(clamp) {outn outn vdd vdd} 0"] \
    [list [list mos HOLDN pfet $W(hold) $L(hold) {srcn vdd vdd vdd} 0]] \
    [units 0 [half $N(repclamp) left] "mos REPCLAMP@ pfet $W(repclamp) $L(repclamp) {replica replica vdd vdd} 0"]]
set right [concat [units 0 $N(clamp) "mos CLAMPP@ pfet $W(clamp) $L(clamp) {outp outp vdd vdd} 1"] \
    [list [list mos HOLDP pfet $W(hold) $L(hold) {srcp en_delay vdd vdd} 1]] \
    [units [half $N(repclamp) left] [half $N(repclamp) right] "mos REPCLAMP@ pfet $W(repclamp) $L(repclamp) {replica replica vdd vdd} 1"]]
place_row 3 $left "" $right \
    [list [list mos OUTUP plvt $W(otamirror) $L(otamirror) {vbp_ota mirror_rep vdd vdd} 0] \
          [list mos DIODEREP plvt $W(otamirror) $L(otamirror) {mirror_rep mirror_rep vdd vdd} 0] \
          [list mos DIODESWING plvt $W(otamirror) $L(otamirror) {mirror_swing mirror_swing vdd vdd} 0] \
          [list mos FOLD plvt $W(otamirror) $L(otamirror) {mirror_low mirror_swing vdd vdd} 0]] \
    [concat [list [list mos ENINVP pfet $W(eninvp) $L(eninvp) {en_b en vdd vdd} 1] \
          [list mos ENBUFP pfet $W(enbufp) $L(enbufp) {en_buf en_b vdd vdd} 1]] \
        [units 0 $N(swpd) "mos SWPD@ pfet $W(swpd) $L(swpd) {feed feed vdd vdd} 1"] \
        [units 0 $N(swps) "mos SWPS@ pfet $W(swps) $L(swps) {gate_ref feed vdd vdd} 1"]]

# Row 4: loads and replica loads
set left [concat [units 0 $N(load) "mos LOADN@ pfet $W(load) $L(load) {outn vbp vdd vdd} 0"] \
    [units 0 [half $N(repload) left] "mos REPLOAD@ pfet $W(repload) $L(repload) {replica vbp vdd vdd} 0"]]
set right [concat [units 0 $N(load) "mos LOADP@ pfet $W(load) $L(load) {outp vbp vdd vdd} 1"] \
    [units [half $N(repload) left] [half $N(repload) right] "mos REPLOAD@ pfet $W(repload) $L(repload) {replica vbp vdd vdd} 1"]]
place_row 4 $left "" $right

# Row 5: load and replica resistors, the larger compensation MIM, R_sw, R_ref and the
# start-state delay resistor
place_row 5 \
    [list [list res RLOADN $L(rload) $N(rload) $series(rload) {vdd outn vss} top] \
          [list res RREP_L $L(rrep) [half $N(rrep) left] $series(rrep) {vdd replica vss} top]] "" \
    [list [list res RLOADP $L(rload) $N(rload) $series(rload) {vdd outp vss} top] \
          [list res RREP_R $L(rrep) [half $N(rrep) right] $series(rrep) {vdd replica vss} top]] \
    [list [list cap COMPSUPPLY $W(compsupply) $L(compsupply) {vbp_ota en_buf} 1]] \
    [list [list res RSWING $L(rswing) $N(rswing) $series(rswing) {vdd swing vss} top] \
          [list res RREF $L(rref) $N(rref) $series(rref) {vss follow vss} top] \
          [list res RDELAY $L(rdelay) $N(rdelay) $series(rdelay) {en en_delay vss} bottom]]

set rows 6

# PINS
# A pin is a stub leaving its device straight down (source, drain, resistor ends, guard
# ring) or straight up (gates, MIM plates) into the channel next to the row. Pin y values
# are relative to the row's bottom until the rows are stacked.

set pins {}
set jumpers {}
proc pin {row side net layer x y width} {
    global pins
    lappend pins [list $row $side $net $layer $x $y $width]
}

proc origin {name} {
    global device
    set fixed [lindex $device($name) end]
    lassign [abut_of $name] x1 y1 x2 y2
    return [list [expr {$x1 - [U [lindex $fixed 0]]}] [expr {$y1 - [U [lindex $fixed 1]]}] \
        $x1 $y1 $x2 $y2]
}

proc ring_pin {row name net} {
    lassign [origin $name] ox oy x1 y1 x2 y2
    pin $row down $net ring $x2 $y1 0.23
}

foreach row [lsort -integer [array names rowdevs]] {
    foreach name $rowdevs($row) {
        set kind [lindex $device($name) 0]
        lassign [origin $name] ox oy x1 y1 x2 y2
        switch $kind {
            mos {
                lassign $device($name) - model w l nets flip
                lassign $nets d g s b
                # With no bottom gate contact the generator centres the device
                # (diffusion to top gate contact) on the cell origin.
                set contact [expr {[string index $model 0] eq "p" ? 0.32 : 0.275}]
                set centre [expr {$oy - ($contact + 0.035) / 2.0}]
                set strip [expr {$l / 2.0 + 0.145}]
                set a $d
                set c $s
                if {$flip} { set a $s; set c $d }
                pin $row down $a m1 [expr {$ox - $strip}] $centre 0.23
                pin $row down $c m1 [expr {$ox + $strip}] $centre 0.23
                pin $row up $g m1 $ox [expr {$centre + $w / 2.0 + $contact}] 0.26
                ring_pin $row $name $b
            }
            res {
                lassign $device($name) - units segments ends side
                lassign $ends a b body
                set nx [expr {$units * $segments}]
                set pad(top) [expr {$y2 - 1.65}]
                set pad(bottom) [expr {$y1 + 1.65}]
                set other [dict get {top bottom bottom top} $side]
                set dir(top) up
                set dir(bottom) down
                for {set i 0} {$i < $nx} {incr i} {
                    set xi [expr {$ox + ($i - ($nx - 1) / 2.0) * 0.83}]
                    set k [expr {$i % $segments}]
                    # Every other unit runs backwards, so neighbouring units meet at equal ends.
                    if {$segments % 2 == 0 && ($i / $segments) % 2} { lassign $ends b a } else { lassign $ends a b }
                    if {$segments == 1} {
                        pin $row up $a m1 $xi $pad(top) 0.25
                        pin $row down $b m1 $xi $pad(bottom) 0.25
                        continue
                    }
                    if {$k == 0} { pin $row $dir($side) $a m1 $xi $pad($side) 0.25 }
                    if {$k == $segments - 1} {
                        set end [expr {$segments % 2 ? $other : $side}]
                        pin $row $dir($end) $b m1 $xi $pad($end) 0.25
                    } else {
                        # Segments of a unit are joined in turn away from and at its end side.
                        set y $pad([expr {$k % 2 ? $side : $other}])
                        lappend jumpers [list $row $name.$i $xi $y]
                    }
                }
                ring_pin $row $name $body
            }
            cap {
                lassign $device($name) - w l nets flip
                lassign $nets top bottom
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {($y1 + $y2) / 2.0}]
                set plate [expr {$flip ? $x1 - 1.2 : $x2 + 1.2}]
                pin $row up $top m4 $cx $cy 1.0
                pin $row up $bottom m4 $plate $cy 0.42
            }
        }
    }
}

# The leftmost guard ring corner of every device row gets its own tie as well.
foreach row [lsort -integer [array names rowdevs]] {
    set first [lindex $rowdevs($row) 0]
    foreach name $rowdevs($row) {
        if {[lindex [abut_of $name] 0] < [lindex [abut_of $first] 0]} { set first $name }
    }
    if {[lindex $device($first) 0] eq "mos"} {
        lassign [abut_of $first] x1 y1
        pin $row down [lindex $device($first) 4 3] ring $x1 $y1 0.23
    } elseif {[lindex $device($first) 0] eq "res"} {
        lassign [abut_of $first] x1 y1
        pin $row down [lindex $device($first) 3 2] ring $x1 $y1 0.23
    }
}

# CHANNELS
# Channel c lies between row c-1 and row c. Up pins of row r use channel r+1 and down pins
# use channel r.

set xmin 1e9
set xmax -1e9
foreach row [array names rowdevs] {
    foreach name $rowdevs($row) {
        lassign [abut_of $name] x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]
        set xmax [expr {max($xmax, $x2)}]
        set rowtop($row) [expr {max([info exists rowtop($row)] ? $rowtop($row) : 0, $y2)}]
    }
}

array unset reach
foreach p $pins {
    lassign $p row side net layer x y width
    set channel [expr {$side eq "up" ? $row + 1 : $row}]
    set from [expr {$side eq "up" ? "below" : "above"}]
    dict lappend reach($channel) $net $from
    lappend pinx($net,$channel,$from) $x
    lappend netchannels($net) $channel
}

proc pin_xs {net channel froms} {
    global pinx
    set xs {}
    foreach from $froms {
        if {[info exists pinx($net,$channel,$from)]} { set xs [concat $xs $pinx($net,$channel,$from)] }
    }
    return $xs
}

# A net reached from both rows gets one track when it can be stacked so that no stub
# coming up to a higher track passes a stub coming down to a lower one. Where no such
# order exists, a net is split into a lower and an upper bus, which its trunk joins.
proc crossing {channel lower upper} {
    foreach xa [pin_xs $lower $channel above] {
        foreach xb [pin_xs $upper $channel below] {
            if {abs($xa - $xb) < 0.45} { return 1 }
        }
    }
    return 0
}

for {set c 0} {$c <= $rows} {incr c} {
    set stacked($c) {}
    if {![info exists reach($c)]} continue
    set items {}
    dict for {net froms} $reach($c) {
        if {[llength [lsort -unique $froms]] > 1} { lappend items $net }
    }
    while {[llength $items]} {
        set pick ""
        set worst ""
        set most -1
        foreach net $items {
            set count 0
            foreach other $items {
                if {$other ne $net && [crossing $c $net $other]} { incr count }
            }
            if {$count == 0} { set pick $net; break }
            if {$count > $most} { set most $count; set worst $net }
        }
        if {$pick ne ""} {
            lappend stacked($c) $pick
        } else {
            set pick $worst
            lappend split($c) $pick
            lappend needs_trunk $pick
        }
        set items [lsearch -all -inline -not -exact $items $pick]
    }
}

# TRUNKS
# A net that uses more than one channel, or is split in one, gets a vertical m3 trunk
# (two for the supplies, at the outer edges).
set mirrored {outn outp srcn srcp}
set sides {vdd {L R} vss {L R}}
set trunks {}
proc clash {net x cmin cmax} {
    global trunks trunk_pitch cappins capplates quiet quiet_pitch
    # A trunk's via must not land on one of the net's own stub vias.
    for {set c $cmin} {$c <= $cmax} {incr c} {
        foreach px [pin_xs $net $c {below above}] { if {abs($px - $x) < 0.55} { return 1 } }
    }
    foreach t $trunks {
        lassign $t tnet tx tmin tmax
        set space $trunk_pitch
        if {[lsearch -exact $quiet $net] >= 0 || [lsearch -exact $quiet $tnet] >= 0} { set space $quiet_pitch }
        if {abs($tx - $x) < $space - 0.001 && $tmin <= $cmax && $cmin <= $tmax} { return 1 }
    }
    # MIM pins land on m3 in the channel above their row, and no trunk may pass a MIM.
    foreach pad $cappins {
        lassign $pad c px
        if {$cmin <= $c && $c <= $cmax && abs($px - $x) < $trunk_pitch - 0.001} { return 1 }
    }
    foreach plate $capplates {
        lassign $plate r x1 x2
        if {$cmin <= $r && $r < $cmax && $x > $x1 - 1.6 && $x < $x2 + 1.6} { return 1 }
    }
    return 0
}

set cappins {}
set capplates {}
foreach p $pins {
    lassign $p row side net layer x
    if {$layer eq "m4"} { lappend cappins [list [expr {$row + 1}] $x] }
}
foreach row [array names rowdevs] {
    foreach name $rowdevs($row) {
        if {[lindex $device($name) 0] ne "cap"} continue
        lassign [abut_of $name] x1 y1 x2 y2
        lappend capplates [list $row [expr {$x1 - 1.5}] [expr {$x2 + 1.5}]]
        set caprow($row) 1
    }
}

foreach net [lsort [array names netchannels]] {
    set list [lsort -unique -integer $netchannels($net)]
    if {[llength $list] > 1} { lappend needs_trunk $net }
    set span($net) [list [lindex $list 0] [lindex $list end]]
}
set needs_trunk [lsort -unique $needs_trunk]
# The trunks of a mirrored pair sit at equal distances left and right of the axis.
foreach {left right} $mirrored {
    set cmin [expr {min([lindex $span($left) 0], [lindex $span($right) 0])}]
    set cmax [expr {max([lindex $span($left) 1], [lindex $span($right) 1])}]
    for {set k 0} {1} {incr k} {
        set x [expr {-$core_half - 1.0 - $k * $trunk_pitch}]
        if {![clash $left $x $cmin $cmax] && ![clash $right [expr {-$x}] $cmin $cmax]} break
    }
    lappend trunks [list $left $x $cmin $cmax] [list $right [expr {-$x}] $cmin $cmax]
    set needs_trunk [lsearch -all -inline -not -exact $needs_trunk $left]
    set needs_trunk [lsearch -all -inline -not -exact $needs_trunk $right]
}

# Supplies first, then every other net near the middle of its pins
set order [dict keys $sides]
foreach net $needs_trunk { if {![dict exists $sides $net]} { lappend order $net } }
foreach net $order {
    if {[lsearch -exact $needs_trunk $net] < 0} continue
    lassign $span($net) cmin cmax
    if {[dict exists $sides $net]} {
        foreach side [dict get $sides $net] {
            for {set k 0} {1} {incr k} {
                set x [expr {$side eq "L" ? $xmin - 1.0 - $k * $trunk_pitch : $xmax + 1.0 + $k * $trunk_pitch}]
                if {![clash $net $x $cmin $cmax]} break
            }
            lappend trunks [list $net $x $cmin $cmax]
        }
        continue
    }
    set xs {}
    for {set c $cmin} {$c <= $cmax} {incr c} { set xs [concat $xs [pin_xs $net $c {below above}]] }
    set centre [expr {round(([::tcl::mathop::+ {*}$xs] / [llength $xs]) / 0.4) * 0.4}]
    for {set k 0} {1} {incr k} {
        set x [expr {$centre + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.4}]
        if {![clash $net $x $cmin $cmax]} break
    }
    lappend trunks [list $net $x $cmin $cmax]
}

# TRACKS
# Bus parts: "below" serves the row under the channel, "above" the row over it, "both"
# serves the two. Lower tracks take the below parts, then the stacked nets in order, then
# the above parts.
proc extent {net channel froms} {
    global trunks
    set xs [pin_xs $net $channel $froms]
    foreach t $trunks {
        lassign $t tnet tx tmin tmax
        if {$tnet eq $net && $tmin <= $channel && $channel <= $tmax} { lappend xs $tx }
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}

set gap 0.5   ;# between two buses sharing a track
for {set c 0} {$c <= $rows} {incr c} {
    set ntracks($c) 0
    if {![info exists reach($c)]} continue
    set next 0
    foreach part {below both above} {
        set items {}
        dict for {net froms} $reach($c) {
            set froms [lsort -unique $froms]
            set splitted [expr {[info exists split($c)] && [lsearch -exact $split($c) $net] >= 0}]
            if {$part eq "both"} {
                if {[lsearch -exact $stacked($c) $net] >= 0} {
                    lappend items [concat $net [extent $net $c {below above}]]
                }
            } elseif {[lsearch -exact $froms $part] >= 0 && ([llength $froms] == 1 || $splitted)} {
                lappend items [concat $net [extent $net $c $part]]
            }
        }
        if {$part eq "both"} {
            set items [lmap net $stacked($c) {lsearch -inline -index 0 $items $net}]
        } else {
            set items [lsort -real -index 1 $items]
        }
        set ends {}
        foreach item $items {
            lassign $item net x1 x2
            set placed -1
            # Stacked nets keep one track each, in stack order.
            for {set t 0} {$t < [llength $ends] && $part ne "both"} {incr t} {
                if {[lindex $ends $t] + $gap <= $x1} { set placed $t; break }
            }
            if {$placed < 0} {
                set placed [llength $ends]
                lappend ends $x2
            } else {
                lset ends $placed $x2
            }
            set track($net,$c,$part) [expr {$next + $placed}]
            set bus($net,$c,$part) [list $x1 $x2]
        }
        incr next [llength $ends]
    }
    set ntracks($c) $next
}

# STACKING
set offset(0) 0
for {set r 1} {$r < $rows} {incr r} {
    # Vias on m3 keep well clear of MIM plates in the rows on either side.
    set below [expr {[info exists caprow([expr {$r - 1}])] ? 1.8 : 0.6}]
    set above [expr {[info exists caprow($r)] ? 1.8 : 0.6}]
    set height [expr {$below + max(0, $ntracks($r) - 1) * $pitch + $above}]
    if {$height < 2.0} { set height 2.0 }
    set channel_y($r) [expr {$offset([expr {$r - 1}]) + $rowtop([expr {$r - 1}]) + $below}]
    set offset($r) [expr {$offset([expr {$r - 1}]) + $rowtop([expr {$r - 1}]) + $height}]
    foreach name $rowdevs($r) {
        select cell $name
        move n $offset($r)um
        select clear
    }
}
set channel_y($rows) [expr {$offset([expr {$rows - 1}]) + $rowtop([expr {$rows - 1}]) + \
    ([info exists caprow([expr {$rows - 1}])] ? 1.8 : 0.6)}]
proc track_y {net channel part} {
    global channel_y track pitch
    if {![info exists track($net,$channel,$part)]} { set part both }
    return [expr {$channel_y($channel) + $track($net,$channel,$part) * $pitch}]
}

# STUBS AND BUSES
# Stubs of one net that land on a track closer than a via pitch are joined on m1 and
# share one via.
proc landing {x y net place {fixed 0}} {
    global landed
    lappend landed($net,$place,$y) [list $x $fixed]
}

foreach p $pins {
    lassign $p row side net layer x y width
    set y [expr {$y + $offset($row)}]
    set channel [expr {$side eq "up" ? $row + 1 : $row}]
    set from [expr {$side eq "up" ? "below" : "above"}]
    set ty [track_y $net $channel $from]
    set h [expr {$width / 2.0}]
    switch $layer {
        m1 {
            rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] $ty $net
            landing $x $ty $net $channel
        }
        ring {
            square mcon $x $y 0.17
            rect metal1 [expr {$x - 0.115}] [expr {$y + 0.145}] [expr {$x + 0.115}] $ty $net
            landing $x $ty $net $channel
        }
        m4 {
            rect metal4 [expr {$x - $h}] $y [expr {$x + $h}] $ty $net
            via3 $x $ty $net
            via2 $x $ty $net
            square metal3 $x $ty 0.52 $net
            landing $x $ty $net $channel 1
        }
    }
}

# A cluster holding a MIM pin stacks its via1 under that pin's via2.
foreach key [array names landed] {
    lassign [split $key ,] net channel y
    set cluster {}
    foreach point [concat [lsort -real -index 0 $landed($key)] {{1e9 0}}] {
        lassign $point x fixed
        if {[llength $cluster] && $x - [lindex $cluster end 0] >= 0.6} {
            set x1 [lindex $cluster 0 0]
            set x2 [lindex $cluster end 0]
            set stack [lsearch -inline -index 1 $cluster 1]
            set m1 [lsearch -all -inline -index 1 $cluster 0]
            if {[llength $m1]} {
                if {$x2 > $x1} {
                    rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}] $net
                }
                via1 [expr {$stack eq "" ? $x1 : [lindex $stack 0]}] $y $net
            }
            set cluster {}
        }
        lappend cluster $point
    }
}

foreach jumper $jumpers {
    lassign $jumper row net x y
    set y [expr {$y + $offset($row)}]
    rect metal1 $x [expr {$y - 0.125}] [expr {$x + 0.83}] [expr {$y + 0.125}] $net
}

foreach key [array names bus] {
    lassign [split $key ,] net channel part
    lassign $bus($key) x1 x2
    set y [track_y $net $channel $part]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] $net
}

foreach t $trunks {
    lassign $t net x cmin cmax
    set ys {}
    for {set c $cmin} {$c <= $cmax} {incr c} {
        foreach part {below both above} {
            if {[info exists track($net,$c,$part)]} {
                set y [track_y $net $c $part]
                lappend ys $y
                via2 $x $y $net
            }
        }
    }
    rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys] $net
    set trunk_of($net) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# PORTS
set ports {vdd vss en itail iswing swing outp outn vbp_ota vbp}
set index 0
foreach net $ports {
    incr index
    if {[info exists trunk_of($net)]} {
        lassign $trunk_of($net) x y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        box values [I [expr {$x - 0.2}]] [I [expr {$y - 0.2}]] [I [expr {$x + 0.2}]] [I [expr {$y + 0.2}]]
        label $net c metal3
    } else {
        set key [lindex [array names bus $net,*] 0]
        lassign $bus($key) x1 x2
        set y [track_y $net {*}[lrange [split $key ,] 1 2]]
        set x [expr {($x1 + $x2) / 2.0}]
        box values [I [expr {$x - 0.15}]] [I [expr {$y - 0.15}]] [I [expr {$x + 0.15}]] [I [expr {$y + 0.15}]]
        label $net c metal2
    }
    port make $index
}

# CHECKS
# Wires of different nets on one layer must keep their spacing; this names the nets
# before DRC and LVS do.
set spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}
set faults 0
dict for {layer space} $spacing {
    if {![info exists shapes($layer)]} continue
    set list [lsort -integer -index 1 $shapes($layer)]
    set s [I $space]
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] net1 a1 b1 c1 d1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] net2 a2 b2 c2 d2
            if {$a2 >= $c1 + $s} break
            if {$net1 eq $net2} continue
            if {$b2 < $d1 + $s && $b1 < $d2 + $s} {
                puts "wiring clash on $layer: $net1 and $net2 near [U $a2] [U $b2]"
                incr faults
            }
        }
    }
}
if {$faults} { error "porvex_core: $faults wiring clashes, nothing written" }

# SAVE
select top cell
box values 0 0 0 0
cellname filepath porvex_core ..
writeall force
puts "porvex_core: written build/layout/porvex_core.mag"
quit -noprompt
