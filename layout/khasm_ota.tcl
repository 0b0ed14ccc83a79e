drc off
foreach stale [glob -nocomplain *.mag] { file delete $stale }
load khasm_ota

# device geometry
# a unit with its gate contact on top only has its diffusion centre below the cell origin by shift
# the gate band is the contact row widened to 0.32 um so that via1 lands on it
array set shift {nfet 0.155 pfet 0.18}
array set band {nfet {0.16 0.48} pfet {0.205 0.525}}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 covers a strip only where the strip meets a rail or a diode's gate, because
# full-length metal1 on the signal strips was a third of the capacitance on F1
# viadrn sets the left strip and viasrc the right
proc device {type w l {left 1} {right 1}} {
    global devices
    set key $type/$w/$l/$left/$right
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0 botc 0 viadrn [expr {100 * $left}] viasrc [expr {100 * $right}]]
    }
    return $devices($key)
}

# vias and tracks

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc hit {net y x} {
    global tracks
    set key [list $net [format %.3f $y]]
    if {[info exists tracks($key)]} {
        lassign $tracks($key) low high
        set tracks($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set tracks($key) [list $x $x]
    }
}

proc pin {net x y} {
    via1 $x $y
    hit $net $y $x
}

proc tap {net x y} {
    square viali $x $y 0.085
    pin $net $x $y
}

proc riser {net x drops {stacks {}}} {
    set ys [concat $drops $stacks]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $drops {
        via2 $x $y
        hit $net $y [expr {$x - 0.3}]
        hit $net $y [expr {$x + 0.3}]
    }
    foreach y $stacks {
        via1 $x $y
        via2 $x $y
    }
}

# supply rails

proc rail {net y} {
    global edge
    if {$net eq "VSS"} {
        rect psubdiff -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        rect psubdiffcont [expr {-$edge + 0.2}] [expr {$y - 0.085}] [expr {$edge - 0.2}] [expr {$y + 0.085}]
        rect metal1 [expr {-$edge - 1.6}] [expr {$y - 0.3}] [expr {$edge + 0.2}] [expr {$y + 0.3}]
    } else {
        rect nsubdiff -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        rect nsubdiffcont [expr {-$edge + 0.2}] [expr {$y - 0.085}] [expr {$edge - 0.2}] [expr {$y + 0.085}]
        rect metal1 [expr {-$edge - 0.2}] [expr {$y - 0.3}] [expr {$edge + 1.6}] [expr {$y + 0.3}]
    }
    rect locali [expr {-$edge + 0.1}] [expr {$y - 0.2}] [expr {$edge - 0.1}] [expr {$y + 0.2}]
    rect viali [expr {-$edge + 0.3}] [expr {$y - 0.085}] [expr {$edge - 0.3}] [expr {$y + 0.085}]
}

# device rows
# every finger is an nf=1 unit, and neighbours in an island overlap on a shared strip
# an island that starts with s has the source of its first active unit on the left
# a role is {w source drain flags} and offsets holds the height of each net's metal2 track

proc row {type l yc w islands roles padrail farrail offsets} {
    global shift band
    lassign $band($type) low high
    set reach [expr {$l / 2.0 + 0.145}]

    set placed {}
    set x 0.0
    foreach island $islands {
        set start [lindex $island 0]
        set members [lrange $island 1 end]
        set active 0
        set position 0
        foreach unit $members {
            if {[llength $placed] > 0} {
                set x [expr {$x + ($position == 0 ? $l + 0.9 : $l + 0.29)}]
            }
            if {$unit in {D d}} {
                set outer [expr {$position == 0 ? -1 : 1}]
                if {[llength $members] == 1} { set outer 0 }
                lappend placed [list $x $unit 0 $outer]
            } else {
                lappend placed [list $x $unit [expr {($start eq "s") != ($active % 2)}] 0]
                incr active
            }
            incr position
        }
    }

    set edges {}
    foreach item $placed {
        lassign $item x unit
        if {$unit ni {D d} && "own" ni [lindex [dict get $roles $unit] 3]} { lappend edges $x }
    }
    set offset [expr {-([tcl::mathfunc::min {*}$edges] + [tcl::mathfunc::max {*}$edges]) / 2.0}]

    set spans [dict create top {} bottom {}]
    set centres {}
    foreach item $placed {
        lassign $item x unit leftsource outer
        set x [expr {$x + $offset}]
        lappend centres $x
        set left [expr {$x - $reach}]
        set right [expr {$x + $reach}]

        if {$unit in {D d}} {
            set flip [expr {$unit eq "d"}]
            set cell [device $type $w $l]
            set sign [expr {$flip ? -1 : 1}]
            set inner [expr {$yc + $sign * ($w / 2.0 - 0.2)}]
            if {$outer == 0} {
                rect metal1 [expr {$left - 0.115}] $inner [expr {$right + 0.115}] $padrail
            } else {
                set xo [expr {$x + $outer * $reach}]
                rect metal1 [expr {$xo - 0.115}] $inner [expr {$xo + 0.115}] $padrail
                rect metal1 $x [expr {$yc + $sign * ($w / 2.0 + $low)}] \
                    [expr {$xo + $outer * 0.115}] [expr {$yc + $sign * ($w / 2.0 + $high)}]
            }
        } else {
            lassign [dict get $roles $unit] uw source drain flags
            set flip [expr {"flip" in $flags}]
            set rail [expr {$source in {VSS VDD}}]
            set diode [expr {"diode" in $flags}]
            if {$leftsource} {
                set cell [device $type $uw $l $rail $diode]
            } else {
                set cell [device $type $uw $l $diode $rail]
            }
            set xs [expr {$leftsource ? $left : $right}]
            set xd [expr {$leftsource ? $right : $left}]
            if {[dict exists $offsets $source]} {
                tap $source $xs [expr {$yc + [dict get $offsets $source]}]
            } elseif {$source in {VSS VDD}} {
                rect metal1 [expr {$xs - 0.115}] $farrail [expr {$xs + 0.115}] [expr {$yc - $uw / 2.0 + 0.1}]
            }
            if {[dict exists $offsets $drain]} {
                [expr {$diode ? "pin" : "tap"}] $drain $xd [expr {$yc + [dict get $offsets $drain]}]
            }
            if {$diode} {
                set top [expr {$yc + $uw / 2.0}]
                rect metal1 [expr {$xd - 0.115}] [expr {$top - 0.1}] [expr {$xd + 0.115}] [expr {$top + $high}]
                rect metal1 $x [expr {$top + $low}] $xd [expr {$top + $high}]
            }
            if {"own" ni $flags} {
                dict lappend spans [expr {$flip ? "bottom" : "top"}] $x
            }
        }

        if {$flip} {
            getcell $cell v child 0 0 parent [um $x] [um [expr {$yc - $shift($type)}]]
        } else {
            getcell $cell child 0 0 parent [um $x] [um [expr {$yc + $shift($type)}]]
        }
    }

    set half [expr {$l / 2.0 - 0.02}]
    dict for {side xs} $spans {
        if {[llength $xs] == 0} continue
        set sign [expr {$side eq "top" ? 1 : -1}]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$yc + $sign * ($w / 2.0 + $low)}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$yc + $sign * ($w / 2.0 + $high)}]
    }
    return $centres
}

proc gate {type yc w side} {
    global band
    lassign $band($type) low high
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {$yc + $sign * ($w / 2.0 + ($low + $high) / 2.0)}]
}

# floorplan, bottom up

set edge 21.0
set r9 0.0
set ym [expr {$r9 + 0.9 + 1.5}]
set r8 [expr {$ym + 1.5 + 1.08}]
set yc [expr {$r8 + 0.9 + 2.0}]
set r7 [expr {$yc + 2.0 + 1.08}]
set r6 [expr {$r7 + 1.5}]
set yp2 [expr {$r6 + 0.9 + 2.5}]
set r5 [expr {$yp2 + 2.5 + 1.125}]
set yp1 [expr {$r5 + 0.9 + 5.0}]
set r4 [expr {$yp1 + 5.0 + 1.125}]
set yp0 [expr {$r4 + 0.9 + 2.5}]
set r3 [expr {$yp0 + 2.5 + 1.125}]
set r2 [expr {$r3 + 1.5}]
set yi2 [expr {$r2 + 1.08 + 2.5}]
set yi1 [expr {$yi2 + 5.0 + 1.36}]
set r1 [expr {$yi1 + 2.5 + 1.08}]
set yt [expr {$r1 + 0.9 + 1.0}]
set r0 [expr {$yt + 1.0 + 1.08}]

foreach {net y} [list VSS $r0 VSS $r1 VSS $r2 VDD $r3 VDD $r4 VDD $r5 VDD $r6 VSS $r7 VSS $r8 VSS $r9] {
    rail $net $y
}
rect nwell [expr {-$edge - 0.5}] [expr {$r6 - 0.45}] [expr {$edge + 0.5}] [expr {$r3 + 0.45}]
rect metal1 [expr {-$edge - 1.6}] [expr {$r9 - 0.3}] [expr {-$edge - 0.6}] [expr {$r0 + 0.3}]
rect metal1 [expr {$edge + 0.6}] [expr {$r6 - 0.3}] [expr {$edge + 1.6}] [expr {$r3 + 0.3}]

# tail and bias sinks
set roles {
    s1 {2 VSS VBP {}}
    t  {2 VSS TAIL {}}
    b  {2 VSS IBIAS diode}
    s2 {2 VSS VBPC {}}
}
row nfet 2 $yt 2 {{- D} {d s1 t t b} {d t t t s2} {- D}} $roles $r0 $r1 \
    {TAIL 0.45 VBP -0.45 VBPC -0.45}

# input pair, ABBA over BAAB
set roles {
    a {5 TAIL F1 {}}
    b {5 TAIL F2 flip}
}
set pair [row nfet 1 $yi1 5 {{- D} {d a b b a a b b a} {- D}} $roles $r1 {} {F1 1.2 TAIL 0 F2 -1.2}]
row nfet 1 $yi2 5 {{- d} {d b a a b b a a b} {- d}} $roles $r2 {} {F2 1.2 TAIL 0 F1 -1.2}

# pmos bias
set roles {
    pb {5 VDD VBP diode}
    pn {5 VDD VBNC {}}
    pc {2.5 VDD VBPC {diode own}}
}
set bias [row pfet 1 $yp0 5 {{s D pb pb pn pn pn pn pb pb D} {s pc}} $roles $r3 $r4 {VBNC 1.0 VBPC -1.0}]

# fold sources, paired fingers interdigitated so that the row mirrors F1 onto F2
set roles {
    a {10 VDD F1 {}}
    b {10 VDD F2 {}}
}
set fold [row pfet 1 $yp1 10 [list [concat s D [lrepeat 2 a a b b b b a a] a a b b D]] $roles $r4 $r5 \
    {F1 2.0 F2 -2.0}]

# pmos cascodes side by side
set roles {
    a {5 F1 A {}}
    b {5 F2 OUT {}}
}
set cascode [row pfet 1 $yp2 5 [list {- D} [concat d [lrepeat 12 a]] [concat d [lrepeat 12 b]] {- D}] \
    $roles $r5 {} {F1 1.0 F2 1.0 A -1.0 OUT -1.0}]

# nmos cascodes side by side, with their bias diode beyond the dummy
set roles {
    a {4 N1 A {}}
    b {4 N2 OUT {}}
    c {1 VSS VBNC {diode own}}
}
set sink [row nfet 1 $yc 4 {{- D} {s a a a a} {s b b b b} {- D} {s c}} $roles $r7 $r8 \
    {A 0.8 OUT 0.8 N1 -0.8 N2 -0.8}]

# mirror, paired fingers in common centroid
set roles {
    a {3 VSS N1 {}}
    b {3 VSS N2 {}}
}
row nfet 1 $ym 3 {{s D a a b b b b a a D}} $roles $r8 $r9 {N1 0.6 N2 -0.6}

# signal risers on metal3, mirrored about the centre line
set xin [lindex $pair 2]
riser TAIL 0 [list [expr {$yt + 0.45}] $yi1 $yi2]
riser F1 -2 [list [expr {$yi1 + 1.2}] [expr {$yi2 - 1.2}] [expr {$yp1 + 2.0}] [expr {$yp2 + 1.0}]]
riser F2 2 [list [expr {$yi1 - 1.2}] [expr {$yi2 + 1.2}] [expr {$yp1 - 2.0}] [expr {$yp2 + 1.0}]]
riser INP $xin {} [list [gate nfet $yi1 5 top] [gate nfet $yi2 5 top]]
riser INN [expr {-$xin}] {} [list [gate nfet $yi1 5 bottom] [gate nfet $yi2 5 bottom]]
riser A -3 [list [expr {$yp2 - 1.0}] [expr {$yc + 0.8}]] [list [gate nfet $ym 3 top]]
riser OUT 3 [list [expr {$yp2 - 1.0}] [expr {$yc + 0.8}]]
riser N1 -1 [list [expr {$yc - 0.8}] [expr {$ym + 0.6}]]
riser N2 1 [list [expr {$yc - 0.8}] [expr {$ym - 0.6}]]

# bias risers at the sides
set vbp0 [gate pfet $yp0 5 top]
set vbp1 [gate pfet $yp1 10 top]
pin VBP [lindex $bias 1] $vbp0
pin VBP [lindex $fold 1] $vbp1
riser VBP [expr {-$edge + 1.5}] [list [expr {$yt - 0.45}] $vbp0 $vbp1]

set vbpc [gate pfet $yp2 5 top]
pin VBPC [lindex $cascode end-1] $vbpc
riser VBPC [expr {$edge - 1.5}] [list [expr {$yt - 0.45}] [expr {$yp0 - 1.0}] $vbpc]

# the mnc drain climbs to the gate band of its row to meet the bias track
set vbnc [gate nfet $yc 4 top]
set xnc [expr {[lindex $sink end] + 0.645}]
rect metal1 [expr {$xnc - 0.115}] $yc [expr {$xnc + 0.115}] [expr {$vbnc + 0.16}]
pin VBNC $xnc $vbnc
pin VBNC [lindex $sink end-2] $vbnc
riser VBNC [expr {$edge - 0.5}] [list [expr {$yp0 + 1.0}] $vbnc]

# metal2 tracks
foreach key [array names tracks] {
    lassign $key net y
    lassign $tracks($key) low high
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.16}] [expr {$high + 0.16}] [expr {$y + 0.16}]
}

# ports
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
port_label VDD metal1 [expr {$edge + 1.1}] [expr {($r3 + $r6) / 2.0}]
port_label VSS metal1 [expr {-$edge - 1.1}] [expr {($r0 + $r9) / 2.0}]
port_label INP metal3 $xin [expr {($yi1 + $yi2) / 2.0}]
port_label INN metal3 [expr {-$xin}] [expr {($yi1 + $yi2) / 2.0}]
port_label OUT metal3 3 [expr {$yc + 0.8}]
port_label IBIAS metal1 0 [gate nfet $yt 2 top]

gds write khasm_ota.gds
quit -noprompt
