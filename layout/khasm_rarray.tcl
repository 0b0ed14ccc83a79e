source [file join [file dirname [info script]] common.tcl]
start khasm_rarray

set top 14.3
set bottom -26.6

# coarse row, left to right: unit, net at its top end, net at its bottom end
# rg1 sits mid-row and rg2, rg3 and rg4 at -6, +4 and +2 slots from it, so that
# rg1 alone and all four together share the centroid of rout
set coarse {
    {RDC1 VSS VSS} {RC1 VSS C1} {RC25 CM OUTR} {RC2 C2 C1} {RC24 CM T0}
    {RC3 C2 C3} {RC23 C22 T0} {RC4 C4 C3} {RC22 C22 C21} {RG2 G2 X1}
    {RC5 C4 C5} {RC21 C20 C21} {RC6 C6 C5} {RC20 C20 C19} {RC7 C6 C7}
    {RG1 SP X1} {RC19 C18 C19} {RG4 G3 X4} {RC8 C8 C7} {RG3 G3 G2}
    {RC18 C18 C17} {RC9 C8 C9} {RC17 C16 C17} {RC10 C10 C9} {RC16 C16 C15}
    {RC11 C10 C11} {RC15 C14 C15} {RC12 C12 C11} {RC14 C14 C13} {RC13 C12 C13}
    {RDC2 VSS VSS}
}
set pitch 6.21
set pad 2.845
set units [llength $coarse]
set middle [expr {($units - 1) * $pitch / 2.0}]
set ring [expr {$middle + 5.73 / 2 + 0.565}]
place coarse sky130_fd_pr__res_high_po_5p73 $middle 0 $ring 6.42 \
    l 7.545 nx $units guard 1 viagl 100 viagr 100
set left [expr {$middle - $ring}]
set right [expr {$middle + $ring}]

# coarse hops, the first half of the string on the near track
set near {C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12}
foreach column {1 2} sign {1 -1} {
    array unset slots
    set slot 0
    foreach unit $coarse {
        if {![string match RG* [lindex $unit 0]]} {
            lappend slots([lindex $unit $column]) $slot
        }
        incr slot
    }
    foreach net [array names slots] {
        if {$net eq "VSS" || [llength $slots($net)] != 2} continue
        if {$net in $near} {set inner 7.0; set outer 10.0} else {set inner 10.6; set outer 13.6}
        set xs {}
        foreach slot $slots($net) {
            set x [expr {$slot * $pitch}]
            lappend xs $x
            rect metal1 [expr {$x - $pad}] [expr {$sign * 4.0}] [expr {$x + $pad}] [expr {$sign * $outer}]
            rect via1 [expr {$x - $pad + 0.1}] [expr {$sign * ($inner + 0.1)}] \
                [expr {$x + $pad - 0.1}] [expr {$sign * ($outer - 0.1)}]
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $pad}] [expr {$sign * $inner}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $pad}] [expr {$sign * $outer}]
    }
}

# rg: each linked end is lifted to metal3 on its own head, inside the coarse
# hops, and the links run on metal3 over them
proc lift {x sign} {
    rect metal1 [expr {$x - 2.845}] [expr {$sign * 4.0}] [expr {$x + 2.845}] [expr {$sign * 6.8}]
    rect metal2 [expr {$x - 2.2}] [expr {$sign * 4.0}] [expr {$x + 2.2}] [expr {$sign * 6.8}]
    rect via1 [expr {$x - 2.1}] [expr {$sign * 4.1}] [expr {$x - 0.1}] [expr {$sign * 6.7}]
    rect via2 [expr {$x + 0.1}] [expr {$sign * 4.1}] [expr {$x + 2.1}] [expr {$sign * 6.7}]
}

proc link {x1 x2 sign} {
    rect metal3 $x1 [expr {$sign * 4.0}] $x2 [expr {$sign * 7.0}]
}

foreach unit {RG1 RG2 RG3 RG4} {
    set [string tolower $unit] [expr {[lsearch -index 0 $coarse $unit] * $pitch}]
}

# x1: rg1 to rg2 along the bottom
lift $rg1 -1
lift $rg2 -1
link [expr {$rg2 - 2.2}] [expr {$rg1 + 2.2}] -1

# x1 and x4 both leave by the south edge, so g2 crosses the row in the two gaps
# either side of rc19, clear of every body
set gaps [list [expr {$rg1 + $pitch / 2.0}] [expr {$rg4 - $pitch / 2.0}]]
lift $rg2 1
lift $rg3 -1
link [expr {$rg2 - 2.2}] [expr {[lindex $gaps 1] + 0.24}] 1
foreach x $gaps {
    rect metal3 [expr {$x - 0.24}] -7.0 [expr {$x + 0.24}] 7.0
}
link [expr {[lindex $gaps 0] - 0.24}] [expr {$rg3 + 2.2}] -1

# g3: rg3 to rg4 along the top
lift $rg3 1
lift $rg4 1
link [expr {$rg4 - 2.2}] [expr {$rg3 + 2.2}] 1

# rg leads at full unit width, since their resistance adds to rg
rect metal1 [expr {$rg1 - $pad}] 4.0 [expr {$rg1 + $pad}] $top
pin SP metal1 [expr {$rg1 - $pad}] [expr {$top - 0.5}] [expr {$rg1 + $pad}] $top
foreach net {X1 X4} x [list $rg1 $rg4] {
    rect metal1 [expr {$x - $pad}] -4.0 [expr {$x + $pad}] $bottom
    pin $net metal1 [expr {$x - $pad}] $bottom [expr {$x + $pad}] [expr {$bottom + 0.5}]
}

# fine row: RDF1, RF1 to RF31, RDF2, with T0 at the top of RF1
set step 1.89
set fine_units 33
set fine_y -21.1
set fine_middle [expr {($fine_units - 1) * $step / 2.0}]
set fine_ring [expr {$fine_middle + 1.41 / 2 + 0.565}]
place fine sky130_fd_pr__res_high_po_1p41 $fine_middle $fine_y $fine_ring 4.205 \
    l 3.12 nx $fine_units guard 1 viagl 100 viagr 100
set fine_left [expr {$fine_middle - $fine_ring}]
set fine_right [expr {$fine_middle + $fine_ring}]

# taps, even ones across the top ends and odd ones across the bottom ends
for {set tap 1} {$tap < 31} {incr tap} {
    set sign [expr {$tap % 2 ? -1 : 1}]
    set x [expr {($tap + 0.5) * $step}]
    rect metal1 [expr {$tap * $step - 0.5}] [expr {$fine_y + $sign * 2.0}] \
        [expr {($tap + 1) * $step + 0.5}] [expr {$fine_y + $sign * 3.2}]
    rect via1 [expr {$x - 0.13}] [expr {$fine_y + $sign * 2.47}] \
        [expr {$x + 0.13}] [expr {$fine_y + $sign * 2.73}]
    rect metal2 [expr {$x - 0.16}] [expr {$fine_y + ($sign > 0 ? 2.8 : -2.4)}] [expr {$x + 0.16}] $bottom
    pin T$tap metal2 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] [expr {$bottom + 0.5}]
}

# t0: coarse hop down to the top of RF1
set riser [expr {4 * $pitch - $pad}]
set x [expr {0.5 * $step}]
rect metal2 $riser -14.9 [expr {$riser + 2.0}] -13.6
rect metal2 [expr {$x - 0.16}] -14.9 [expr {$riser + 2.0}] -14.1
rect metal2 [expr {$x - 0.16}] -14.1 [expr {$x + 0.16}] $bottom
rect metal2 [expr {$x - 0.16}] [expr {$fine_y + 2.4}] [expr {$step + 0.16}] [expr {$fine_y + 2.8}]
rect via1 [expr {$step - 0.13}] [expr {$fine_y + 2.47}] [expr {$step + 0.13}] [expr {$fine_y + 2.73}]
pin T0 metal2 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] [expr {$bottom + 0.5}]

# outr: RC25 down to the bottom of RF31
set x [expr {2 * $pitch}]
set line [expr {31.5 * $step}]
rect metal1 [expr {$x - $pad}] -4.0 [expr {$x + $pad}] -16.2
rect via1 [expr {$x - $pad + 0.1}] -16.1 [expr {$x + $pad - 0.1}] -15.5
rect metal2 [expr {$x - $pad}] -16.2 [expr {$line + 0.16}] -15.4
rect metal2 [expr {$line - 0.16}] -15.4 [expr {$line + 0.16}] $bottom
rect metal2 [expr {31 * $step - 0.16}] [expr {$fine_y - 2.8}] [expr {$line + 0.16}] [expr {$fine_y - 2.4}]
rect via1 [expr {31 * $step - 0.13}] [expr {$fine_y - 2.73}] [expr {31 * $step + 0.13}] [expr {$fine_y - 2.47}]
pin OUTR metal2 [expr {$line - 0.16}] $bottom [expr {$line + 0.16}] [expr {$bottom + 0.5}]

# t31 through the metal tie R1, beside the fine ring
set x [expr {$fine_right + 2.25}]
place R1 sky130_fd_pr__res_generic_m1 $x $fine_y 0.5 0.785 w 1 l 1
rect metal1 [expr {$x - 0.5}] [expr {$fine_y + 0.5}] [expr {$x + 0.5}] [expr {$fine_y + 1.6}]
rect via1 [expr {$x - 0.3}] [expr {$fine_y + 1.0}] [expr {$x + 0.3}] [expr {$fine_y + 1.5}]
rect metal2 [expr {$line - 0.16}] [expr {$fine_y + 0.9}] [expr {$x + 0.5}] [expr {$fine_y + 1.6}]
rect metal1 [expr {$x - 0.5}] [expr {$fine_y - 0.5}] [expr {$x + 0.5}] [expr {$fine_y - 1.6}]
rect via1 [expr {$x - 0.3}] [expr {$fine_y - 1.0}] [expr {$x + 0.3}] [expr {$fine_y - 1.5}]
rect metal2 [expr {$x - 0.4}] [expr {$fine_y - 0.9}] [expr {$x + 0.4}] $bottom
pin T31 metal2 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] [expr {$bottom + 0.5}]

# vss: dummies and the foot of the string to the rings, one trunk on the left
rect metal1 2.6 4.0 [expr {$pitch + 2.6}] 5.5
foreach sign {1 -1} {
    rect metal1 [expr {$left - 0.115}] [expr {$sign * 4.0}] 2.6 [expr {$sign * 5.5}]
    rect metal1 [expr {($units - 1) * $pitch - 2.6}] [expr {$sign * 4.0}] \
        [expr {$right + 0.115}] [expr {$sign * 5.5}]
    rect metal1 [expr {$fine_left - 0.115}] [expr {$fine_y + $sign * 2.0}] \
        0.5 [expr {$fine_y + $sign * 3.2}]
    rect metal1 [expr {($fine_units - 1) * $step - 0.5}] [expr {$fine_y + $sign * 2.0}] \
        [expr {$fine_right + 0.115}] [expr {$fine_y + $sign * 3.2}]
}
rect metal1 -5.0 5.5 [expr {$left + 0.115}] $bottom
rect metal1 -5.0 [expr {$fine_y - 1.0}] [expr {$fine_left + 0.115}] [expr {$fine_y + 1.0}]
pin VSS metal1 -5.0 $bottom [expr {$left + 0.115}] [expr {$bottom + 0.5}]

gds write khasm_rarray
quit -noprompt
