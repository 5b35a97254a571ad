drc off
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) porvex_dac

# DEVICE TYPES
# Kit parameters, then the bounding box and diffusion span in the generated cell's own um,
# and lvt for a low-threshold device.
# gencell places a cell by its lower-left corner, so the boxes were read from the cells.
array set kind {
    U    {pfet {w 0.5 l 4 nf 1 guard 0 botc 0}      {-2.47 -0.74 2.47 0.57}    {-0.43 0.07}}
    T    {pfet {w 0.5 l 0.3 nf 1 guard 0 botc 0}    {-0.62 -0.74 0.62 0.57}    {-0.43 0.07}}
    H    {pfet {w 0.5 l 8 nf 1 guard 0 botc 0}      {-4.47 -0.74 4.47 0.57}    {-0.43 0.07}}
    UM   {pfet {w 0.5 l 4 nf 1 guard 0 topc 0}      {-2.47 -0.57 2.47 0.74}    {-0.07 0.43}}
    TM   {pfet {w 0.5 l 0.3 nf 1 guard 0 topc 0}    {-0.62 -0.57 0.62 0.74}    {-0.07 0.43}}
    HM   {pfet {w 0.5 l 8 nf 1 guard 0 topc 0}      {-4.47 -0.57 4.47 0.74}    {-0.07 0.43}}
    F    {pfet {w 1 l 1 nf 5 guard 0 botc 0}        {-3.55 -0.99 3.55 0.82}    {-0.68 0.32}}
    PG   {pfet {w 1 l 0.15 nf 1 guard 0 botc 0}     {-0.545 -0.99 0.545 0.82}  {-0.68 0.32}}
    PE2  {pfet {w 0.84 l 0.15 nf 1 guard 0 botc 0}  {-0.545 -0.91 0.545 0.74}  {-0.6 0.24}}
    PE4  {pfet {w 1.68 l 0.15 nf 1 guard 0 botc 0}  {-0.545 -1.33 0.545 1.16}  {-1.02 0.66}}
    PDET {pfet {w 2 l 4 nf 1 guard 0 botc 0}        {-2.47 -1.49 2.47 1.32}    {-1.18 0.82}}
    PSW  {pfet {w 2 l 0.3 nf 1 guard 0 botc 0}      {-0.62 -1.49 0.62 1.32}    {-1.18 0.82}}
    NG   {nfet {w 0.84 l 0.15 nf 1 guard 0 topc 0}  {-0.365 -0.705 0.365 0.705} {-0.265 0.575}}
    N42  {nfet {w 0.42 l 0.15 nf 1 guard 0 topc 0}  {-0.365 -0.495 0.365 0.495} {-0.055 0.365}}
    NDET {nfet {w 0.48 l 1 nf 1 guard 0 topc 0}     {-0.79 -0.525 0.79 0.525}  {-0.085 0.395}}
    NRS  {nfet {w 4 l 0.15 nf 1 guard 0 topc 0}     {-0.365 -2.285 0.365 2.285} {-1.845 2.155}}
    NMU  {nfet {w 3.2 l 1 nf 1 guard 0 topc 0}      {-0.79 -1.885 0.79 1.885}  {-1.445 1.755}}
    NBST {nfet {w 1 l 2 nf 1 guard 0 topc 0}        {-1.29 -0.785 1.29 0.785}  {-0.345 0.655}}
    NTIM {nfet {w 0.42 l 2 nf 1 guard 0 topc 0}     {-1.29 -0.495 1.29 0.495}  {-0.055 0.365}}
    NRMP {nfet {w 1.28 l 1 nf 1 guard 0 topc 0}     {-0.79 -0.925 0.79 0.925}  {-0.485 0.795}}
    NBYP {nfet {w 0.84 l 0.15 nf 1 guard 0 topc 0}  {-0.365 -0.705 0.365 0.705} {-0.265 0.575} lvt}
}

proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Places a device with its generated cell's origin at (x, y).
proc dev {name type x y} {
    global kind
    lassign $kind($type) flavour params bbox - threshold
    set model sky130_fd_pr__${flavour}_01v8
    if {$threshold ne ""} {append model _$threshold}
    box values [um [expr {$x + [lindex $bbox 0]}]] [um [expr {$y + [lindex $bbox 1]}]] \
        [um [expr {$x + [lindex $bbox 0]}]] [um [expr {$y + [lindex $bbox 1]}]]
    eval magic::gencell sky130::$model $name $params
}

# Origin y that puts a device's diffusion bottom (pfet) or top (nfet) at y.
proc base {type y} {
    global kind
    lassign [lindex $kind($type) 3] bottom top
    if {[lindex $kind($type) 0] eq "pfet"} {
        return [expr {$y - $bottom}]
    }
    return [expr {$y - $top}]
}

# TRACKS
# Each channel is a set of horizontal met3 tracks, one net per track index: Gr above or
# below array row r, Qk between the rows of pair k, and PG, SD and NG for the P gates,
# the outputs and the N gates of the periphery.
proc track_y {channel net} {
    global index
    set i $index($channel,$net)
    switch -glob $channel {
        G*  {
            set r [string range $channel 1 end]
            return [expr {[row_y $r] + [flip $r] * (0.80 + 0.66 * $i)}]
        }
        Q*  {return [expr {[row_y [expr {2 * [string range $channel 1 end] + 1}]] - 1.2 + 0.66 * (1 - $i)}]}
        PG  {return [expr {$::y_p + 2.82 + 0.66 * $i}]}
        SD  {return [expr {$::y_vdd - 0.3 - 0.66 * $i}]}
        NG  {return [expr {$::y_n - 4.8 - 0.66 * $i}]}
    }
}

proc reach {channel net x} {
    global points
    lappend points($channel,$net) $x
}

# Via from met1 at (x, yc) and a met2 stub to the net's track.
proc stub {net channel x yc} {
    set yt [track_y $channel $net]
    rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    set y1 [expr {min($yc - 0.16, $yt - 0.185)}]
    set y2 [expr {max($yc + 0.16, $yt + 0.185)}]
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    reach $channel $net $x
}

# Tap strip under a supply rail on met1.
proc rail {diff x1 x2 yc} {
    rect [expr {$diff eq "n" ? "nsd" : "psd"}] $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect [expr {$diff eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.15}] [expr {$yc - 0.085}] \
        [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.07}] [expr {$yc - 0.085}] [expr {$x2 - 0.07}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    rect metal1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
}

# ARRAY PLAN
# Rows from the top; D dummy, R reference, S swing, B base, 0-4 steered bit,
# F f the buffer device and H h the half swing unit (two slots each).
# Every group is placed point-symmetric about the centre, except the single
# bit-0 unit and the odd base unit, which sit in the two centre slots.
set plan {
    DDDDDDDDDDDDDDDDD
    DB4BBB4BHh4BRB4BD
    DDB4BRB4BRB4BRB4D
    DRS3R23RSR32RS3RD
    DRSRRSRRB1RRRSRRD
    DRRSRRR10RRSRRSRD
    DR3SR23RSR32R3SRD
    D4BRB4BRB4BRB4BDD
    DB4BRB4FfB4BBB4BD
    DDDDDDDDDDDDDDDDD
}
set pitch_x 6.6
set rows [llength $plan]
set cols [string length [lindex $plan 0]]
set x_last [expr {$pitch_x * ($cols - 1)}]

# Even rows are drawn upside down, so rows 2k and 2k+1 share one vdd rail and one
# output channel (Qk). The gate channels between pairs hold both rows' tracks, and
# the spacing is symmetric to keep the centroids at the centre.
set row_y(0) 0.0
set r 0
foreach gap {2.4 4.9 2.4 6.25 2.4 6.25 2.4 4.9 2.4} {
    set row_y([expr {$r + 1}]) [expr {$row_y($r) + $gap}]
    incr r
}
proc row_y {r} {global row_y; return $row_y($r)}
proc flip {r} {expr {$r % 2 ? 1 : -1}}

# Rectangle with y measured away from the row's gate side.
proc rowrect {layer x1 d1 x2 d2} {
    global y s
    rect $layer $x1 [expr {min($y + $s * $d1, $y + $s * $d2)}] $x2 [expr {max($y + $s * $d1, $y + $s * $d2)}]
}

# gate nets of each row, outputs of each pair
foreach r {1 2 7 8} {
    array set index [list G$r,cb4 0 G$r,ct4 1 G$r,enb 2]
}
foreach r {3 6} {
    array set index [list G$r,cb3 0 G$r,ct3 1 G$r,cb2 2 G$r,ct2 3]
}
array set index {G4,cb1 0 G4,ct1 1 G4,cb0 2 G4,ct0 3}
array set index {G5,cb1 0 G5,ct1 1 G5,enb 2}
foreach k {0 1 2 3 4} {
    array set index [list Q$k,itail 0 Q$k,vss 1]
}
array set index {Q0,xbuf 2 Q1,xswing 2 Q2,xswing 2 Q3,xswing 2 Q4,xswing 2}

# ARRAY
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set s [flip $r]
    set up [expr {$s > 0 ? "" : "M"}]
    set gates G$r
    set outputs Q[expr {$r / 2}]
    set line [lindex $plan [expr {$rows - 1 - $r}]]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$pitch_x * $c}]
        set slot [string index $line $c]
        incr count($slot)
        set tag ${slot}_$count($slot)
        set y_gate [expr {$y + $s * 0.44}]
        set y_out [expr {$y - $s * 0.18}]
        switch $slot {
            D {
                dev XD$tag U$up $x $y
                rowrect metal1 [expr {$x + 2.03}] -1.35 [expr {$x + 2.26}] 0.505
                rowrect metal1 [expr {$x + 1.9}] 0.275 [expr {$x + 2.26}] 0.505
            }
            R {
                dev XR$tag U$up $x $y
                rowrect metal1 [expr {$x + 2.03}] -0.43 [expr {$x + 2.26}] 0.505
                rowrect metal1 [expr {$x + 1.9}] 0.275 [expr {$x + 2.26}] 0.505
            }
            S {
                dev XS$tag U$up $x $y
                stub xswing $outputs [expr {$x + 2.145}] $y_out
            }
            F {
                if {$s < 0} {error "the buffer device is drawn for upright rows only"}
                set xc [expr {$x + $pitch_x / 2}]
                dev XMBF F $xc [expr {$y - 0.02}]
                foreach k {0 2 4} {
                    stub xbuf $outputs [expr {$xc - 3.225 + 1.29 * $k}] $y_out
                }
                foreach k {1 3 5} {
                    set xs [expr {$xc - 3.225 + 1.29 * $k}]
                    rowrect metal1 [expr {$xs - 0.115}] -1.35 [expr {$xs + 0.115}] -0.70
                }
                rowrect metal1 [expr {$xc - 3.1}] 0.505 [expr {$xc + 3.1}] 1.05
            }
            H {
                set xc [expr {$x + $pitch_x / 2}]
                dev XMSWH H$up $xc $y
                rowrect metal1 [expr {$xc - 4.26}] -1.35 [expr {$xc - 4.03}] -0.43
                stub xswing $outputs [expr {$xc + 4.145}] $y_out
                rowrect metal1 [expr {$xc - 3.5}] 0.275 [expr {$xc + 3.5}] 1.05
            }
            B {
                dev XB$tag U$up $x $y
                dev XBS$tag T$up [expr {$x + 2.44}] $y
                stub enb $gates [expr {$x + 2.44}] $y_gate
                stub itail $outputs [expr {$x + 2.735}] $y_out
            }
            0 - 1 - 2 - 3 - 4 {
                dev XU$tag U$up $x $y
                dev XT$tag T$up [expr {$x + 2.44}] $y
                dev XDS$tag T$up [expr {$x + 3.59}] $y
                stub cb$slot $gates [expr {$x + 2.44}] $y_gate
                stub ct$slot $gates [expr {$x + 3.59}] $y_gate
                stub itail $outputs [expr {$x + 2.735}] $y_out
                stub vss $outputs [expr {$x + 3.885}] $y_out
                # unit drain to the dump switch, on li under the steering switch
                rowrect li [expr {$x + 2.06}] -0.80 [expr {$x + 2.23}] -0.40
                rowrect li [expr {$x + 2.06}] -0.80 [expr {$x + 3.38}] -0.63
                rowrect li [expr {$x + 3.21}] -0.80 [expr {$x + 3.38}] -0.40
            }
        }
        # unit source to the pair's vdd rail and gate to vbp
        if {$slot ni {f h H F}} {
            rowrect metal1 [expr {$x - 2.26}] -1.35 [expr {$x - 2.03}] -0.43
        }
        if {$slot ni {D f h H F}} {
            rowrect metal1 [expr {$x - 1.5}] 0.275 [expr {$x + 1.5}] 1.05
        }
    }
    if {$s > 0} {
        rail n -3.3 [expr {$x_last + 2.45}] [expr {$y - 1.2}]
    }
    if {$r > 0 && $r < $rows - 1} {
        rowrect metal1 -1.5 0.75 [expr {$x_last + 3.3}] 1.05
        lappend vbp_rails [expr {$y + ($s > 0 ? 1.05 : -0.75)}]
    }
}
foreach {slot n} {R 40 S 12 B 31 4 16 3 8 2 4 1 2 0 1 F 1 H 1} {
    if {$count($slot) != $n} {error "plan holds $count($slot) of $slot, not $n"}
}

# PERIPHERY
# P devices face their gate channel above and the output channel below; N devices the
# output channel above and their gate channel below. Each row's diffusion edges line up.
set y_p -4.9
set y_vdd -5.7
set y_vss -8.8
set y_n -9.6
set y_bottom -17.6

array set index {
    PG,enp 0  PG,en 1  PG,sense 1  PG,vbp 2  PG,enb 3
    SD,enb 0  SD,xswing 0  SD,sense 0  SD,nref 0
    SD,enp 1  SD,iswing 1  SD,boost 1  SD,ibias 1
    SD,xbuf 2  SD,vbp 2  SD,ibuf 3
    NG,ibias 0  NG,en 1  NG,sense 1  NG,boost 2  NG,enb 3  NG,enp 4  NG,gate_filter 2
    SD,bypass 0  SD,timer 1  SD,xramp 2
}
foreach n {0 1 2 3 4} {
    array set index [list PG,code$n 1 PG,cb$n 2 SD,cb$n 0 SD,ct$n 1 NG,code$n 1 NG,cb$n 2]
}

# A device with nets on its left contact, gate and right contact. A "-" contact is
# wired by the caller, as for the series nodes joined on met1.
proc mos {name type x left gate right} {
    global kind y_p y_n y_vdd y_vss
    lassign $kind($type) flavour params
    set w [dict get $params w]
    set half [expr {[dict get $params l] / 2.0 + 0.145}]
    if {$flavour eq "pfet"} {
        dev $name $type $x [base $type $y_p]
        set y_contact [expr {$y_p + 0.16}]
        set y_gate [expr {$y_p + $w + 0.37}]
        set channel PG
    } else {
        dev $name $type $x [base $type $y_n]
        set y_contact [expr {$y_n - 0.16}]
        set y_gate [expr {$y_n - $w - 0.325}]
        set channel NG
    }
    foreach net [list $left $right] xc [list [expr {$x - $half}] [expr {$x + $half}]] {
        switch -- $net {
            - {}
            vdd {rect metal1 [expr {$xc - 0.115}] [expr {$y_vdd - 0.15}] [expr {$xc + 0.115}] $y_p}
            vss {rect metal1 [expr {$xc - 0.115}] $y_n [expr {$xc + 0.115}] [expr {$y_vss + 0.15}]}
            default {stub $net SD $xc $y_contact}
        }
    }
    if {$gate ne "-"} {
        stub $gate $channel $x $y_gate
    }
}

# CODE GATES
# cb is low to steer a unit into itail, ct low to dump it; both stay high in standby.
# Series and parallel pairs keep their own contacts, joined on met1, because shared
# diffusion puts the 0.15 um gates' poly contacts too close together.
proc join_p {x} {global y_p; rect metal1 [expr {$x + 0.105}] [expr {$y_p + 0.6}] [expr {$x + 0.895}] [expr {$y_p + 0.83}]}
proc join_n {x} {global y_n; rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.84}] [expr {$x + 0.895}] [expr {$y_n - 0.61}]}
foreach n {4 3 2 1 0} {
    set x [expr {4 + 8 * (4 - $n)}]
    mos XMG${n}A PG $x vdd code$n cb$n
    mos XMG${n}B PG [expr {$x + 1}] - enp vdd
    mos XMG${n}F PG [expr {$x + 2}] vdd enp ct$n
    mos XMG${n}E PG [expr {$x + 3}] - cb$n vdd
    join_p $x
    join_p [expr {$x + 2}]
    mos XMG${n}C NG $x cb$n code$n -
    mos XMG${n}D NG [expr {$x + 1}] - enp vss
    mos XMG${n}H NG [expr {$x + 2}] vss enp -
    mos XMG${n}G NG [expr {$x + 3}] - cb$n ct$n
    join_n $x
    join_n [expr {$x + 2}]
    set strap(code$n) [expr {$x - 1.5}]
    set strap(cb$n) [expr {$x + 4.0}]
    set strap(ct$n) [expr {$x + 4.8}]
}

# ENABLE BUFFER
mos XMEN2 PE2 44 enb en vdd
mos XMEN4 PE4 46 enp enb vdd
mos XMEN1 N42 44 enb en vss
mos XMEN3 NG 46 enp enb vss

# SWING AND BUFFER SWITCHES
mos XMSWS PSW 54 xswing enb iswing
mos XMBFS PSW 57 xbuf enb ibuf

# START-UP AND BIAS LINE
mos XMDET PDET 64 sense vbp vdd
mos XMNR1 PG 70 vdd sense -
mos XMNR2 PG 71 - enb boost
join_p 70
mos XMPU PG 73 vbp enp vdd
mos XMDETN NDET 62 sense ibias vss
mos XMNR3 N42 65 boost sense vss
mos XMNR4 N42 66 vss enb boost
mos XMBST NBST 69 vbp boost vss
mos XMRS NRS 73 vbp enp nref

# INPUT MIRROR
# Thirteen 3.2/1 fingers in one row, MIN (m) and MREF (r) placed symmetric about the
# middle, so the ratio is exactly 1.6, with a dummy (d) at each end. MREF's gates take
# the filtered line, so each finger has its own gate stub.
set x_mirror 88.5
set y_gate [expr {$y_n - 3.2 - 0.275}]
set k 0
foreach finger [split drrmrmrmrmrmrrd ""] {
    set x [expr {$x_mirror + ($k - 7) * 1.9}]
    dev XMM$k NMU $x [base NMU $y_n]
    rect metal1 [expr {$x - 0.76}] $y_n [expr {$x - 0.53}] [expr {$y_vss + 0.15}]
    switch $finger {
        m - r {
            lassign [dict get {m {ibias ibias} r {nref gate_filter}} $finger] drain gate
            stub $drain SD [expr {$x + 0.645}] [expr {$y_n - 0.16}]
            rect metal1 [expr {$x - 0.48}] [expr {$y_gate - 0.115}] [expr {$x + 0.48}] [expr {$y_gate + 0.115}]
            stub $gate NG $x [expr {$y_gate - 0.05}]
        }
        d {
            rect metal1 [expr {$x + 0.53}] $y_n [expr {$x + 0.76}] [expr {$y_vss + 0.15}]
            rect metal1 [expr {$x - 0.76}] [expr {$y_gate - 0.115}] [expr {$x + 0.48}] [expr {$y_gate + 0.115}]
            rect metal1 [expr {$x - 0.76}] [expr {$y_gate - 0.115}] [expr {$x - 0.53}] [expr {$y_n - 3.2}]
        }
    }
    incr k
}

proc plate_to {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# GATE FILTER
# The MIMs and the resistors sit right of the array. A MIM's top plate is reached on met4 from a
# via on its net's track, 2 um left of the plate's middle unless x_via is given. The met4 rises
# into the plate, or to the track's height where the track passes beside the plate, and runs
# across to the middle. The bottom plate is tied to the supply line at y_supply in the margin
# right of the top plate, where no capm lies over the vias.
# A MIM of side w spans w + 1.86 by w + 0.4 about its origin, and its bottom plate is reached
# at w/2 - 0.1 right of the origin.
proc mim {name w x y top y_supply {channel NG} {x_via ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set x0 [expr {$x + ($w + 1.86) / 2.0}]
    if {$x_via eq ""} {set x_via [expr {$x0 - 2.0}]}
    set y_track [track_y $channel $top]
    set y_turn [expr {max($y_track, $y + 0.8)}]
    rect metal4 [expr {$x_via - 0.3}] [expr {$y_track - 0.2}] [expr {$x_via + 0.3}] [expr {$y_turn + 0.3}]
    rect metal4 [expr {$x_via - 0.3}] [expr {$y_turn - 0.3}] $x0 [expr {$y_turn + 0.3}]
    rect via3 [expr {$x_via - 0.16}] [expr {$y_track - 0.16}] [expr {$x_via + 0.16}] [expr {$y_track + 0.16}]
    reach $channel $top $x_via
    if {$y_supply ne ""} {
        plate_to [expr {$x0 + $w / 2.0 - 0.1}] $y_supply
    }
    return [expr {$x + $w + 1.86}]
}
set y_cap -12.5
set x_end [mim XCFILTER 30 111.5 $y_cap gate_filter $y_vss]

# Twenty 27 um segments in series, both ends at the bottom
set x_res [expr {$x_end + 2.0}]
set y_res -13.0
set y_end [expr {$y_res + 1.08}]
proc resistor {name x nets} {
    global y_res y_end
    box values [um $x] [um $y_res] [um $x] [um $y_res]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 27 nx 20 snake 1 guard 0
    foreach net $nets x_term [list [expr {$x + 0.175}] [expr {$x + 15.945}]] {
        rect metal1 [expr {$x_term - 0.175}] $y_res [expr {$x_term + 0.175}] [expr {$y_res + 2.16}]
        foreach y_contact [list [expr {$y_end - 0.5}] [expr {$y_end + 0.5}]] {
            rect mcon [expr {$x_term - 0.085}] [expr {$y_contact - 0.085}] [expr {$x_term + 0.085}] [expr {$y_contact + 0.085}]
        }
        stub $net NG $x_term $y_end
    }
}
resistor XRFILTER $x_res {gate_filter ibias}

# FILTER BYPASS
# The switch sits right beside R_filter, and the gate_filter track ends at it. The timer and the
# ramp lie right of the switch on the periphery's rows and rails, with timer and bypass on SD
# tracks of their own. A bypass track run beside the gate_filter track coupled the ramp into the
# filter (1.4 mV over 500 ns at tt), so neither net comes near gate_filter.
set x_switch [expr {$x_res + 17.7}]
rail p [expr {$x_switch - 0.6}] [expr {$x_switch + 8.1}] $y_vss
rail n [expr {$x_switch + 0.6}] [expr {$x_switch + 5.2}] $y_vdd
rect nwell [expr {$x_switch + 0.2}] [expr {$y_vdd - 0.4}] [expr {$x_switch + 5.6}] [expr {$y_p + 1.6}]

dev XMBYP NBYP $x_switch [base NBYP $y_n]
stub gate_filter NG [expr {$x_switch - 0.22}] [expr {$y_n - 0.16}]
stub ibias NG [expr {$x_switch + 0.22}] [expr {$y_n - 0.16}]
set y_gate_switch [expr {$y_n - 0.84 - 0.325}]
rect metal1 [expr {$x_switch - 0.13}] [expr {$y_gate_switch - 0.115}] [expr {$x_switch + 1.6}] [expr {$y_gate_switch + 0.115}]
stub bypass SD [expr {$x_switch + 1.5}] $y_gate_switch

mos XMRST PG [expr {$x_switch + 1.28}] vdd - bypass
mos XMTRST PG [expr {$x_switch + 2.8}] timer - vdd
mos XMREL PG [expr {$x_switch + 4.0}] bypass - xramp
mos XMTEN N42 [expr {$x_switch + 2.8}] timer enp -
mos XMTIM NTIM [expr {$x_switch + 4.8}] - ibias vss
mos XMRAMP NRMP [expr {$x_switch + 7.2}] xramp ibias vss
rect metal1 [expr {$x_switch + 2.905}] [expr {$y_n - 0.325}] [expr {$x_switch + 3.77}] [expr {$y_n - 0.095}]

# The PG tracks cannot pass XCFILTER, so enp comes up to these P gates from the NG channel
set y_gate [expr {$y_p + 1.37}]
rect metal1 [expr {$x_switch + 1.15}] [expr {$y_gate - 0.115}] [expr {$x_switch + 2.93}] [expr {$y_gate + 0.115}]
stub enp NG [expr {$x_switch + 2.04}] $y_gate
rect metal1 [expr {$x_switch + 3.87}] [expr {$y_gate - 0.115}] [expr {$x_switch + 4.72}] [expr {$y_gate + 0.115}]
stub timer SD [expr {$x_switch + 4.72}] $y_gate

# gate_filter runs between vss shields from the mirror to the switch, which are tied to the first
# dummy's gate. ibias carries the pin's ripple, and enp, which follows vdd, now runs to the
# bypass on the track below, where no gate_filter stub crosses it.
set x_shield [expr {$x_mirror - 7 * 1.9 - 0.65}]
set y_shield [expr {$y_n - 3.475}]
rect metal1 [expr {$x_shield - 0.13}] [expr {$y_shield - 0.16}] [expr {$x_shield + 0.13}] [expr {$y_shield + 0.16}]
rect via1 [expr {$x_shield - 0.13}] [expr {$y_shield - 0.13}] [expr {$x_shield + 0.13}] [expr {$y_shield + 0.13}]
foreach i {1 3} {
    set yt [expr {$y_n - 4.8 - 0.66 * $i}]
    rect metal2 [expr {$x_shield - 0.14}] [expr {$yt - 0.185}] [expr {$x_shield + 0.14}] [expr {$y_shield + 0.16}]
    rect via2 [expr {$x_shield - 0.14}] [expr {$yt - 0.14}] [expr {$x_shield + 0.14}] [expr {$yt + 0.14}]
    rect metal3 [expr {$x_shield - 0.3}] [expr {$yt - 0.17}] [expr {$x_switch + 0.1}] [expr {$yt + 0.17}]
    lappend span(NG,$i) [expr {$x_shield - 0.3}] [expr {$x_switch + 0.1}] shield
}

# XCTIM sits on XCBYP, and their bottom plates are joined, as both return to vdd
set x_cap [expr {$x_switch + 9.0}]
set x_end [mim XCBYP 20 $x_cap $y_cap bypass $y_vdd SD [expr {$x_switch + 5.6}]]
mim XCTIM 10 $x_cap [expr {$y_cap + 20.9}] timer "" SD [expr {$x_switch + 3.2}]
rect metal3 $x_cap [expr {$y_cap + 20.4}] [expr {$x_cap + 11.86}] [expr {$y_cap + 20.9}]

# vss runs along the periphery. vdd leaves the end of the array's rail on met2 over the vbp
# strap, and runs on met1 below XCFILTER and R_filter to keep supply ripple off the resistor.
rect metal1 [expr {$x_last + 1.9}] [expr {$y_vss - 0.15}] [expr {$x_switch - 0.6}] [expr {$y_vss + 0.15}]
set x_jog [expr {$x_last + 4.4}]
set x_riser [expr {$x_switch + 8.6}]
set y_low [expr {$y_res - 0.6}]
foreach {x y} [list [expr {$x_last + 1.6}] $y_vdd $x_jog $y_low] {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
rect metal2 [expr {$x_last + 1.4}] [expr {$y_vdd - 0.2}] [expr {$x_jog + 0.2}] [expr {$y_vdd + 0.2}]
rect metal2 [expr {$x_jog - 0.2}] [expr {$y_low - 0.2}] [expr {$x_jog + 0.2}] [expr {$y_vdd + 0.2}]
rect metal1 [expr {$x_jog - 0.3}] [expr {$y_low - 0.15}] [expr {$x_riser + 0.15}] [expr {$y_low + 0.15}]
rect metal1 [expr {$x_riser - 0.15}] [expr {$y_low - 0.15}] [expr {$x_riser + 0.15}] $y_vdd
rect metal1 [expr {$x_switch + 5.2}] [expr {$y_vdd - 0.15}] [expr {$x_end - 0.5}] [expr {$y_vdd + 0.15}]

# SUPPLY RAILS AND STRAPS
rail n -3.3 [expr {$x_last + 1.9}] $y_vdd
rail p 0.5 [expr {$x_last + 1.9}] $y_vss
rect metal1 -3.3 [expr {$y_vdd - 0.15}] -2.5 [expr {[row_y [expr {$rows - 1}]] - 1.05}]
set x_vbp [expr {$x_last + 3.0}]
rect metal1 [expr {$x_vbp - 0.3}] [expr {[track_y SD vbp] - 0.2}] [expr {$x_vbp + 0.3}] \
    [tcl::mathfunc::max {*}$vbp_rails]
stub vbp PG $x_vbp [track_y PG vbp]
stub vbp SD $x_vbp [track_y SD vbp]
rect nwell -3.8 [expr {$y_vdd - 0.4}] [expr {$x_last + 3.8}] [expr {[row_y [expr {$rows - 1}]] + 0.9}]

# vss rail up to met4
set x_vss 1.0
rect metal1 [expr {$x_vss - 0.13}] [expr {$y_vss - 0.16}] [expr {$x_vss + 0.13}] [expr {$y_vss + 0.16}]
rect via1 [expr {$x_vss - 0.13}] [expr {$y_vss - 0.13}] [expr {$x_vss + 0.13}] [expr {$y_vss + 0.13}]
rect metal2 [expr {$x_vss - 0.14}] [expr {$y_vss - 0.185}] [expr {$x_vss + 0.14}] [expr {$y_vss + 0.185}]
rect via2 [expr {$x_vss - 0.14}] [expr {$y_vss - 0.14}] [expr {$x_vss + 0.14}] [expr {$y_vss + 0.14}]
rect metal3 [expr {$x_vss - 0.25}] [expr {$y_vss - 0.25}] [expr {$x_vss + 0.25}] [expr {$y_vss + 0.25}]
rect via3 [expr {$x_vss - 0.16}] [expr {$y_vss - 0.16}] [expr {$x_vss + 0.16}] [expr {$y_vss + 0.16}]

# MET4 STRAPS
array set strap {
    vss 1.0  en 42.6  enb 48.0  enp 48.8  xswing 52.6  iswing 55.3  xbuf 58.5
    ibuf 59.3  sense 60.5  boost 67.0  ibias 77.0  itail 100.0
}
set pins {en ibias code4 code3 code2 code1 code0 itail iswing ibuf vss}
foreach net [array names strap] {
    set x $strap($net)
    set ys {}
    if {$net eq "vss"} {lappend ys $y_vss}
    foreach key [array names index *,$net] {
        set channel [lindex [split $key ,] 0]
        set yt [track_y $channel $net]
        lappend ys $yt
        rect via3 [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
        reach $channel $net $x
    }
    if {$net in $pins} {lappend ys [expr {$y_bottom + 0.17}]}
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# MET3 TRACKS
# Nets that share a track index must not overlap.
foreach key [lsort [array names points]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $points($key)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    set yt [track_y $channel $net]
    set slot $channel,$index($key)
    if {[info exists span($slot)]} {
        foreach {a b other} $span($slot) {
            if {$x1 < $b + 0.35 && $x2 > $a - 0.35} {error "$net meets $other on $slot"}
        }
    }
    lappend span($slot) $x1 $x2 $net
    rect metal3 $x1 [expr {$yt - 0.17}] $x2 [expr {$yt + 0.17}]
}

# PORTS
proc pin {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}
pin vdd metal1 -3.3 [expr {$y_p - 0.2}] -2.5 [expr {$y_p + 0.3}]
foreach net {vss en ibias code4 code3 code2 code1 code0 itail iswing ibuf} {
    set x $strap($net)
    pin $net metal4 [expr {$x - 0.17}] $y_bottom [expr {$x + 0.17}] [expr {$y_bottom + 0.34}]
}

select top cell
save porvex_dac
writeall force
quit -noprompt
