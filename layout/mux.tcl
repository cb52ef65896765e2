# ------------------------------------------------------------------
# mux.tcl: layout of the CML 2:1 mux with forcing path
# ------------------------------------------------------------------
# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }

# Square via pads from metal FROM up to metal TO.
proc stack {x y from to {s 0.4}} {
    set h [expr {$s/2}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

# Substrate tie from X1 to X2 centred on Y, with contacts and Metal1.
proc tie {x1 x2 y} {
    rect  psd    $x1 [expr {$y-0.35}] $x2 [expr {$y+0.35}]
    rect  psc    [expr {$x1+0.1}] [expr {$y-0.2}] [expr {$x2-0.1}] [expr {$y+0.2}]
    hwire metal1 $y $x1 $x2 0.5
}

proc place {name cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}
proc device {name type x y args} {
    place $name [magic::gencell_makecell sg13g2::$type {*}$args] $x $y
}

set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

# ---------------------------------------------------------------- kit cells
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create mux
load mux

# ---------------------------------------------------------------- floorplan
set xc 18.8                  ;# select pair and its tail
set yd 52.0                  ;# data pairs and loads
set ys 41.6                  ;# select and forcing pairs
set yt 29.0                  ;# tails and gate capacitors
set xedge 50.6

set xq  [list [expr {$xc-10.8}] [expr {$xc-3.6}] [expr {$xc+3.6}] [expr {$xc+10.8}]]
set xea [expr {$xc-7.2}]     ;# emit_a drop
set xeb [expr {$xc+7.2}]     ;# emit_b drop
set x5 [expr {$xc-3.6}]
set x6 [expr {$xc+3.6}]
set x7 [expr {$xc-11.22}]    ;# npn13G2V emitters
set x8 [expr {$xc+11.22}]
set xr1 36.5
set xr2 42.5
set xm1 $xc
set xm2 44.17
set xc1 6.6
set xc2 31.5

# ---------------------------------------------------------------- data pairs and loads
# Q1..Q4 share one orientation (base up); loads R1 and R2 side by side.
foreach name {Q1 Q2 Q3 Q4} x $xq { place $name npn13G2 $x $yd 180 }
device R1 rppd $xr1 $yd w 4 l 3.58 bar 0
device R2 rppd $xr2 $yd w 4 l 3.58 bar 0

set y_yp [expr {$yd-5.2}]
set y_yn [expr {$yd-4.6}]
set y_ea [expr {$ys+4.3}]
set top  [expr {$yd+4.0}]

foreach name {a_p a_n b_p b_n} x $xq bus [list $y_yn $y_yp $y_yn $y_yp] {
    vwire metal1 $x [expr {$yd+1.1}] $top 0.4
    vwire metal1 $x [expr {$yd-1.1}] [expr {$yd-5.4}] 0.4
    stack $x $bus 1 3
}
foreach pair {{0 1} {2 3}} xe [list $xea $xeb] {
    hwire metal2 $yd [lindex $xq [lindex $pair 0]] [lindex $xq [lindex $pair 1]] 0.6
    vwire metal2 $xe $yd $y_ea 0.4
    stack $xe $y_ea 1 2
}
hwire metal3 $y_yp [expr {[lindex $xq 0]-0.3}] $xedge
hwire metal3 $y_yn [expr {[lindex $xq 0]-0.3}] $xedge
foreach x [list $xr1 $xr2] bus [list $y_yp $y_yn] {
    vwire metal2 $x [expr {$yd-2.0}] [expr {$yd-5.4}] 0.4
    stack $x $bus 2 3
    vwire metal2 $x [expr {$yd+2.0}] $top 0.4
}

# ---------------------------------------------------------------- select and forcing pairs
place Q7 npn13G2V [expr {$x7-3.87}] [expr {$ys-3.6}]
place Q5 npn13G2 $x5 $ys
place Q6 npn13G2 $x6 $ys
place Q8 npn13G2V [expr {$x8-3.87}] [expr {$ys-3.6}]

set y_selp   [expr {$ys-4.4}]
set y_seln   [expr {$ys-5.0}]
set y_forced [expr {$ys-6.6}]

# collectors to emit_a and emit_b
foreach x [list $x7 $x5 $x6 $x8] from {1.6 1.1 1.1 1.6} {
    vwire metal1 $x [expr {$ys+$from}] [expr {$y_ea+0.2}] 0.4
}
hwire metal1 $y_ea [expr {$x7-0.2}] [expr {$x5+0.2}] 0.4
hwire metal1 $y_ea [expr {$x6-0.2}] [expr {$x8+0.2}] 0.4

# Select bases: both tracks run the same length, both drops end at one height.
foreach x [list $x5 $x6] track [list $y_selp $y_seln] {
    vwire metal1 $x [expr {$ys-1.1}] [expr {$y_selp-0.2-0.6}] 0.4
    stack $x $track 1 3
}
hwire metal3 $y_selp 0 [expr {$x6+0.5}]
hwire metal3 $y_seln 0 [expr {$x6+0.5}]

# select emitters to the select tail
hwire metal2 $ys $x5 $x6 0.6
vwire metal2 $xc $ys [expr {$yt+6.2}] 0.4

# forced emitters out sideways to the forced bus
hwire metal2 $ys [expr {$x7-4.9}] $x7 0.6
vwire metal2 [expr {$x7-4.7}] $ys $y_forced 0.4
hwire metal2 $ys $x8 [expr {$x8+4.9}] 0.6
vwire metal2 [expr {$x8+4.7}] $ys $y_forced 0.4
stack [expr {$x7-4.7}] $y_forced 2 3
stack [expr {$x8+4.7}] $y_forced 2 3
hwire metal3 $y_forced [expr {$x7-4.9}] [expr {$xm2+4.24}]

# pick_a and pick_b bases down to the logic
foreach x [list $x7 $x8] {
    vwire metal1 $x [expr {$ys-1.6}] [expr {$ys-4.2}] 0.4
    stack $x [expr {$ys-4.0}] 1 2
}

# ---------------------------------------------------------------- tails and gate capacitors
set finger {w 11 l 1 nf 8 conn_gates 1 viagate 0}
device M1 sg13_lv_nmos $xm1 $yt {*}$finger
device M2 sg13_lv_nmos $xm2 $yt {*}$finger
device C1 cap_cmim $xc1 $yt w 10 l 10
device C2 cap_cmim $xc2 $yt w 10 l 10

set y_rail 19.7
set y_gstack [expr {$yt-7.2}]

# Drains are the inner four strips, to keep the emitter nodes light.
foreach xm [list $xm1 $xm2] ytop [list [expr {$yt+6.2}] $y_forced] {
    foreach dx {-4.14 -1.38 1.38 4.14} {
        vwire metal2 [expr {$xm+$dx}] [expr {$yt+5.0}] $ytop 0.2
    }
    hwire metal2 [expr {$yt+6.2}] [expr {$xm-4.24}] [expr {$xm+4.24}] 0.4
    foreach dx {-5.52 -2.76 0 2.76 5.52} {
        vwire metal2 [expr {$xm+$dx}] [expr {$yt-5.0}] [expr {$y_rail-0.2}] 0.2
        stack [expr {$xm+$dx}] $y_rail 1 4
    }
}
foreach dx {-4.14 -1.38 1.38 4.14} {
    rect via2 [expr {$xm2+$dx-0.1}] [expr {$y_forced-0.15}] [expr {$xm2+$dx+0.1}] [expr {$y_forced+0.15}]
}

# Top plates reach the tail gates through a TopVia1 stack below each capacitor.
foreach xcap [list $xc1 $xc2] xm [list $xm1 $xm2] {
    set xs [expr {$xcap+3.4}]
    rect metal6 [expr {$xs-0.82}] [expr {$yt-4.0}] [expr {$xs+0.82}] [expr {$y_gstack-0.82}]
    rect metal5 [expr {$xs-0.5}] [expr {$y_gstack-0.5}] [expr {$xs+0.5}] [expr {$y_gstack+0.5}]
    rect via5 [expr {$xs-0.4}] [expr {$y_gstack-0.4}] [expr {$xs+0.4}] [expr {$y_gstack+0.4}]
    stack $xs $y_gstack 1 5
    vwire metal1 $xs $y_gstack [expr {$yt-5.64}] 0.4
    rect metal1 [expr {$xs-0.2}] [expr {$yt-5.8}] [expr {$xm-5.4}] [expr {$yt-5.64}]
    rect metal5 [expr {$xcap-5.6}] [expr {$yt-5.0}] [expr {$xcap-4.6}] [expr {$y_rail-0.25}]
    rect via4 [expr {$xcap-5.3}] [expr {$y_rail-0.2}] [expr {$xcap-4.9}] [expr {$y_rail+0.2}]
}
hwire metal4 $y_rail 0 $xedge 0.5

# load guard rings to vss
set xg [expr {($xr1+$xr2)/2}]
hwire metal1 $yd [expr {$xg-0.6}] [expr {$xg+0.6}] 0.4
stack $xg $yd 1 4
vwire metal4 $xg $y_rail $yd 0.6

# ---------------------------------------------------------------- logic
# Gates meet in the middle channel; sources and drains run out to the
# channels above the PMOS row and below the NMOS row.
set yn 7.0
set yp 12.4
set n_track {vss 1.5 gate_force 2.1 gate_select 2.7 nbias 3.3 forced 3.9 pick_b 4.5 pick_a 5.1 other 5.7 normal 6.3}
set g_track {normal 9.3 other 9.9 force 10.5 force_sel 11.1}
# stack_a and stack_b share one track in two pieces
set p_track {stack_a 15.3 stack_b 15.3 normal 15.9 other 16.5 pick_a 17.1 pick_b 17.7 vdd 18.3}

# name x w gate left right
set nmos_list {
    M8  3.0  0.3 force     normal      vss
    M4  5.0  1.0 force     gate_select vss
    M5  8.8  1.0 force     nbias       gate_force
    M10 12.4 0.3 force_sel other       vss
    M18 14.6 0.5 force_sel pick_b      vss
    M17 17.4 0.5 normal    pick_b      vss
    M13 19.6 0.5 normal    vss         pick_a
    M14 21.8 0.5 other     vss         pick_a
    M19 24.0 0.5 normal    forced      vss
    M3  26.2 1.0 normal    nbias       gate_select
    M6  32.0 1.0 normal    gate_force  vss
}
set pmos_list {
    M7  3.0  0.5 force     normal      vdd
    M9  12.4 0.5 force_sel other       vdd
    M16 14.6 2.0 force_sel pick_b      stack_b
    M15 17.4 2.0 normal    stack_b     vdd
    M11 19.6 2.0 normal    vdd         stack_a
    M12 21.8 2.0 other     stack_a     pick_a
}
# name x n-track g-track p-track reach
set links {
    pick_a      7.58  pick_a      {}     pick_a  37.6
    gate_select 10.0  gate_select {}     {}      21.8
    normal      11.2  normal      normal normal  {}
    other       16.0  other       other  other   {}
    forced      28.0  forced      {}     {}      35.0
    pick_b      30.02 pick_b      {}     pick_b  37.6
    gate_force  34.9  gate_force  {}     {}      21.8
}

# The kit's gate contact on a small device crowds its source and drain
# pads, so each gate gets its own contact 0.38 um beyond the active edge.
proc gate {x edge dir track} {
    set yc [expr {$edge+$dir*0.38}]
    set yv [expr {$yc+$dir*0.35}]
    rect poly [expr {$x-0.065}] $edge [expr {$x+0.065}] $yc
    rect poly [expr {$x-0.15}] [expr {$yc-0.15}] [expr {$x+0.15}] [expr {$yc+0.15}]
    rect pc [expr {$x-0.08}] [expr {$yc-0.08}] [expr {$x+0.08}] [expr {$yc+0.08}]
    rect metal1 [expr {$x-0.15}] [expr {$yc-$dir*0.13}] [expr {$x+0.15}] [expr {$yv+$dir*0.15}]
    rect via1 [expr {$x-0.15}] [expr {$yv-0.15}] [expr {$x+0.15}] [expr {$yv+0.15}]
    vwire metal2 $x $yv [expr {$track+$dir*-0.15}] 0.3
    stack $x $track 2 3 0.3
}
foreach {type devices tracks dir} [list sg13_lv_nmos $nmos_list $n_track 1 sg13_lv_pmos $pmos_list $p_track -1] {
    set ybase [expr {$dir > 0 ? $yn : $yp}]
    foreach {name x w gate_net left right} $devices {
        set y [expr {$ybase+$w/2}]
        device $name $type $x $y w $w l 0.13 nf 1 topc 0 botc 0 viagate 0
        foreach dx {-0.255 0.255} net [list $left $right] {
            set yt_net [dict get $tracks $net]
            vwire metal2 [expr {$x+$dx}] $y [expr {$yt_net-$dir*0.15}] 0.2
            vwire metal1 [expr {$x+$dx}] $y [expr {$y-$dir*($w/2+0.2)}] 0.26
            rect via2 [expr {$x+$dx-0.1}] [expr {$yt_net-0.15}] [expr {$x+$dx+0.1}] [expr {$yt_net+0.15}]
        }
        set edge [expr {$dir > 0 ? $yn+$w : $yp}]
        gate $x $edge $dir [dict get $g_track $gate_net]
    }
}
foreach {name x n g p reach} $links {
    set ytop [expr {$reach eq {} ? [dict get $p_track $p] : $reach}]
    vwire metal2 $x [dict get $n_track $n] $ytop 0.3
    foreach {tracks net} [list $n_track $n $g_track $g $p_track $p] {
        if {$net ne {}} { stack $x [dict get $tracks $net] 2 3 0.3 }
    }
}

# forced link onto the forced bus
stack 28.0 $y_forced 2 3 0.3

# tracks between the leftmost and rightmost contact of each net
proc span {tracks devices side} {
    set extent [dict create]
    foreach {name x w gate left right} $devices {
        foreach net [list $left $right $gate] dx {-0.255 0.255 0} kind {sd sd g} {
            if {$side ne $kind || ![dict exists $tracks $net]} continue
            dict lappend extent $net [expr {$x+$dx-0.15}] [expr {$x+$dx+0.15}]
        }
    }
    return $extent
}
foreach {tracks side devices} [list $n_track sd $nmos_list $p_track sd $pmos_list $g_track g [concat $nmos_list $pmos_list]] {
    set extent [span $tracks $devices $side]
    foreach {name x n g p reach} $links {
        foreach net [list $n $g $p] {
            if {$net ne {} && [dict exists $tracks $net]} { dict lappend extent $net [expr {$x-0.15}] [expr {$x+0.15}] }
        }
    }
    foreach net [dict keys $extent] {
        if {$net in {nbias force force_sel vdd}} { dict lappend extent $net 0 }
        set xs [lsort -real [dict get $extent $net]]
        hwire metal3 [dict get $tracks $net] [lindex $xs 0] [lindex $xs end]
    }
}

# ---------------------------------------------------------------- wells and taps
rect nwell 0.6 11.9 24.2 14.9
set y_vdd [dict get $p_track vdd]
set y_vss [dict get $n_track vss]
foreach x {1.4 23.4} {
    rect nsd [expr {$x-0.4}] 12.6 [expr {$x+0.4}] 14.2
    rect nsc [expr {$x-0.2}] 12.8 [expr {$x+0.2}] 14.0
    vwire metal1 $x 12.8 $y_vdd 0.4
    stack $x $y_vdd 1 3
}
hwire metal3 $y_vdd 1.4 23.4

# substrate tie under the rail
# It keeps every part of the tails' N+ active within 20 um of a tie (LU.b).
tie 0.5 50.1 $y_rail

# substrate tie below the logic
tie 0.5 37.0 0.65
foreach x {1.2 16.0 28.0 35.5} {
    vwire metal1 $x 0.6 $y_vss 0.4
    stack $x $y_vss 1 3
}
hwire metal3 $y_vss 0 35.7

# vss track up to the rail
vwire metal4 0.5 [expr {$y_vss-0.2}] $y_rail 0.4
stack 0.5 $y_vss 3 4

# ---------------------------------------------------------------- ports
foreach name {a_p a_n b_p b_n} x $xq {
    pin $name metal1 [expr {$x-0.2}] [expr {$top-0.4}] [expr {$x+0.2}] $top
}
pin sel_p metal3 0 [expr {$y_selp-0.15}] 0.6 [expr {$y_selp+0.15}]
pin sel_n metal3 0 [expr {$y_seln-0.15}] 0.6 [expr {$y_seln+0.15}]
foreach name {force force_sel} {
    set y [dict get $g_track $name]
    pin $name metal3 0 [expr {$y-0.15}] 0.6 [expr {$y+0.15}]
}
pin y_p metal3 [expr {$xedge-0.6}] [expr {$y_yp-0.15}] $xedge [expr {$y_yp+0.15}]
pin y_n metal3 [expr {$xedge-0.6}] [expr {$y_yn-0.15}] $xedge [expr {$y_yn+0.15}]
pin nbias metal3 0 [expr {[dict get $n_track nbias]-0.15}] 0.6 [expr {[dict get $n_track nbias]+0.15}]
pin vcc metal2 [expr {$xr1-2.0}] [expr {$top-0.4}] [expr {$xr2+2.0}] $top
pin vdd metal3 0 [expr {$y_vdd-0.15}] 0.6 [expr {$y_vdd+0.15}]
pin vss metal4 0 [expr {$y_rail-0.25}] 0.6 [expr {$y_rail+0.25}]

# ---------------------------------------------------------------- output
select top cell
file mkdir build/layout
gds write build/layout/mux.gds
quit -noprompt
