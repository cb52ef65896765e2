# ------------------------------------------------------------------
# comparator.tcl: comparator leaf cell, placed and wired
# ------------------------------------------------------------------

# ---------------------------------------------------------------- kit cells
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load comparator
tech unlock *

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# One cut a level from metal $from up to metal $to, with landing pads
# large enough for the minimum metal area between.
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} {
            rect metal$m [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        }
        rect via$m [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc device {generator params} {
    box 0 0 0 0
    magic::gencell $generator scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}
proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}
proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------- floorplan
# Two rows of npn13G2 at 5.8 um by 6.21 um share their substrate rings.
# Below, between and above the rows run Metal2 channels, one line a net;
# emitters take Metal3 lines, risers across a row take Metal4. The q_p
# collector line runs on Metal4 over the q_n line's channel, since the two
# side by side on Metal2 coupled 2.7 fF. Each latch base rises on its own
# Metal4 line beside its device: shared base lines between the rows ran
# along the hold emitters and loaded q_p and q_n unequally. The upper row
# runs two columns further at each end, and the edges move out with it,
# so the clock lines stay equal.
set pitch   5.8
set row1    19.0
set row2    [expr {$row1 + 6.21}]
set center  [expr {3.5 * $pitch}]
set left    [expr {$center - 36.2}]
set right   [expr {$center + 36.2}]
set yres    [expr {$row2 + 6.4}]
set yvcc    [expr {$yres + 3.0}]
set ydegen  11.6
set ybias   0.55
set yrail   -0.6

proc col {i} { return [expr {$i * $::pitch}] }

# channel lines
array set y [list \
    ck        [expr {$row1 - 1.7}] \
    shield    [expr {$row1 - 2.3}] \
    in_p      [expr {$row1 - 3.0}] \
    in_n      [expr {$row1 - 3.7}] \
    shield2   [expr {$row1 - 4.45}] \
    tail      [expr {$row1 - 2.3}] \
    landing   [expr {$row1 + 1.3}] \
    inj_n     [expr {$row1 + 1.9}] \
    inj_p     [expr {$row1 + 2.7}] \
    q_n       [expr {$row2 + 2.5}] \
    q_p       [expr {$row2 + 4.0}] \
]
array set collector_line [list \
    1,inj_n $y(inj_n) 1,inj_p $y(inj_p) 1,track $y(landing) 1,hold $y(landing) \
    2,q_n $y(q_n) 2,q_p $y(q_p)]
array set base_line [list \
    1,ck_p $y(ck) 1,ck_n $y(ck) 1,in_p $y(in_p) 1,in_n $y(in_n) \
    2,inj_n $y(inj_n) 2,inj_p $y(inj_p)]
array set emitter_line {emit_p 0.33 emit_n -0.33 tail 0 track 0 hold 0}

# ---------------------------------------------------------------- HBT rows
# The input pair interleaves as ABBAAB, track, neutraliser and latch
# pairs as ABBA, all in one orientation with the same stubs. Each
# neutraliser takes a track device's stubs to the same lines, so its
# base-collector overlap and wiring mirror those of the track device it
# cancels. They sit over the input collectors, where the load lines run
# already.
# name column row collector base emitter
set hbts {
                                  Q3   -2 2 q_n inj_p track
                                  Q4   -1 2 q_p inj_n track
    Q7  0 1 track ck_p tail       Q4B   0 2 q_p inj_n track
    Q1  1 1 inj_n in_p emit_p     Q3B   1 2 q_n inj_p track
    Q2  2 1 inj_p in_n emit_n     QN1   2 2 q_p inj_p inj_p
    Q2B 3 1 inj_p in_n emit_n     QN2   3 2 q_n inj_n inj_n
    Q1B 4 1 inj_n in_p emit_p     QN2B  4 2 q_n inj_n inj_n
    Q1C 5 1 inj_n in_p emit_p     QN1B  5 2 q_p inj_p inj_p
    Q2C 6 1 inj_p in_n emit_n     Q5    6 2 q_n q_p hold
    Q8  7 1 hold ck_n tail        Q6    7 2 q_p q_n hold
                                  Q6B   8 2 q_p q_n hold
                                  Q5B   9 2 q_n q_p hold
}

foreach {name i row c b e} $hbts {
    set x [col $i]
    set yrow [set row$row]
    place npn13G2 $name $x $yrow

    # collector up on the left, base down on the right
    set yc $collector_line($row,$c)
    vwire metal1 [expr {$x - 0.765}] [expr {$yrow + 1.01}] [expr {$yc + 0.15}]
    if {$c eq "track" || $c eq "hold"} {
        stack [expr {$x - 0.765}] $yc 1 3
    } elseif {$c eq "q_p"} {
        stack [expr {$x - 0.765}] $yc 1 4
        lappend ends($c,$yc) [expr {$x - 0.765}]
    } else {
        stack [expr {$x - 0.765}] $yc 1 2
        lappend ends($c,$yc) [expr {$x - 0.765}]
    }
    if {[info exists base_line($row,$b)]} {
        set yb $base_line($row,$b)
        vwire metal1 [expr {$x + 0.825}] [expr {$yb - 0.15}] [expr {$yrow - 1.02}]
        stack [expr {$x + 0.825}] $yb 1 2
        lappend ends($b,$yb) [expr {$x + 0.825}]
    } else {
        # latch base: beside its own device on Metal4 up to the other
        # collector line
        set xr [expr {$x + 1.4}]
        set yj [expr {$yrow - 1.6}]
        vwire metal1 [expr {$x + 0.825}] [expr {$yj - 0.15}] [expr {$yrow - 1.02}]
        hwire metal1 $yj [expr {$x + 0.675}] [expr {$xr + 0.15}]
        stack $xr $yj 1 4
        vwire metal4 $xr $yj $y($b) 0.4
        if {$b eq "q_n"} { stack $xr $y($b) 2 4 }
    }

    # A neutraliser's emitter joins its base inside the device, on Metal1
    # between the emitter strip and the base bar, and adds no wire.
    if {$e eq $b} {
        rect metal1 [expr {$x - 0.35}] [expr {$yrow - 1.02}] [expr {$x + 0.35}] [expr {$yrow - 0.785}]
    } else {
        stack $x [expr {$yrow + $emitter_line($e)}] 2 3
    }
}

# ---------------------------------------------------------------- resistors
set r_degen [device sg13g2::rppd {w 3 l 4.09 bar 0 guard 0 doports 0}]
set r_tail  [device sg13g2::rppd {w 2 l 2.64 bar 0 guard 0 doports 0}]
set r_load  [device sg13g2::rppd {w 3 l 3.22 bar 0 guard 0 doports 0}]
set r_latch [device sg13g2::rppd {w 4 l 2.95 bar 0 guard 0 doports 0}]

# degeneration pair under the input pair's centre, tail resistor beside
set xr3 26.5
place $r_degen R1 [expr {$center - 1.95}] $ydegen
place $r_degen R2 [expr {$center + 1.95}] $ydegen
place $r_tail  R3 $xr3 [expr {$ydegen - 2.325 - 1.6}]

# loads in a row above: latch loads outside, preamp loads inside
set xlatch 6.55
place $r_latch R6 [expr {$center - $xlatch}] $yres
place $r_load  R4 [expr {$center - 1.95}] $yres
place $r_load  R5 [expr {$center + 1.95}] $yres
place $r_latch R7 [expr {$center + $xlatch}] $yres

# ---------------------------------------------------------------- tail devices
set m_pre   [device sg13g2::sg13_lv_nmos {w 9 l 1 nf 8 guard 1 topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 90 doports 0}]
set m_latch [device sg13g2::sg13_lv_nmos {w 13 l 1 nf 8 guard 1 topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 90 doports 0}]
set xm1 37.5
set ym1 5.27
set xm2 4.76
set ym2 7.27
place $m_pre   M1 $xm1 $ym1
place $m_latch M2 $xm2 $ym2

# Even diffusion strips are sources on vss, odd ones drains: the outer
# strips sit next to the grounded guard ring.
set ypre_tail 6.075
set ylatch_tail 10.9
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xm1 - 5.52 + 1.38 * $k}]
    if {$k % 2} { stack $x $ypre_tail 2 3 } else { stack $x 2.8 2 3 }
}
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xm2 - 5.52 + 1.38 * $k}]
    if {$k % 2} { stack $x $ylatch_tail 2 3 } else { stack $x 3.4 2 3 }
}

# ---------------------------------------------------------------- Metal2 channels
foreach key [array names ends] {
    lassign [split $key ,] net yline
    set xs [lsort -real $ends($key)]
    set span($key) [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
}

# Each line of a differential pair spans the pair's common extent, so
# both carry the same length of wire.
proc lines_of {net} {
    set rows {}
    foreach key [array names ::span $net,*] {
        lappend rows [list $key [lindex [split $key ,] 1]]
    }
    return [lmap row [lsort -real -index 1 $rows] {lindex $row 0}]
}
foreach {a b} {in_p in_n inj_p inj_n q_p q_n} {
    foreach ka [lines_of $a] kb [lines_of $b] {
        set x1 [expr {min([lindex $span($ka) 0], [lindex $span($kb) 0])}]
        set x2 [expr {max([lindex $span($ka) 1], [lindex $span($kb) 1])}]
        set span($ka) [list $x1 $x2]
        set span($kb) [list $x1 $x2]
    }
}
foreach key [array names span] {
    lassign [split $key ,] net yline
    hwire [expr {$key eq "q_p,$y(q_p)" ? "metal4" : "metal2"}] $yline {*}$span($key)
}

# ports on the edges
hwire metal2 $y(in_p)  $left [expr {[col 1] + 0.9}]
hwire metal2 $y(in_n)  $left [expr {[col 1] + 0.9}]
hwire metal2 $y(inj_n) $left [col 1]
hwire metal2 $y(inj_p) $left [col 1]
hwire metal2 $y(q_n)   [expr {[col 9] - 1.0}] $right
hwire metal4 $y(q_p)   [expr {[col 9] - 1.0}] $right

# Clock lines of equal length: ck_n runs on past its base stub as far
# as ck_p's stub lies from the left edge.
set ck_length [expr {[col 0] + 0.975 - $left}]
hwire metal2 $y(ck) $left [expr {[col 0] + 0.975}]
hwire metal2 $y(ck) [expr {$right - $ck_length}] $right

# ---------------------------------------------------------------- emitters
hwire metal3 [expr {$row1 + 0.33}] [expr {[col 1] - 0.3}] [expr {[col 6] + 0.3}]
hwire metal3 [expr {$row1 - 0.33}] [expr {[col 1] - 0.3}] [expr {[col 6] + 0.3}]
hwire metal3 $row2 [expr {[col -2] - 0.3}] [expr {[col 1] + 0.3}] 0.4
hwire metal3 $row2 [expr {[col 6] - 0.3}] [expr {[col 9] + 0.3}] 0.4

# track and hold down to the clock pair's collectors
vwire metal3 [expr {[col 0] - 0.765}] $row2 $y(landing) 0.4
vwire metal3 [expr {[col 7] - 0.765}] $row2 $y(landing) 0.4

# tail: clock pair emitters to the latch tail's drains, the long run
# over the vss shield rather than the input lines
hwire metal3 $y(tail) [expr {[col 0] - 0.2}] [expr {[col 7] + 0.2}] 0.5
vwire metal3 [col 0] $row1 [expr {$ylatch_tail - 0.3}] 0.4
vwire metal3 [col 7] $row1 $y(tail) 0.4
hwire metal3 $ylatch_tail [expr {[col 0] - 0.2}] [expr {$xm2 + 4.36}] 0.6

# emitter lines down to the degeneration resistors
set ytop_degen [expr {$ydegen + 2.325}]
foreach {x yline} [list [expr {$center - 2.75}] [expr {$row1 + 0.33}] \
                        [expr {$center + 1.15}] [expr {$row1 - 0.33}]] {
    stack $x $yline 3 4
    vwire metal4 $x $yline $ytop_degen 0.4
    stack $x $ytop_degen 2 4
}

# degen node and pre_tail
set ybottom_degen [expr {$ydegen - 2.325}]
hwire metal2 $ybottom_degen [expr {$center - 1.95 - 1.43}] [expr {$xr3 + 0.93}] 0.37
stack $xr3 $ypre_tail 2 3
hwire metal3 $ypre_tail [expr {$xr3 - 0.3}] [expr {$xm1 + 4.3}] 0.55

# ---------------------------------------------------------------- risers to loads
set ybottom_load [expr {$yres - 1.89}]
# Metal3 under the q_p line on Metal4
foreach {x yline} [list [expr {$center - 1.15}] $y(inj_p) \
                        [expr {$center + 1.15}] $y(inj_n)] {
    stack $x $yline 2 3
    vwire metal3 $x $yline $ybottom_load 0.4
    stack $x $ybottom_load 2 3
}

# latch loads: R6 straight down to q_p, R7 over q_p to q_n
set ybottom_latch [expr {$yres - 1.755}]
vwire metal2 [expr {$center - $xlatch}] $y(q_p) $ybottom_latch 0.6
stack [expr {$center - $xlatch}] $y(q_p) 2 4
stack [expr {$center + $xlatch}] $ybottom_latch 2 3
stack [expr {$center + $xlatch}] $y(q_n) 2 3
vwire metal3 [expr {$center + $xlatch}] $y(q_n) $ybottom_latch 0.4

# ---------------------------------------------------------------- supplies
hwire metal2 $yvcc $left $right 0.6
foreach {x ypad} [list [expr {$center - $xlatch}] [expr {$yres + 1.755}] \
                       [expr {$center - 1.95}] [expr {$yres + 1.89}] \
                       [expr {$center + 1.95}] [expr {$yres + 1.89}] \
                       [expr {$center + $xlatch}] [expr {$yres + 1.755}]] {
    vwire metal2 $x $ypad $yvcc 0.6
}

# The vss rails keep clear of the guard rings' bottom edges, which run
# close to the gate bars, and join them through short straps.
hwire metal1 $yrail $left $right 0.8
hwire metal3 $yrail $left $right 0.8
foreach x [list [expr {$xm2 - 5.6}] [expr {$xm2 + 5.6}] [expr {$xm1 - 5.6}] [expr {$xm1 + 5.6}]] {
    vwire metal1 $x $yrail 0.2 0.4
}
for {set x [expr {$left + 1.0}]} {$x < $right} {set x [expr {$x + 6.0}]} {
    stack $x $yrail 1 3
}

# sources to the rails
hwire metal3 3.4 -3.2 [expr {$xm2 + 5.6}] 0.6
vwire metal3 -3.0 $yrail $y(shield) 0.4
hwire metal3 2.8 [expr {$xm1 - 5.8}] 44.5 0.6
vwire metal3 44.3 $yrail 3.1 0.4

# Two vss lines fence the clock and input lines alike; the upper one
# also ties the HBT rings through contacts down each shared ring.
foreach yline [list $y(shield) $y(shield2)] {
    hwire metal2 $yline $left $right
    stack -3.0 $yline 2 3
}
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {[col $i] - 2.9}]
    rect psc [expr {$x - 0.08}] [expr {$row1 - 2.9}] [expr {$x + 0.08}] [expr {$row2 + 3.4}]
    vwire metal1 $x [expr {$row1 - 2.95}] [expr {$row2 + 3.45}]
    stack $x $y(shield) 1 2
}
# contacts down the upper row's outer rings
foreach i {-2 -1 9 10} {
    set x [expr {[col $i] - 2.9}]
    rect psc [expr {$x - 0.08}] [expr {$row2 - 2.9}] [expr {$x + 0.08}] [expr {$row2 + 3.4}]
    vwire metal1 $x [expr {$row2 - 2.95}] [expr {$row2 + 3.45}]
}

# Beyond the lower row's ends the clock port lines would see the load
# lines across open field. A vss line on each side, tied to the last
# ring strap, stands between.
foreach {x1 x2 xtie} [list $left [expr {[col 0] - 2.9}] [expr {[col 0] - 2.9}] \
                          [expr {[col 7] + 2.9}] $right [expr {[col 7] + 2.9}]] {
    hwire metal2 $row1 $x1 $x2
    stack $xtie $row1 1 2
}

# nbias along the bottom gate bars
hwire metal2 $ybias $left [expr {$xm1 + 5.52}] 0.29

# ---------------------------------------------------------------- ports
foreach {name layer x yline} [list \
    in_p  metal2 $left  $y(in_p)   in_n  metal2 $left  $y(in_n) \
    ck_p  metal2 $left  $y(ck)     ck_n  metal2 $right $y(ck) \
    inj_p metal2 $left  $y(inj_p)  inj_n metal2 $left  $y(inj_n) \
    q_p   metal4 $right $y(q_p)    q_n   metal2 $right $y(q_n) \
    nbias metal2 $left  $ybias     vcc   metal2 $left  $yvcc \
    vss   metal3 $left  $yrail] {
    label_at $name $layer [expr {$x == $left ? $x + 0.15 : $x - 0.15}] $yline
}

gds write build/layout/comparator.gds
quit -noprompt
