# distances in um; the two halves of the differential circuit mirror about x = 0
set folder build/layout

# device sizes, as in the schematic
array set pair {model nfet_01v8_lvt w 10 l 0.15 nf 2 order {d a b b a a b b a d} pitch 2.0}
array set tail {model nfet_01v8 w 10 l 0.5 nf 6}
array set bleed {model pfet_01v8_lvt w 24 l 0.5 nf 20}
array set second {model nfet_01v8_lvt w 5 l 0.15 nf 8}
array set sink {model nfet_01v8 w 5 l 0.5 nf 3}
array set load {model pfet_01v8 w 10 l 0.35 nf 12}
array set replica {model pfet_01v8 w 10 l 0.35 nf 2}
array set bypass {model pfet_01v8 w 20 l 20 nf 1}
array set bias {model pfet_01v8_lvt w 12 l 0.5 nf 2}
array set follower {model pfet_01v8_lvt w 10 l 0.35 nf 4}
array set follower_switch {model nfet_01v8 w 5 l 0.15 nf 2}
array set degen {w 5.73 l 4}
array set common_load {w 5.73 l 8.6}
array set source {w 2.85 l 8}
set compensation {4 12.5}
set common {24 24}
set filter {20 20}
set dummy_cap {22.4 22.4}
set pad_cap {10 10}

# small devices: name model w l
set small {
    xinp pfet_01v8 1 0.15  xinn nfet_01v8 0.5 0.15  xm0 nfet_01v8 2 0.5
    xmpd nfet_01v8 1 0.15  xmpb nfet_01v8 2 0.5  xmpbu pfet_01v8 1 0.15
    xmpi1 nfet_01v8 0.5 0.15  xmpi2 nfet_01v8 0.5 0.15
    xmpo1 nfet_01v8 0.5 0.15  xmpo2 nfet_01v8 0.5 0.15
    xmpu1 pfet_01v8 0.5 0.15  xmpu2 pfet_01v8 0.5 0.15
    xmrn nfet_01v8 4 0.5  xmpbv pfet_01v8 1 0.15
    xmgi pfet_01v8_lvt 0.5 0.5  xmgp pfet_01v8_lvt 1 0.35  xmgu pfet_01v8 0.5 0.15
    xmgn nfet_01v8 2 1  xmgs nfet_01v8 1 0.15
}

# resistor strings: unit size, unit count a side, tapped units, units a row
array set ri {w 5.73 l 0.52 units 13 taps {2 4 7 13} row 3}
array set rf {w 2.85 l 1.43 units 25 taps {5 8 14 25} row 3}

# gain switches, one a tap from the lowest gain step up: w l nf
set ri_switches {{66 0.35 8} {49 0.35 6} {27 0.35 4} {16 0.35 2}}
set rf_switches {{32 0.35 4} {20 0.35 2} {14 0.35 2} {6 0.35 1}}

# drawing primitives
# Magic already has commands called snap, port, drop and get, which its own device
# generators call, so the helpers here take other names.

proc on_grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# wires end half a width past their end points, so that corners are square
proc hwire {layer y x1 x2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via1 on a vertical first-metal column; both metals run on in y
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# second metal from a first-metal point to a third-metal line at the same height
proc jog {x y xs} {
    via1 $x $y
    hwire m2 $y $x $xs 0.26
    via2 $xs $y
}

# third-metal line with a via onto second metal at each end
proc riser {x y1 y2 {width 0.4}} {
    vwire m3 $x $y1 $y2 $width
    via2 $x $y1
    via2 $x $y2
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# devices

set cells [dict create]

proc generated {device args} {
    set key [list $device {*}$args]
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        load $::top
        box values 0 0 0 0
    }
    return [dict get $::cells $key]
}

proc place {cell x y {orient 0}} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $cell $orient child 0 0
}

# transistor centred on (x, y)
# Columns alternate drain and source from the left (from the right when mirrored). The generator
# contacts every gate above and below, except a short multi-finger gate, whose contacts alternate
# finger by finger; every contact row gets a bar large enough for the first-metal area rule.
proc mos {name model w l nf x y {mirror 0}} {
    set cell [generated $model w $w l $l nf $nf guard 0]
    place $cell $x $y [expr {$mirror ? "h" : 0}]
    set half [expr {($nf == 1 || $l >= 0.185) ? $l / 2.0 : 0.095}]
    set pitch [expr {2.0 * ($half + 0.145)}]
    set reach [expr {$w / 2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$x0 + $k * $pitch}] }
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set c [lindex $columns [expr {$mirror ? $nf - $k : $k}]]
        if {$k % 2 == 0} { lappend drains $c } else { lappend sources $c }
    }
    set top {}
    set bottom {}
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {$x0 + ($j + 0.5) * $pitch}]
        set finger [expr {$mirror ? $nf - 1 - $j : $j}]
        if {!$alternate || $finger % 2 == 1} { lappend top $fx }
        if {!$alternate || $finger % 2 == 0} { lappend bottom $fx }
    }
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    foreach side [list $top $bottom] yp [list [expr {$y + $reach}] [expr {$y - $reach}]] sign {1 -1} {
        if {$side eq {}} continue
        set a [expr {min([lindex [lsort -real $side] 0] - $pad, $x - 0.25)}]
        set b [expr {max([lindex [lsort -real $side] end] + $pad, $x + 0.25)}]
        rect m1 $a [expr {$yp - $sign * 0.115}] $b [expr {$yp + $sign * 0.2}]
    }
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        drains [lsort -real $drains] sources [lsort -real $sources] \
        top [lsort -real $top] bottom [lsort -real $bottom] \
        ytop [expr {$y + $reach}] ybottom [expr {$y - $reach}] \
        pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
}

proc prop {name key} { dict get $::dev($name) $key }

# second-metal strap over every drain or source column
proc strap {name kind y {from {}} {to {}}} {
    set xs [prop $name $kind]
    foreach c $xs { via1 $c $y }
    set a [expr {$from eq {} ? [lindex $xs 0] - 0.13 : $from}]
    set b [expr {$to eq {} ? [lindex $xs end] + 0.13 : $to}]
    hwire m2 $y $a $b
}

# gate contacts of one side up or down to second metal at height y
proc gate {name side y {at {}}} {
    set pads [prop $name $side]
    set yp [prop $name [expr {$side eq "top" ? "ytop" : "ybottom"}]]
    set h [prop $name pad]
    rect m1 [expr {[lindex $pads 0] - $h}] [expr {$yp - 0.115}] [expr {[lindex $pads end] + $h}] [expr {$yp + 0.115}]
    if {$at eq {}} { set at [list [lindex $pads [expr {[llength $pads] / 2}]]] }
    foreach x $at {
        vwire m1 $x $yp $y 0.26
        via1 $x $y
    }
}

# both gate bars of an alternating gate, joined beside the device
proc gate_loop {name side} {
    set h [prop $name pad]
    set edge [expr {$side eq "right" ? [lindex [prop $name drains] end] + 0.47 : [lindex [prop $name drains] 0] - 0.47}]
    foreach bar {top bottom} yp [list [prop $name ytop] [prop $name ybottom]] {
        set pads [prop $name $bar]
        set a [expr {min([lindex $pads 0] - $h, $edge)}]
        set b [expr {max([lindex $pads end] + $h, $edge)}]
        rect m1 $a [expr {$yp - 0.115}] $b [expr {$yp + 0.115}]
    }
    vwire m1 $edge [prop $name ybottom] [prop $name ytop] 0.26
    return $edge
}

# resistor; turned 90 degrees, its heads lie left and right
proc res {name w l x y {orient 0}} {
    set device res_high_po_[string map {. p} [format %.2f $w]]
    set cell [generated $device w $w l $l guard 0]
    place $cell $x $y $orient
    set reach [expr {$l / 2.0 + 1.0}]
    if {$orient eq 0} {
        set ::dev($name) [dict create x $x y $y head1 [list $x [expr {$y + $reach}]] head2 [list $x [expr {$y - $reach}]]]
    } else {
        set ::dev($name) [dict create x $x y $y head1 [list [expr {$x - $reach}] $y] head2 [list [expr {$x + $reach}] $y]]
    }
}

proc head {name which} { prop $name head$which }

proc cap {name w l x y {mirror 0} {cover 100}} {
    place [generated cap_mim_m3_1 w $w l $l ccov $cover] $x $y [expr {$mirror ? "h" : 0}]
}

# tap ring on a centre-line box; the kit's procedures draw it on local interconnect only
proc ring {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# second-metal line through vias at each x
proc bus {y xs {from {}} {to {}}} {
    foreach x $xs { via1 $x $y }
    set xs [lsort -real $xs]
    set a [expr {$from eq {} ? [lindex $xs 0] - 0.13 : min($from, [lindex $xs 0] - 0.13)}]
    set b [expr {$to eq {} ? [lindex $xs end] + 0.13 : max($to, [lindex $xs end] + 0.13)}]
    hwire m2 $y $a $b
}

proc collect {names key} {
    set xs {}
    foreach name $names { lappend xs {*}[prop $name $key] }
    return $xs
}

# input pair, in the unit order of pair(order) (a xm1, b xm2, d dummy)
proc input_pair {y} {
    global pair
    set n [llength $pair(order)]
    set a {}
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * $pair(pitch)}]
        mos pair$i $pair(model) $pair(w) $pair(l) $pair(nf) $x $y
        switch [lindex $pair(order) $i] {
            a { lappend a pair$i }
            b { lappend b pair$i }
            d {
                rect m1 [expr {$x - 0.6}] [expr {$y + $pair(w) / 2.0 - 0.2}] [expr {$x + 0.6}] [expr {$y + 8.0}]
                rect m1 [expr {$x - 0.6}] [expr {$y - $pair(w) / 2.0 + 0.2}] [expr {$x + 0.6}] [expr {$y - 8.0}]
            }
        }
    }
    bus [expr {$y + 3.5}] [collect $a drains] -14.11
    bus [expr {$y + 2.0}] [collect $b drains] {} 14.11
    bus [expr {$y - 2.0}] [collect [concat $a $b] sources]
    bus [expr {$y - 3.5}] [collect [concat $a $b] sources]

    foreach side {a b} track {6.2 7.0} edge {-10.8 10.8} {
        foreach unit [set $side] {
            foreach x [prop $unit top] {
                vwire m1 $x [prop $unit ytop] [expr {$y + $track}] 0.26
                via1 $x [expr {$y + $track}]
            }
            foreach x [prop $unit bottom] {
                vwire m1 $x [prop $unit ybottom] [expr {$y - $track}] 0.26
                via1 $x [expr {$y - $track}]
            }
        }
        vwire m3 $edge [expr {$y - $track}] [expr {$y + $track}] 0.4
        foreach dy [list $track -$track] {
            set xs [lsort -real [collect [set $side] [expr {$dy > 0 ? "top" : "bottom"}]]]
            hwire m2 [expr {$y + $dy}] [expr {min($edge, [lindex $xs 0] - 0.13)}] [expr {max($edge, [lindex $xs end] + 0.13)}]
            via2 $edge [expr {$y + $dy}]
        }
    }
    ring p -12 [expr {$y - 8}] 12 [expr {$y + 8}]
}

# second stage and its current sinks, one half; the other half is its mirror image
proc second_stage {y s} {
    global second sink
    set m [expr {$s < 0 ? 0 : 1}]
    set half [expr {$s < 0 ? "p" : "n"}]
    mos xm6$half $second(model) $second(w) $second(l) $second(nf) [expr {$s * 16.5}] $y $m
    mos xm8$half $sink(model) $sink(w) $sink(l) $sink(nf) [expr {$s * 24.5}] $y $m
    set link [gate_loop xm6$half [expr {$s < 0 ? "right" : "left"}]]
    vwire m1 $link [prop xm6$half ytop] [expr {$y + ($s < 0 ? 3.5 : 2.0)}] 0.26
    via1 $link [expr {$y + ($s < 0 ? 3.5 : 2.0)}]

    strap xm6$half drains [expr {$y + 1.2}]
    bus [expr {$y - 1.2}] [concat [prop xm6$half sources] [prop xm8$half drains]]
    bus [expr {$y + 1.2}] [prop xm8$half sources] [expr {$s < 0 ? -30.0 : {}}] [expr {$s < 0 ? {} : 30.0}]
    via1 [expr {$s * 30.0}] [expr {$y + 1.2}]

    set pads [prop xm8$half top]
    set x [lindex $pads [expr {[llength $pads] / 2}]]
    gate xm8$half top [expr {$y + 3.6}] $x
    hwire m2 [expr {$y + 3.6}] $x [expr {$s * 31.0}]
    via2 [expr {$s * 31.0}] [expr {$y + 3.6}]
    ring p [expr {$s * 30.0}] [expr {$y - 4.2}] [expr {$s * 13.2}] [expr {$y + 4.4}]
}

# first-stage sources, second-stage loads, bias diodes and pull-ups, in one well
proc loads {y} {
    global bleed load replica bias small
    # the first-stage sources hang below the row, their gate contacts level with the rest
    foreach s {-1 1} half {p n} m {0 1} {
        mos xm10$half $load(model) $load(w) $load(l) $load(nf) [expr {$s * 27.2}] $y $m
        mos xm3$half $bleed(model) $bleed(w) $bleed(l) $bleed(nf) [expr {$s * 12.4}] [expr {$y - 6.0}] $m
    }
    foreach {name model w l} $small { dict set sizes $name [list $model $w $l] }
    foreach {name x m} {xmpu2 -21.8 0 xmpu1 21.8 1 xmpbu -3.1 0 xmpbv 3.1 1} {
        lassign [dict get $sizes $name] model w l
        mos $name $model $w $l 1 $x $y $m
    }
    mos xmpbd $bias(model) $bias(w) $bias(l) $bias(nf) -1.05 $y
    mos xmrp $replica(model) $replica(w) $replica(l) $replica(nf) 1.38 $y

    set up [expr {$y + 2.5}]
    set down [expr {$y - 3.0}]
    strap xm10p drains $up
    strap xm10n drains $up
    bus $up [prop xm3p drains] -22.6
    bus $up [prop xm3n drains] {} 22.6
    bus $up [prop xmpbd drains] -3.5
    bus $up [prop xmrp drains] {} 3.5
    bus $down [prop xm10p sources] -32.1
    bus $down [prop xm10n sources] {} 32.1
    bus $down [collect {xm3p xmpbd xm3n} sources] -21.0 21.0

    # pull-ups
    foreach {name drain source} {xmpu2 -22.6 -21.0  xmpu1 22.6 21.0  xmpbu -3.5 -2.0  xmpbv 3.5 2.2} {
        jog [prop $name drains] $y $drain
        jog [prop $name sources] $y $source
        riser $source $y $down
    }
    foreach x {-22.6 22.6} { riser $x $y $up }
    bus [expr {$y - 1.0}] [prop xmrp sources] 0.2

    # gate tracks above the row
    foreach {track net} {7.4 pb 8.2 sr0 9.0 vbp 9.8 pdb 10.6 vcmfb} { set at($net) [expr {$y + $track}] }
    foreach name {xm3p xm3n} {
        set pads [prop $name top]
        gate $name top $at(pb) [list [lindex $pads 2] [lindex $pads end-2]]
    }
    gate xmpbd top $at(pb)
    hwire m2 $at(pb) [lindex [prop xm3p top] 2] [lindex [prop xm3n top] end-2]
    foreach name {xm10p xm10n} {
        set pads [prop $name top]
        gate $name top $at(vbp) [list [lindex $pads 1] [lindex $pads end-1]]
    }
    gate xmrp top $at(vbp) [lindex [prop xmrp top] 1]
    hwire m2 $at(vbp) [lindex [prop xm10p top] 1] [lindex [prop xm10n top] end-1]
    foreach name {xmpu2 xmpbu xmpbv xmpu1} { gate $name top $at(pdb) }
    hwire m2 $at(pdb) [lindex [prop xmpu2 top] 0] 26.5
    hwire m2 $at(vcmfb) -31.0 31.0
    ring n -32.2 [expr {$y - 20.0}] 32.2 [expr {$y + 11.5}]

    # The source fingers reach too far from the ring for the latch-up rule, so a tap line on local
    # interconnect crosses the well just above them.
    set yt [expr {$y + 7.0}]
    rect li -32.2 [expr {$yt - 0.085}] 32.2 [expr {$yt + 0.085}]
    rect nsd -32.2 [expr {$yt - 0.085}] 32.2 [expr {$yt + 0.085}]
    rect nsc -31.9 [expr {$yt - 0.085}] 31.9 [expr {$yt + 0.085}]
    return [array get at]
}

# tail, bias mirrors and power-down devices below the input pair
proc tail_and_bias {y} {
    global tail small source
    foreach {name model w l} $small { dict set sizes $name [list $model $w $l] }
    mos xm5 $tail(model) $tail(w) $tail(l) $tail(nf) 0 $y
    foreach {name x m} {xm0 -7.5 0 xmpb -5.0 1 xmrn 5.0 0 xmpd 7.5 1} {
        lassign [dict get $sizes $name] model w l
        mos $name $model $w $l 1 $x $y $m
    }
    set low [expr {$y - 8.5}]
    foreach {name x m} {xmpo1 -15.3 0 xmpi1 -10.0 0 xmpi2 10.0 1 xmpo2 15.3 1 xinn 18.0 1 xinp 23.3 0} {
        lassign [dict get $sizes $name] model w l
        mos $name $model $w $l 1 $x $low $m
    }

    set ib [expr {$y + 6.1}]
    set vss [expr {$y - 2.5}]
    set pd [expr {$y - 6.2}]
    set vss_low [expr {$y - 11.0}]
    bus [expr {$y + 2.5}] [prop xm5 drains]
    bus $vss [prop xm5 sources] -27.0 27.0
    via1 -27.0 $vss
    via1 27.0 $vss
    gate xm5 top $ib [lrange [prop xm5 top] 1 end-1]
    hwire m2 $ib -8.6 8.6

    # bias mirrors beside the tail
    foreach name {xm0 xmpb xmrn xmpd} { vwire m2 [prop $name sources] $y $vss 0.26; via1 [prop $name sources] $y }
    gate xm0 top $ib
    gate xmrn top $ib
    jog [prop xm0 drains] $y -8.6
    riser -8.6 $y $ib
    jog [prop xmpd drains] $y 8.6
    riser 8.6 $y $ib
    jog [prop xmpb drains] $y -3.5
    jog [prop xmrn drains] $y 3.5
    gate xmpb top $ib
    gate xmpd bottom $pd

    # power-down clamps and inverter
    foreach name {xmpo1 xmpi1 xmpi2 xmpo2 xinn} { vwire m2 [prop $name sources] $low $vss_low 0.26; via1 [prop $name sources] $low }
    foreach name {xmpo1 xmpi1 xmpi2 xmpo2 xinn xinp} { gate $name top $pd }
    hwire m2 $pd [prop xmpo1 top] [prop xinp top]
    hwire m2 $vss_low -27.0 [prop xinn sources]
    via1 -27.0 $vss_low
    foreach {name x} {xmpo1 -16.5 xmpi1 -10.8 xmpi2 10.8 xmpo2 16.5} { jog [prop $name drains] $low $x }
    via1 [prop xinn drains] $low
    hwire m2 $low [prop xinn drains] [prop xinp drains] 0.26
    via1 [prop xinp drains] $low
    via2 21.0 $low
    vwire m2 [prop xinp sources] $low [expr {$low - 2.5}] 0.26
    via1 [prop xinp sources] $low
    via1 [prop xinp sources] [expr {$low - 2.5}]
    ring n 21.6 [expr {$low - 2.5}] 25.6 [expr {$low + 3.2}]

    res xrs2 $source(w) $source(l) 0 [expr {$y - 13.5}] 90
    ring p -27.0 [expr {$y - 16.0}] 27.0 [expr {$y + 7.0}]
    return [list ib $ib pd $pd low $low]
}

# first-stage common-mode follower and its gate bias, nmos on the left, pmos in a well of its own
proc follower {y} {
    global follower follower_switch small
    foreach {name model w l} $small { dict set sizes $name [list $model $w $l] }
    foreach {name x m} {xmgs 4.3 1 xmgn 6.1 1 xmgi 18.6 1 xmgp 20.7 0 xmgu 22.6 0} {
        lassign [dict get $sizes $name] model w l
        mos $name $model $w $l 1 $x $y $m
    }
    mos xmcs $follower_switch(model) $follower_switch(w) $follower_switch(l) $follower_switch(nf) 8.6 $y
    mos xmcf $follower(model) $follower(w) $follower(l) $follower(nf) 15.6 $y
    foreach {track net} {2.0 cm1 -2.0 cf 6.4 vgf 7.2 pdb 8.0 pb} { set at($net) [expr {$y + $track}] }

    # neighbouring columns of one net joined on first metal
    foreach {a b} [list [prop xmgs drains] [prop xmgn sources]  [prop xmgi drains] [prop xmgp drains] \
            [prop xmgp sources] [prop xmgu drains]  3.0 [prop xmgs sources]  [prop xmgu sources] 24.0] {
        rect m1 [expr {$a - 0.115}] [expr {$y - 0.13}] [expr {$b + 0.115}] [expr {$y + 0.13}]
    }

    # diode ties: gate bar to drain (xmgn) and to source (xmgp)
    foreach {name column} [list xmgn [prop xmgn drains] xmgp [prop xmgp sources]] {
        set yp [prop $name ytop]
        rect m1 [expr {$column - 0.115}] [expr {$y + [prop $name w] / 2.0 - 0.1}] [expr {$column + 0.115}] [expr {$yp + 0.2}]
        rect m1 [prop $name x] [expr {$yp - 0.13}] [expr {$column + 0.115}] [expr {$yp + 0.2}]
    }

    strap xmcf drains $at(cm1) 6.61
    foreach x [prop xmcs drains] { via1 $x $at(cf) }
    strap xmcf sources $at(cf) [expr {[lindex [prop xmcs drains] 0] - 0.13}]
    via1 [prop xmcs sources] $y
    hwire m2 $y [prop xmcs sources] 11.1
    via1 11.1 $y
    via1 [prop xmgi sources] $y
    hwire m2 $y [prop xmgi sources] 24.0
    via1 [prop xmgu sources] $y
    via1 24.0 $y

    gate_loop xmcs right
    foreach name {xmgs xmcs xmgu} { gate $name top $at(pdb) }
    foreach name {xmgn xmcf xmgp} { gate $name top $at(vgf) }
    gate xmgi top $at(pb)
    hwire m2 $at(pdb) [prop xmgs x] 26.5
    hwire m2 $at(vgf) -12.0 [prop xmgp x]
    hwire m2 $at(pb) 17.0 [prop xmgi x]

    ring p 3.0 [expr {$y - 6.8}] 11.1 [expr {$y + 9.0}]
    ring n 13.1 [expr {$y - 6.8}] 24.0 [expr {$y + 9.0}]
    return [array get at]
}

# interleaved resistor strings
# Units lie on their side, 2 * per_row a row with a dummy at each end. String a takes the odd
# slots and string b, its mirror image, the even ones; both turn into the next row at the row
# ends (rows go down from ytop for step < 0, up for step > 0). In a row, a's jumpers run above
# the centre line and b's below it, so each crosses the other string's unit without touching it.
# Returns each string's first head and, for each tap, its height and the x range it can leave by.
proc strings {tag w l units per_row xc ytop step taps} {
    set slots [expr {2 * $per_row + 2}]
    set dx [expr {$l + 4.16 + 1.3}]
    set dy [expr {$step * ($w + 1.3)}]
    set reach [expr {$l / 2.0 + 1.0}]
    set track [expr {$w > 4 ? 1.2 : 0.7}]
    set rows [expr {($units + $per_row - 1) / $per_row}]
    set out [dict create pitch $dx slots $slots reach $reach]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$ytop + $r * $dy}]
        set spare [list 0 [expr {$slots - 1}]]
        for {set s 0} {$s < $slots} {incr s} {
            res $tag.$r.$s $w $l [expr {$xc + ($s - ($slots - 1) / 2.0) * $dx}] $y 90
        }
        foreach side {a b} sign {1 -1} ty [list [expr {$y + $track}] [expr {$y - $track}]] {
            set right [expr {$r % 2 == 0 ? $sign : -$sign}]
            for {set k 0} {$k < $per_row} {incr k} {
                set u [expr {$r * $per_row + $k + 1}]
                set slot [expr {$right * $sign > 0 ? 2 * $k + 1 : 2 * $per_row - 1 - 2 * $k}]
                if {$side eq "b"} { set slot [expr {$slots - 1 - $slot}] }
                if {$u > $units} { lappend spare $slot; continue }
                set x [expr {$xc + ($slot - ($slots - 1) / 2.0) * $dx}]
                set entry [expr {$x - $right * $reach}]
                set exit [expr {$x + $right * $reach}]
                if {$u == 1} { dict set out $side [list $entry $ty] }
                if {$k > 0} {
                    via1 $entry $ty
                    via1 $last($side) $ty
                    hwire m2 $ty $last($side) $entry
                    if {[lsearch $taps [expr {$u - 1}]] >= 0} {
                        dict set out tap.$side.[expr {$u - 1}] [list [expr {min($last($side), $entry) + 0.6}] [expr {max($last($side), $entry) - 0.6}] $ty]
                    }
                } elseif {$r > 0} {
                    if {[lsearch $taps [expr {$u - 1}]] >= 0} { error "tap [expr {$u - 1}] of $tag falls on a turn" }
                    stack $entry $ty
                    stack $entry $turn($side)
                    vwire m3 $entry $ty $turn($side) 0.4
                }
                set last($side) $exit
                set turn($side) $ty
                if {$u == $units} {
                    via1 $exit $ty
                    dict set out tap.$side.$u [list [expr {$exit - 0.4}] [expr {$exit + 0.4}] $ty]
                }
            }
        }
        # dummies and unused slots: both heads on a ground line along the middle of the row
        foreach s [lsort -integer -unique $spare] {
            set x [expr {$xc + ($s - ($slots - 1) / 2.0) * $dx}]
            via1 [expr {$x - $reach}] $y
            via1 [expr {$x + $reach}] $y
        }
        set ends [list [expr {$xc - ($slots - 1) / 2.0 * $dx - $reach}] [expr {$xc + ($slots - 1) / 2.0 * $dx + $reach}]]
        dict set out row.$r [list $y {*}$ends]
    }
    dict set out rows $rows
    return $out
}

# switch row, packed outward from the axis: a on the left, b mirrored on the right
proc switch_row {prefix sizes y} {
    set edge 0.8
    foreach size $sizes k {0 1 2 3} {
        lassign $size w l nf
        set finger [expr {double($w) / $nf}]
        set finger [expr {round($finger * 200.0) / 200.0}]
        set width [expr {$nf * 0.64 + 0.29}]
        set x [expr {$edge + $width / 2.0}]
        mos ${prefix}a$k pfet_01v8_lvt $finger $l $nf [expr {-$x}] $y
        mos ${prefix}b$k pfet_01v8_lvt $finger $l $nf $x $y 1
        set edge [expr {$edge + $width + 1.2}]
    }
}

# string tap to switch drain, through a channel between strings and switches
proc dogleg {x y channel xs ys} {
    via2 $x $y
    vwire m3 $x $y $channel 0.4
    via2 $x $channel
    hwire m2 $channel $x $xs
    via2 $xs $channel
    vwire m3 $xs $channel $ys 0.4
    via2 $xs $ys
}

# taps to switches, lowest tap to switch 0
proc connect_taps {out taps prefix ybus channel dc} {
    set taken {}
    set k 0
    foreach tap [lsort -integer $taps] {
        lassign [dict get $out tap.a.$tap] x1 x2 ya
        set yb [lindex [dict get $out tap.b.$tap] 2]
        set x [pick [list $x1 $x2] $taken]
        lappend taken $x [expr {-$x}]
        foreach side {a b} xt [list $x [expr {-$x}]] yt [list $ya $yb] n {0 1} {
            if {$tap == [lindex [lsort -integer $taps] end]} { via1 $xt $yt }
            set xs [nearest [prop $prefix$side$k drains] $xt]
            dogleg $xt $yt [expr {$channel + (2 * $k + $n) * $dc}] $xs $ybus
        }
        incr k
    }
}
# tap point nearest the middle of its range, clear of the lines already taken
proc pick {range taken} {
    lassign $range a b
    set mid [expr {($a + $b) / 2.0}]
    for {set i 0} {$i < 200} {incr i} {
        foreach x [list [expr {$mid + $i * 0.1}] [expr {$mid - $i * 0.1}]] {
            if {$x < $a || $x > $b} continue
            set free 1
            foreach t $taken { if {abs($t - $x) < 1.0} { set free 0 } }
            if {$free} { return [on_grid $x] }
        }
    }
    error "no room for a tap in $range"
}

proc nearest {xs x} {
    set best [lindex $xs 0]
    foreach c $xs { if {abs($c - $x) < abs($best - $x)} { set best $c } }
    return $best
}

# floor plan

set top tia
load $top
box values 0 0 0 0

set ypair 0.0
set yload 30.0
set ytail -16.5

input_pair $ypair
second_stage $ypair -1
second_stage $ypair 1
array set track [loads $yload]
array set low [tail_and_bias $ytail]

# outputs up to the loads
foreach s {-1 1} {
    set x [expr {$s * 16.5}]
    set xl [expr {$s * 24.0}]
    via2 $x [expr {$ypair + 1.2}]
    vwire m3 $x [expr {$ypair + 1.2}] 8.8 0.4
    via2 $x 8.8
    hwire m2 8.8 $x $xl
    via2 $xl 8.8
    vwire m3 $xl 8.8 [expr {$yload + 2.5}] 0.4
    via2 $xl [expr {$yload + 2.5}]
}

# load degeneration, its replica string and the first-stage common-mode resistors, one row
# above the loads; the common-mode pair sits on the axis with its lower heads level with the rest
set yrow 47.1
set pitch 7.03
set up [expr {$yrow + 3.5}]
set dn [expr {$yrow - 3.5}]
res xrd1 $degen(w) $degen(l) [expr {-4.5 * $pitch}] $yrow
res xrd2 $degen(w) $degen(l) [expr {4.5 * $pitch}] $yrow
foreach k {1 2 3 4 5 6} slot {-3.5 -2.5 -1.5 1.5 2.5 3.5} {
    res xrr$k $degen(w) $degen(l) [expr {$slot * $pitch}] $yrow
}
set ycm [expr {$yrow - $degen(l) / 2.0 + $common_load(l) / 2.0}]
res xrl1 $common_load(w) $common_load(l) [expr {-0.5 * $pitch}] $ycm
res xrl2 $common_load(w) $common_load(l) [expr {0.5 * $pitch}] $ycm
foreach {a b y} [list 1 2 $up 2 3 $dn 3 4 $up 4 5 $dn 5 6 $up] {
    set xa [prop xrr$a x]
    set xb [prop xrr$b x]
    via1 $xa $y
    via1 $xb $y
    hwire m2 $y $xa $xb
}

# vdd from the load well to the resistor heads and on to the capacitor wells
set ywell [expr {$yload + 11.5}]
set ycap_ring 53.0
foreach s {-1 1} name {xrd1 xrd2} {
    set x [expr {$s * 28.12}]
    stack $x $ywell
    vwire m3 $x $ywell $ycap_ring 0.4
    stack $x $ycap_ring
    via2 $x $up
    via1 [prop $name x] $up
    hwire m2 $up $x [prop $name x]
}
via2 -28.12 $dn
via1 [prop xrr1 x] $dn
hwire m2 $dn -28.12 [prop xrr1 x]

# load sources to the degeneration, replica string end to the replica source
foreach s {-1 1} {
    set x [expr {$s * 32.1}]
    stack $x [expr {$yrow - 3.0}]
    riser $x [expr {$yload - 3.0}] [expr {$yrow - 3.0}]
}
set x [prop xrr6 x]
stack $x $dn
vwire m3 $x $dn $track(sr0) 0.4
via2 $x $track(sr0)
hwire m2 $track(sr0) 0.2 $x
riser 0.2 [expr {$yload - 1.0}] $track(sr0)

# first-stage outputs to the common-mode resistors and the compensation capacitor
set ycc 63.0
set yhead [lindex [head xrl1 1] 1]
foreach name {xrl1 xrl2} s {-1 1} {
    set xr [expr {$s * 13.3}]
    via1 [prop $name x] $yhead
    hwire m2 $yhead [prop $name x] $xr
    via2 $xr $yhead
    via1 [prop $name x] $dn
}
hwire m2 $dn [prop xrl1 x] 9.0
via2 9.0 $dn
vwire m3 -13.3 [expr {$ypair + 3.5}] $ycc 0.4
foreach y [list [expr {$ypair + 3.5}] [expr {$yload + 2.5}]] { via2 -13.3 $y }
vwire m3 13.3 [expr {$ypair + 2.0}] [expr {$ycc + 7.1}] 0.4
foreach y [list [expr {$ypair + 2.0}] [expr {$yload + 2.5}]] { via2 13.3 $y }

# The compensation capacitor is split into mirrored halves with their plates crossed, so each
# first-stage output carries one bottom plate and its capacitance to the substrate.
set xcc 3.55
cap xcc1 {*}$compensation -$xcc $ycc 1
cap xcc2 {*}$compensation $xcc $ycc
foreach s {-1 1} {
    set x [expr {$s * 13.3}]
    via3 $x $ycc
    hwire m4 $ycc [expr {$s * ($xcc + [lindex $compensation 0] / 2.0 + 0.67)}] $x 1.0
    set plate [expr {$s * ($xcc - 0.73)}]
    set cross [expr {$ycc - $s * 7.1}]
    vwire m4 $plate $ycc $cross 1.0
    hwire m4 $cross $plate [expr {-$x}] 0.6
    via3 [expr {-$x}] $cross
}

# bypass capacitors of the load gates (left) and the first-stage source gates (right)
set ybypass 64.0
mos xcbp $bypass(model) $bypass(w) $bypass(l) $bypass(nf) -26.25 $ybypass
mos xcpb $bypass(model) $bypass(w) $bypass(l) $bypass(nf) 26.25 $ybypass 1
foreach name {xcbp xcpb} s {-1 1} {
    ring n [expr {$s * 38.0}] $ycap_ring [expr {$s * 14.5}] 75.0
    foreach column [concat [prop $name drains] [prop $name sources]] {
        set edge [expr {abs($column) > 26.25 ? $s * 38.0 : $s * 14.5}]
        via1 $column $ybypass
        hwire m2 $ybypass $column $edge
        via1 $edge $ybypass
    }
}

# tail current, bias lines and gates of the bypass capacitors
foreach x {-0.79 0.79} { riser $x [expr {$ypair - 3.5}] [expr {$ytail + 2.5}] }
riser -3.5 $ytail [expr {$yload + 2.5}]
via2 -3.5 $track(pb)
vwire m3 -3.5 [expr {$yload + 2.5}] 51.6 0.4
via2 -3.5 51.6
hwire m2 51.6 -3.5 17.0
via2 17.0 51.6
riser 3.5 $ytail [expr {$yload + 2.5}]
via2 3.5 $track(vbp)
vwire m3 3.5 [expr {$yload + 2.5}] 52.3 0.4
via2 3.5 52.3
hwire m2 52.3 3.5 -17.0
riser -17.0 52.3 [prop xcbp ybottom]
via1 -17.0 [prop xcbp ybottom]
stack 17.0 [prop xcpb ybottom]

# power-down line from the inverter up to the load well and the follower
vwire m3 21.0 $low(low) -13.0 0.4
via2 21.0 -13.0
hwire m2 -13.0 21.0 26.5
via2 26.5 -13.0
via2 26.5 $track(pdb)

# common-mode control to the sinks
foreach s {-1 1} {
    vwire m3 [expr {$s * 31.0}] [expr {$ypair + 3.6}] $track(vcmfb) 0.4
    via2 [expr {$s * 31.0}] $track(vcmfb)
}

# source degeneration resistor between the second-stage sinks
foreach s {-1 1} side {1 2} {
    lassign [head xrs2 $side] hx hy
    via1 $hx $hy
    hwire m2 $hy $hx [expr {$s * 19.5}]
    riser [expr {$s * 19.5}] $hy [expr {$ypair - 1.2}]
}

# follower, fed from the common-mode resistors, the bias line and the power-down line
set yfollow 82.8
array set follow [follower $yfollow]
vwire m3 9.0 $dn $follow(cm1) 0.4
via2 9.0 $follow(cm1)
vwire m3 17.0 51.6 $follow(pb) 0.4
via2 17.0 $follow(pb)
vwire m3 26.5 -13.0 $follow(pdb) 0.4
via2 26.5 $follow(pdb)

# follower well joined to the bypass well below it
rect m1 19.85 75.0 20.15 [expr {$yfollow - 6.8}]
rect nwell 12.9 74.5 24.3 [expr {$yfollow - 6.3}]

# gate filter; its bottom plate also grounds the follower's nmos ring
cap xcgf {*}$filter -25.0 85.6 1
stack -12.0 $follow(vgf)
via3 -12.0 $follow(vgf)
rect m3 -12.3 [expr {$follow(vgf) - 0.3}] -11.7 [expr {$follow(vgf) + 0.3}]
hwire m4 $follow(vgf) -12.0 -15.0 0.6
stack 3.0 $yfollow
hwire m3 $yfollow 3.0 -14.3 0.4

# Ri strings, the switch band and the Rf strings
set yri -36.5
set ri_out [strings ri $ri(w) $ri(l) $ri(units) $ri(row) 0 $yri -1 $ri(taps)]
set yring_top -76.0
set ysw -81.0
set yrf -95.0
set yring_bottom -101.5
set gb_tracks {-86.4 -87.2 -88.0 -88.8}
switch_row sw $ri_switches $ysw
switch_row fs $rf_switches $yrf
ring n -27.0 $yring_bottom 27.0 $yring_top
set yrf_top -110.3
set rf_rows [expr {($rf(units) + $rf(row) - 1) / $rf(row)}]
set rf_out [strings rf $rf(w) $rf(l) $rf(units) $rf(row) 0 [expr {$yrf_top - ($rf_rows - 1) * ($rf(w) + 1.3)}] 1 $rf(taps)]

# switch drains, common mode and inputs
set names_ri {}
foreach side {a b} {
    foreach k {0 1 2 3} {
        lappend names_ri sw$side$k
        strap sw$side$k drains [expr {$ysw + 2.0}]
        strap fs$side$k drains [expr {$yrf - 2.0}]
    }
}
bus [expr {$ysw - 2.0}] [collect $names_ri sources] -30.0
bus [expr {$yrf + 2.0}] [collect {fsa0 fsa1 fsa2 fsa3} sources] -28.0
bus [expr {$yrf + 2.0}] [collect {fsb0 fsb1 fsb2 fsb3} sources] {} 28.0

# gain code, lowest step on the lowest track
foreach k {0 1 2 3} y [lreverse $gb_tracks] {
    foreach side {a b} {
        set pads [prop sw$side$k bottom]
        gate sw$side$k bottom $y [lindex $pads [expr {[llength $pads] / 2}]]
        set pads [prop fs$side$k top]
        gate fs$side$k top $y [lindex $pads [expr {([llength $pads] - 1) / 2}]]
    }
    hwire m2 $y -24.0 24.0
}

connect_taps $ri_out $ri(taps) sw [expr {$ysw + 2.0}] -68.6 -0.8
connect_taps $rf_out $rf(taps) fs [expr {$yrf - 2.0}] -102.4 -0.8

# string ends
foreach side {a b} s {-1 1} {
    lassign [dict get $ri_out $side] x y
    via1 $x $y
    vwire m3 [expr {$s * 16.5}] [expr {$ypair + 1.2}] $y 0.4
    via2 [expr {$s * 16.5}] $y
    hwire m2 $y [expr {$s * 16.5}] $x
    lassign [dict get $rf_out $side] x y
    via1 $x $y
    hwire m2 $y $x [expr {$x + $s * 2.0}]
}

# capacitor row under the Rf strings, tops aligned: common-mode capacitor, pad replica (mirrored)
# and photodiode dummy. A MIM cell's capacitor sits 0.73 left of the cell centre, and the bottom
# plate's fourth-metal strip runs along the right-hand edge.
# Magic counts fourth metal over a MIM as wiring to its bottom plate (about 4% of the MIM),
# although the top plate shields it. The two dummies are therefore contacted by a single via
# column on their facing sides, which keeps about 60 fF of such wiring off inn.
set ytop_caps [expr {$yrf_top - $rf_rows * ($rf(w) + 1.3) - 1.5}]
set yroute [expr {$ytop_caps + 2.0}]
foreach name {xccm xcpad xcd} size [list $common $pad_cap $dummy_cap] x {-19.9 -0.2 19.2} \
        mirror {0 1 0} cover {100 +1 +1} {
    set at($name) [expr {$ytop_caps - [lindex $size 1] / 2.0 - 0.2}]
    cap $name {*}$size $x $at($name) $mirror $cover
}
set xpad [expr {-0.2 + [lindex $pad_cap 0] / 2.0 + 0.37}]
set xdummy [expr {19.2 - [lindex $dummy_cap 0] / 2.0 - 0.37}]

# inputs down both sides to the same depth and along the top of the capacitor row
foreach s {-1 1} {
    set x [expr {$s * 10.8}]
    set xo [expr {$s * 28.0}]
    vwire m3 $x [expr {$ypair - 6.2}] -33.2 0.4
    via2 $x -33.2
    hwire m2 -33.2 $x $xo
    via2 $xo -33.2
    vwire m3 $xo -33.2 $yroute 0.4
    via2 $xo [expr {$yrf + 2.0}]
    via3 $xo $yroute
    hwire m4 $yroute $xo [expr {$s * $xpad}] 0.6
}
foreach x [list $xpad $xdummy] { vwire m4 $x $yroute [expr {$ytop_caps - 1.0}] 0.6 }

# common mode and its control to the common-mode capacitor
vwire m3 -30.0 [expr {$ysw - 2.0}] $yroute 0.4
via2 -30.0 [expr {$ysw - 2.0}]
via3 -30.0 $yroute
vwire m4 -30.0 $yroute [expr {$ytop_caps - 1.0}] 0.6
vwire m3 -31.0 $track(vcmfb) $ytop_caps 0.4

# vpd to the switch well and the photodiode dummy
via1 27.0 -90.0
hwire m2 -90.0 27.0 30.0
via2 30.0 -90.0
vwire m3 30.0 -90.0 $ytop_caps 0.4

# supplies
foreach s {-1 1} {
    set xd [expr {$s * 33.8}]
    set xg [expr {$s * 35.5}]
    vwire m3 $xd -24.0 $yload 1.0
    foreach {xr y xs} [list [expr {$s * 32.2}] $yload $xd  [expr {$s * 30.0}] [expr {$ypair - 3.0}] $xg \
            [expr {$s * 27.0}] -20.0 $xg] {
        via1 $xr $y
        hwire m2 $y $xr $xs
        via2 $xs $y
    }
    rect m1 [expr {$s * 12.0}] [expr {$ypair - 3.25}] [expr {$s * 13.2}] [expr {$ypair - 2.75}]
    stack [expr {$s * 8.0}] [expr {$yload - 20.0}]
    riser [expr {$s * 8.0}] [expr {$yload - 3.0}] [expr {$yload - 20.0}]
}
via1 25.6 -24.0
hwire m2 -24.0 25.6 33.8
via2 33.8 -24.0
set yvss [expr {$ytop_caps - 11.5}]
vwire m3 35.5 $yvss [expr {$ypair - 3.0}] 1.0
vwire m3 -35.5 $yvss 85.6 1.0
hwire m2 $yvss -0.2 35.5
via2 35.5 $yvss
via2 -0.2 $yvss
vwire m3 -0.2 $yvss [expr {$ytop_caps - 10.0}] 0.4
foreach out [list $ri_out $rf_out] {
    for {set r 0} {$r < [dict get $out rows]} {incr r} {
        set y [lindex [dict get $out row.$r] 0]
        hwire m2 $y -35.5 35.5
        via2 -35.5 $y
        via2 35.5 $y
    }
}

# pins
foreach {name layer x y} [list \
        inp m2 -25.0 [expr {$yrf + 2.0}]  inn m2 25.0 [expr {$yrf + 2.0}] \
        outp m2 -27.2 [expr {$yload + 2.5}]  outn m2 27.2 [expr {$yload + 2.5}] \
        fbn m2 [expr {[lindex [dict get $rf_out a] 0] - 1.5}] [lindex [dict get $rf_out a] 1] \
        fbp m2 [expr {[lindex [dict get $rf_out b] 0] + 1.5}] [lindex [dict get $rf_out b] 1] \
        ocm m2 -28.5 [expr {$ysw - 2.0}]  vcmfb m2 0.0 $track(vcmfb)  vpd m3 30.0 -120.0 \
        gb3 m2 -23.0 [lindex $gb_tracks 0]  gb2 m2 -23.0 [lindex $gb_tracks 1] \
        gb1 m2 -23.0 [lindex $gb_tracks 2]  gb0 m2 -23.0 [lindex $gb_tracks 3] \
        ib m2 -6.0 $low(ib)  pd m2 0.0 $low(pd)  vdd m3 -33.8 -10.0  vss m3 35.5 -50.0] {
    pin $name $layer $x $y
}

select top cell
file mkdir $folder
gds write $folder/tia.gds
quit -noprompt
