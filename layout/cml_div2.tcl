# ==============================================================================
#  cml_div2.tcl         Magic layout of the CML divide-by-two
# ==============================================================================
# The master latch is drawn left of x = 0 and the slave is its mirror image, so
# every I net has a Q twin of the same shape. Units are um.

set out build/gds
file mkdir $out

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
set pitch   0.51
set half_x  10.2
set row_c   0.0
set row_d   5.05
set row_l   9.45
# high enough that the long loads' rings clear the latch pair's rings
set row_r   14.85
set load_w  4.0
set load_l  2.59
set trunk_x 4.4
set tail_x  0.5
set bias_y  -18.5

# drive row tracks, bottom to top
# A ground track on each side of every output gives all four the same neighbours.
set track_y [dict create vss_0 -2.8 ip -2.1 vss_1 -1.4 in -0.7 \
    vss_2 0.0 qp 0.7 vss_3 1.4 qn 2.1 vss_4 2.8]
set track_half 0.1

# ------------------------------------------------------------------------------
#  Drawing helpers
# ------------------------------------------------------------------------------
set side 1
set names {}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc gx {x} {
    return [expr {$::side * ($x - $::half_x)}]
}

proc net {name} {
    if {[dict exists $::names $name]} {return [dict get $::names $name]}
    return $name
}

proc rect {layer x1 y1 x2 y2} {
    set left  [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set lower [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box values $left $lower $right $upper
    paint $layer
}

# latch-local rectangle, mirrored for the slave
proc lrect {layer x1 y1 x2 y2} {
    rect $layer [gx $x1] $y1 [gx $x2] $y2
}

proc via {layer x y {wide 0.29} {tall 0.29}} {
    rect $layer [expr {$x - $wide / 2}] [expr {$y - $tall / 2}] \
        [expr {$x + $wide / 2}] [expr {$y + $tall / 2}]
}

proc lvia {layer x y {wide 0.29} {tall 0.29}} {
    via $layer [gx $x] $y $wide $tall
}

# via stack from metal2 to metal5 with pads of minimum area
proc stack {x y {from 2} {to 5} {wide 0.4}} {
    via m$from $x $y $wide $wide
    for {set level $from} {$level < $to} {incr level} {
        via m[expr {$level + 1}] $x $y $wide $wide
        via via$level $x $y [expr {$wide - 0.11}] [expr {$wide - 0.11}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

array set cells {}
proc device {generator args} {
    set key "$generator $args"
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    return $::cells($key)
}

proc place {cell name x y {orient 0}} {
    getcell $cell child 0 0 parent ${x}um ${y}um $orient
    identify $name
}

# ------------------------------------------------------------------------------
#  Transistor rows
# ------------------------------------------------------------------------------
# Strips are counted from the left end of a device. The upper net (output or
# tail) takes the odd strips, which are all inner ones, and the lower net the
# even strips.
proc strip_x {cx nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * $::pitch}]
}

proc finger_x {cx nf j} {
    return [expr {$cx + ($j - $nf / 2.0 + 0.5) * $::pitch}]
}

# A full guard ring runs 0.16 um from both gate straps. Where the gates are
# outputs, the ring keeps metal only on its sides (open) or also on top (top).
proc nmos {name cx cy nf w {ring full}} {
    set options {}
    if {$ring eq "open"} {set options {full_metal 0 gtc 0 gbc 0}}
    if {$ring eq "top"}  {set options {full_metal 0 gbc 0}}
    set cell [device sg13_lv_nmos w $w l 0.13 nf $nf guard 1 conn_gates 1 \
        diffcov 50 viasrc -40 viadrn +40 {*}$options]
    set orient 0
    if {$::side < 0} {set orient h}
    place $cell [net $name] [gx $cx] $cy $orient
}

# Narrow metal3 strap at the top end of the odd strips or the bottom end of the
# even strips. The device has half-height contacts and its vias only at those
# ends, so the two straps never overlap the other net's strips.
proc strap {cx cy nf w which {left ""} {right ""}} {
    set edge [expr {$w / 2.0 - 0.185}]
    set reach [expr {max(($w - 0.14) / 4.0, $edge - 0.6)}]
    set inner [expr {$cy + $reach}]
    set outer [expr {$cy + $edge}]
    set first 1
    if {$which eq "lower"} {
        set inner [expr {$cy - $reach}]
        set outer [expr {$cy - $edge}]
        set first 0
    }
    # The generator draws its via1 run past the half-height contacts with too
    # little metal1 around it (V1.c), so the run gets a full-width metal1 strip.
    set run_end [expr {($w - 0.14) / 2.0 - 0.165}]
    set run_start [expr {$run_end - 0.4 * ($w - 0.14) - 0.005}]
    set sign [expr {$which eq "lower" ? -1 : 1}]
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [strip_x $cx $nf $k]
        lrect m1 [expr {$x - 0.13}] [expr {$cy + $sign * $run_start}] \
            [expr {$x + 0.13}] [expr {$cy + $sign * $run_end}]
        lrect via2 [expr {$x - 0.1}] $inner [expr {$x + 0.1}] $outer
    }
    if {$left eq ""} {set left [expr {[strip_x $cx $nf $first] - 0.15}]}
    if {$right eq ""} {set right [expr {[strip_x $cx $nf [expr {$nf - $first}]] + 0.15}]}
    lrect m3 $left $inner $right $outer
    return [expr {($inner + $outer) / 2.0}]
}

# metal3 pads from the finger nearest stub_x on both gate straps, joined by a
# metal4 stub that may run on across the tracks
proc gates {cx cy nf w stub_x {bottom ""} {top ""}} {
    set finger [finger_x $cx $nf 0]
    for {set j 1} {$j < $nf} {incr j} {
        set x [finger_x $cx $nf $j]
        if {abs($x - $stub_x) < abs($finger - $stub_x)} {set finger $x}
    }
    foreach sign {1 -1} {
        set inner [expr {$cy + $sign * ($w / 2.0 + 0.075)}]
        set outer [expr {$cy + $sign * ($w / 2.0 + 0.365)}]
        lrect via2 [expr {$finger - 0.1}] $inner [expr {$finger + 0.1}] $outer
        lrect m3 [expr {min($finger, $stub_x) - 0.3}] $inner \
            [expr {max($finger, $stub_x) + 0.3}] $outer
        lvia via3 $stub_x [expr {($inner + $outer) / 2.0}]
    }
    set reach [expr {$w / 2.0 + 0.365}]
    if {$bottom eq ""} {set bottom [expr {$cy - $reach}]}
    if {$top eq ""} {set top [expr {$cy + $reach}]}
    lrect m4 [expr {$stub_x - 0.2}] [expr {min($cy - $reach, $bottom)}] \
        [expr {$stub_x + 0.2}] [expr {max($cy + $reach, $top)}]
}

# metal1 bridge between two guard rings
proc bridge {x1 y1 x2 y2} {
    lrect m1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
#  One latch
# ------------------------------------------------------------------------------
proc latch {} {
    global row_c row_d row_l row_r load_w load_l trunk_x tail_x track_y

    # clock pair: latch tail left, drive tail right
    nmos xmc2 -2.9 $row_c 8 4.25
    nmos xmc1  2.9 $row_c 8 3.25
    set ml_at [strap -2.9 $row_c 8 4.25 upper "" [expr {-$tail_x + 0.2}]]
    set md_at [strap  2.9 $row_c 8 3.25 upper [expr {$tail_x - 0.2}] ""]
    set vss_left  [strap -2.9 $row_c 8 4.25 lower]
    set vss_right [strap  2.9 $row_c 8 3.25 lower]
    gates -2.9 $row_c 8 4.25 -2.9
    gates  2.9 $row_c 8 3.25  2.9

    # drive pair
    # Every drive gate stub spans all four output tracks, so I and Q see equal stubs.
    set stub_low  [expr {$row_d + [dict get $track_y ip] - 0.145}]
    set stub_high [expr {$row_d + [dict get $track_y qn] + 0.145}]
    nmos xmd1 -2.9 $row_d 8 2 open
    nmos xmd2  2.9 $row_d 8 2 open
    set in_drive [strap -2.9 $row_d 8 2 upper]
    set ip_drive [strap  2.9 $row_d 8 2 upper]
    set md_pair  [strap -2.9 $row_d 8 2 lower "" 0.1]
    strap 2.9 $row_d 8 2 lower -0.1 ""
    gates -2.9 $row_d 8 2 -2.0 $stub_low $stub_high
    gates  2.9 $row_d 8 2  2.0 $stub_low $stub_high

    # latch pair
    nmos xml1 -4.94 $row_l 16 3 top
    nmos xml2  4.94 $row_l 16 3 top
    set in_latch [strap -4.94 $row_l 16 3 upper]
    set ip_latch [strap  4.94 $row_l 16 3 upper]
    set ml_pair  [strap -4.94 $row_l 16 3 lower "" 0.1]
    strap 4.94 $row_l 16 3 lower -0.1 ""
    gates -4.94 $row_l 16 3 -7.0
    gates  4.94 $row_l 16 3  7.0

    # tails
    lvia via3 [expr {-$tail_x}] $ml_at
    lvia via3 [expr {-$tail_x}] $ml_pair
    lrect m4 [expr {-$tail_x - 0.2}] [expr {$ml_at - 0.2}] \
        [expr {-$tail_x + 0.2}] [expr {$ml_pair + 0.2}]
    lvia via3 $tail_x $md_at
    lvia via3 $tail_x $md_pair
    lrect m4 [expr {$tail_x - 0.2}] [expr {$md_at - 0.2}] \
        [expr {$tail_x + 0.2}] [expr {$md_pair + 0.2}]

    # clock sources to the ground rail
    foreach x {-4.5 -3.7 -2.1 -1.3} {
        lvia via3 $x $vss_left
        lvia via3 $x -3.95
        lrect m4 [expr {$x - 0.2}] -4.2 [expr {$x + 0.2}] [expr {$vss_left + 0.2}]
        lvia via3 [expr {-$x}] $vss_right
        lvia via3 [expr {-$x}] -3.95
        lrect m4 [expr {-$x - 0.2}] -4.2 [expr {-$x + 0.2}] [expr {$vss_right + 0.2}]
    }

    # loads
    set load [device rppd w $load_w l $load_l bar 0]
    place $load [net xrlin] [gx [expr {-$trunk_x}]] $row_r
    place $load [net xrlip] [gx $trunk_x] $row_r

    # output trunks: drains, track, load
    set top [expr {$row_r - $load_l / 2.0 - 0.24}]
    foreach {sign name drive latch} [list -1 in $in_drive $in_latch 1 ip $ip_drive $ip_latch] {
        set x [expr {$sign * $trunk_x}]
        lvia via3 $x $drive
        lvia via3 $x $latch
        lrect m4 [expr {$x - 0.1}] [expr {$row_d + [dict get $track_y ip] - 0.145}] \
            [expr {$x + 0.1}] [expr {$top + 0.145}]
        lvia via4 $x [expr {$row_d + [dict get $track_y [net $name]]}] 0.29 0.2
        lvia via2 $x $top
        lrect m3 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        lvia via3 $x $top
    }

    # drive gates onto the tracks
    lvia via4 -2.0 [expr {$row_d + [dict get $track_y [net qn]]}] 0.29 0.2
    lvia via4  2.0 [expr {$row_d + [dict get $track_y [net qp]]}] 0.29 0.2

    # latch cross-coupling jumpers
    set upper [expr {$row_l + 0.5}]
    set lower [expr {$row_l - 0.5}]
    lrect m5 -7.1 [expr {$upper - 0.1}] [expr {$trunk_x + 0.1}] [expr {$upper + 0.1}]
    lvia via4 -7.0 $upper
    lvia via4 $trunk_x $upper
    lrect m5 [expr {-$trunk_x - 0.1}] [expr {$lower - 0.1}] 7.1 [expr {$lower + 0.1}]
    lvia via4 7.0 $lower
    lvia via4 [expr {-$trunk_x}] $lower

    # load supply
    set supply [expr {$row_r + $load_l / 2.0 + 0.24}]
    foreach x [list [expr {-$trunk_x}] $trunk_x] {
        lvia via2 $x $supply 1.6 0.29
        lrect m3 [expr {$x - 0.85}] [expr {$supply - 0.2}] [expr {$x + 0.85}] [expr {$supply + 0.2}]
        lvia via3 $x $supply 1.6 0.29
        lrect m4 [expr {$x - 0.85}] [expr {$supply - 0.2}] [expr {$x + 0.85}] [expr {$supply + 0.2}]
        lvia via4 $x $supply 1.6 0.29
    }

    # latch ring corners
    # A ring with metal on top only leaves its side strips loose at the corners.
    foreach cx {-4.94 4.94} {
        foreach sign {-1 1} {
            set inner [expr {$cx + $sign * 4.51}]
            set outer [expr {$cx + $sign * 4.67}]
            lrect m1 $inner [expr {$row_l + 1.75}] $outer [expr {$row_l + 2.17}]
            lrect m1 [expr {$cx + $sign * 4.25}] [expr {$row_l + 2.01}] $outer [expr {$row_l + 2.17}]
        }
    }

    # guard ring bridges
    # The drive rings have side metal only, so the bridges land on their sides.
    bridge -5.53 2.7 -5.37 3.9
    bridge -0.43 2.7 -0.27 3.9
    bridge  0.27 2.2  0.43 3.9
    bridge  5.37 2.2  5.53 3.9
    bridge -0.43 6.3 -0.27 7.7
    bridge  0.27 6.3  0.43 7.7
    set ring_foot [expr {$row_r - $load_l / 2.0 - 0.98}]
    bridge -5.5 11.5 -5.0 $ring_foot
    bridge  5.0 11.5  5.5 $ring_foot
    bridge -0.4 -1.5 0.4 -1.0

    # guard rings down to the ground rail
    # Narrow strips keep the ring a narrow line beside the gate strap (M1.e).
    foreach x {-5.0 -4.1 -1.7 -0.8} {
        lrect m1 [expr {$x - 0.1}] -3.5 [expr {$x + 0.1}] -2.7
        lrect m1 [expr {-$x - 0.1}] -3.5 [expr {-$x + 0.1}] -2.2
    }
}

# ------------------------------------------------------------------------------
#  Top cell
# ------------------------------------------------------------------------------
load cml_div2
select top cell
edit
box values 0 0 0 0

set side 1
set names {}
latch

set side -1
set names [dict create in qn ip qp qn ip qp in md sd ml sl ckp ckn ckn ckp \
    xmc1 xmc3 xmc2 xmc4 xmd1 xmd3 xmd2 xmd4 xml1 xml3 xml2 xml4 \
    xrlin xrlqn xrlip xrlqp]
latch

set side 1
set names {}

# ground rail
set rail_left  -20.4
set rail_right  20.4
rect m1   $rail_left -4.6 $rail_right -3.3
rect m2   $rail_left -4.6 $rail_right -3.3
rect via1 [expr {$rail_left + 0.2}] -4.5 [expr {$rail_right - 0.2}] -3.4
rect via2 [expr {$rail_left + 0.2}] -4.5 [expr {$rail_right - 0.2}] -3.4
rect m3   $rail_left -4.6 $rail_right -3.3

# drive tracks, all of one length
# Outputs stop just past the outer trunks, and the ground tracks run on to
# their ties, so every output keeps a ground track on each side.
set track_end 16.4
set output_end 14.75
dict for {name offset} $track_y {
    set y [expr {$row_d + $offset}]
    set end $output_end
    if {[string match vss_* $name]} {set end $track_end}
    rect m5 -$end [expr {$y - $track_half}] $end [expr {$y + $track_half}]
}
foreach x [list -16.2 16.2] {
    dict for {name offset} $track_y {
        if {[string match vss_* $name]} {via via4 $x [expr {$row_d + $offset}] 0.29 0.2}
    }
    rect m4 [expr {$x - 0.2}] -4.2 [expr {$x + 0.2}] [expr {$row_d + [dict get $track_y vss_4] + 0.2}]
    via via3 $x -3.95
}

# clock tracks, all of one length
set clock_end 17.4
foreach {name y} {ckp 0.6 ckn -0.6} {
    rect m5 -$clock_end [expr {$y - 0.1}] $clock_end [expr {$y + 0.1}]
}
foreach {x y} [list [gx -2.9] -0.6 [gx 2.9] 0.6] {
    via via4 $x $y
    via via4 [expr {-$x}] [expr {-$y}]
}

# supply rail
rect m5 -20.4 14.6 20.4 16.6

# ------------------------------------------------------------------------------
#  Bias and coupling
# ------------------------------------------------------------------------------
set coupling [device cap_cmim w 10 l 10]
set filter   [device cap_cmim w 20 l 20]
set feed     [device rppd w 0.5 l 19 bar 0]
set diode    [device sg13_lv_nmos w 0.6 l 0.13 nf 1 guard 1]

# The caps keep their inner and upper edges where the 7 um caps had them, so
# the feed straps and clock drops still land on their lower plates.
place $coupling xccp -19.5 -10.8
place $coupling xccn  19.5 -10.8
place $filter   xcbias 0 -15.8
place $feed     xrbiasp -12.6 $bias_y
place $feed     xrbiasn  12.6 $bias_y
place $feed     xrfilt 0 -31.0 90
place $diode    xmbias 13.2 -31.0

# clock drops onto the coupling caps and feed resistors
set feed_top [expr {$bias_y + 9.74}]
foreach sign {-1 1} track {0.6 -0.6} {
    set x [expr {$sign * 17.2}]
    via via4 $x $track
    rect m4 [expr {$x - 0.2}] -5.1 [expr {$x + 0.2}] [expr {$track + 0.2}]
    rect m5 [expr {$x - 0.3}] -5.4 [expr {$x + 0.3}] -4.8
    via via4 $x -5.0
    set x [expr {$sign * 12.6}]
    stack $x $feed_top
    rect m5 [expr {$sign * 13.95}] [expr {$feed_top - 0.2}] [expr {$x - $sign * 0.2}] [expr {$feed_top + 0.2}]
}

# filter cap ground plate up to the rail
rect m5 -3.0 -5.4 3.0 -3.4
via via4 0 -4.0 5.6 0.6
rect m4 -3.0 -4.4 3.0 -3.6
via via3 0 -4.0 5.6 0.6

# feed resistor rings up to the rail
foreach x {-12.6 12.6} {
    rect m1 [expr {$x - 0.3}] [expr {$bias_y + 10.5}] [expr {$x + 0.3}] -4.5
}

# vbf: filter cap top plate, feed resistors and filter resistor
set feed_bottom [expr {$bias_y - 9.74}]
rect m6 -13.45 -29.1 13.45 -27.46
rect m6 -0.82 -27.5 0.82 -24.9
foreach x {-12.6 12.6} {
    stack $x $feed_bottom 2 5 0.7
    via via5 $x $feed_bottom 0.62 0.62
    rect m6 [expr {$x - 0.82}] [expr {$feed_bottom - 0.82}] [expr {$x + 0.82}] -27.46
}
stack -9.74 -31.0 2 5 0.7
via via5 -9.74 -31.0 0.62 0.62
rect m6 -10.6 -31.82 -8.96 -28.0

# ib: filter resistor to the bias diode
rect m2 9.6 -31.1 13.045 -30.9
rect m2 12.845 -31.165 13.045 -30.335
rect m2 12.845 -30.625 13.3 -30.335

# bias diode source and rings to ground
rect m1 13.4 -31.1 14.05 -30.9
rect m1 10.45 -31.3 12.4 -30.7
rect m1 -13.3 -30.3 -10.45 -28.95
rect m1 10.45 -30.3 12.0 -28.95

# bias diode lower gate pad and source strip, grown to minimum area
rect m2 12.9 -31.665 13.5 -31.375
rect m2 13.355 -31.165 13.8 -30.835

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------
proc track_box {name} {
    set y [expr {$::row_d + [dict get $::track_y $name]}]
    return [list -1.0 [expr {$y - $::track_half}] 1.0 [expr {$y + $::track_half}]]
}

set index 1
foreach {name layer place} [list \
    inp m6 {-19.0 -10.3 -17.0 -8.3} \
    inn m6 {17.0 -10.3 19.0 -8.3} \
    ip  m5 [track_box ip] \
    in  m5 [track_box in] \
    qp  m5 [track_box qp] \
    qn  m5 [track_box qn] \
    ib  m2 {10.0 -31.1 11.0 -30.9} \
    vdd m5 {-1.0 14.6 1.0 16.6} \
    vss m3 {-1.0 -4.6 1.0 -3.3}] {
    port_label $name $layer {*}$place $index
    incr index
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------
select top cell
puts "cml_div2 bbox [box values]"
gds write $out/cml_div2.gds
quit -noprompt
