source [file join [file dirname [info script]] common.tcl]
start khasm_range

# vias with the pads that their enclosure rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc horizontal {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc strips {centre nf pitch} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$centre + ($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc even {xs} {
    set picked {}
    foreach {x skip} $xs {lappend picked $x}
    return $picked
}

proc odd {xs} {
    set picked {}
    foreach {skip x} $xs {if {$x ne ""} {lappend picked $x}}
    return $picked
}

# cap, with every device of the cell under its plate. The bottom plate is
# metal3 at sn, so the nets below run on metal1 and metal2 only.
place CC sky130_fd_pr__cap_mim_m3_1 11.0 11.0 11.2 11.2 w 22 l 22
set west -0.2
set east 23.66
set north 22.2
set south -1.8

# range switch and input mux, gate heads at the bottom. The mux and the
# compensation switch carry no dc current, so their contacts cover only the
# middle two fifths of each strip, which halves the coupling from inn into
# x1 and x4 and from g into q.
set mss_x 3.5
set ms1_x 8.98
set ms4_x 14.62
place MSS sky130_fd_pr__pfet_01v8_lvt $mss_x 17.9 3.13 3.655 \
    w 6 l 0.35 nf 8 guard 1 topc 0 botc 1 viagt 100
place MS1 sky130_fd_pr__pfet_01v8_lvt $ms1_x 17.4 1.85 3.155 \
    w 5 l 0.35 nf 4 guard 1 topc 0 botc 1 viagt 100 diffcov 40 viasrc 40 viadrn 40
place MS4 sky130_fd_pr__pfet_01v8_lvt $ms4_x 17.4 1.85 3.155 \
    w 5 l 0.35 nf 4 guard 1 topc 0 botc 1 viagt 100 diffcov 40 viasrc 40 viadrn 40
set mss [strips $mss_x 8 0.64]
set ms1 [strips $ms1_x 4 0.64]
set ms4 [strips $ms4_x 4 0.64]

# inverter, replica diode and the compensation switch
set mr_x 1.355
set min_x 4.6
set mip_x 7.9
set mhp_x 10.08
set mcp_x 14.6
set mcn_x 20.0
place MR sky130_fd_pr__pfet_01v8_lvt $mr_x 7.5 1.09 4.655 \
    w 8 l 0.75 nf 1 guard 1 topc 1 botc 0 viagl 100
place MIN sky130_fd_pr__nfet_01v8 $min_x 7.225 0.79 1.13 \
    w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100
place MIP sky130_fd_pr__pfet_01v8 $mip_x 7.75 0.79 1.655 \
    w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100
place MHP sky130_fd_pr__pfet_01v8_lvt $mhp_x 7.75 0.89 1.655 \
    w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100
place MCP sky130_fd_pr__pfet_01v8_lvt $mcp_x 9.25 3.13 3.155 \
    w 5 l 0.35 nf 8 guard 1 topc 1 botc 0 viagb 100 diffcov 40 viasrc 40 viadrn 40
place MCN sky130_fd_pr__nfet_01v8 $mcn_x 9.07 1.53 3.285 \
    w 5 l 0.15 nf 4 guard 1 topc 1 botc 0 viagb 100 diffcov 40 viasrc 40 viadrn 40
set mcp [strips $mcp_x 8 0.64]
set mcn [strips $mcn_x 4 0.48]

# replica sink and the hold switch
set mrn_x 12.3
set mhn_x 18.305
place MRN sky130_fd_pr__nfet_01v8 $mrn_x 3.5 4.715 1.13 \
    w 1 l 8 nf 1 guard 1 topc 0 botc 1 viagl 100
place MHN sky130_fd_pr__nfet_01v8 $mhn_x 3.5 0.79 1.13 \
    w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

# x1, x4 and inn bars
foreach x [concat [even $mss] [even $ms1]] {via1 $x 18.2}
horizontal metal2 18.2 [expr {[lindex $mss 0] - 0.16}] [expr {[lindex $ms1 end] + 0.16}]
foreach x [concat [odd $mss] [even $ms4]] {via1 $x 17.55}
horizontal metal2 17.55 [expr {[lindex $mss 1] - 0.16}] [expr {[lindex $ms4 end] + 0.16}]
foreach x [concat [odd $ms1] [odd $ms4]] {via1 $x 16.95}
horizontal metal2 16.95 [expr {[lindex $ms1 1] - 0.16}] $east

# x1 and x4 leave by the north edge 12.4 um apart, as on the resistor
# array, each through its own well ring
foreach net {X1 X4} x [list [lindex $mss 2] [lindex $ms4 2]] ring {21.555 20.555} bar {18.2 17.55} {
    via1 $x $ring
    rect metal2 [expr {$x - 0.16}] $bar [expr {$x + 0.16}] $north
    pin $net metal2 [expr {$x - 0.16}] [expr {$north - 0.5}] [expr {$x + 0.16}] $north
}

# ms1 well ring to x1
set x [lindex $ms1 end]
via1 $x 20.555
rect metal2 [expr {$x - 0.16}] 18.2 [expr {$x + 0.16}] 20.555
pin INN metal2 [expr {$east - 0.5}] 16.79 $east 17.11

# rsel and rsel_b buses in the gap between the wells
set rsel_y 13.55
set rselb_y 13.0
set rselb_stub 6.0
set mcn_stub [expr {$mcn_x + 0.24}]
horizontal metal2 $rsel_y $west [expr {$mcn_stub + 0.16}]
horizontal metal2 $rselb_y [expr {$rselb_stub - 0.16}] 16.16
pin RSEL metal2 $west [expr {$rsel_y - 0.16}] [expr {$west + 0.5}] [expr {$rsel_y + 0.16}]

# switch gates
rect metal1 [expr {$mss_x - 2.395}] 14.645 [expr {$ms1_x + 1.115}] 14.875
vertical metal1 4.0 [expr {$rsel_y - 0.2}] 14.875
via1 4.0 $rsel_y
rect metal1 [expr {$ms4_x - 1.115}] 14.645 [expr {$ms4_x + 1.115}] 14.875
vertical metal1 15.0 [expr {$rselb_y - 0.2}] 14.875
via1 15.0 $rselb_y

# inverter output to both rsel_b buses
via1 [expr {$min_x + 0.22}] 7.07
via1 [expr {$mip_x + 0.22}] 7.07
horizontal metal2 7.07 [expr {$min_x + 0.06}] [expr {$mip_x + 0.38}]
vertical metal1 $rselb_stub 4.75 [expr {$rselb_y + 0.2}]
foreach y [list 4.95 7.07 $rselb_y] {via1 $rselb_stub $y}
foreach x [list $min_x $mip_x $mhp_x] head {7.73 8.775 8.775} {
    vertical metal1 $x $head [expr {$rsel_y + 0.2}]
    via1 $x $rsel_y
}

# inverter supplies and the vdd ring ties
rect metal1 [expr {$min_x - 0.79}] 6.6 [expr {$min_x - 0.105}] 6.85
rect metal1 [expr {$mip_x - 0.79}] 7.6 [expr {$mip_x - 0.105}] 7.85
via1 [expr {$mip_x - 0.79}] 9.1
horizontal metal2 9.1 $west [expr {$mip_x - 0.63}]
rect metal1 [expr {$mip_x - 0.905}] 5.98 [expr {$mcp_x + 3.105}] 6.21
pin VDD metal2 $west 8.94 [expr {$west + 0.5}] 9.26

# replica diode, source and well at sn
set mr_drain [expr {$mr_x + 0.52}]
rect metal1 [expr {$mr_x - 0.355}] 11.525 [expr {$mr_drain + 0.115}] 11.755
rect metal1 [expr {$mr_drain - 0.115}] 11.3 [expr {$mr_drain + 0.115}] 11.755
rect metal1 [expr {$mr_x - 1.09}] 5.9 [expr {$mr_x - 0.405}] 6.15
pin SN metal1 $west 4.0 [expr {$mr_x - 0.975}] 4.5

# qr in the channel below the middle row
set qr_y 5.55
set qr_turn 17.265
via1 $mr_drain $qr_y
horizontal metal2 $qr_y [expr {$mr_drain - 0.16}] [expr {$qr_turn + 0.16}]
via1 [expr {$mhp_x - 0.32}] 6.9
rect metal2 [expr {$mhp_x - 0.48}] $qr_y [expr {$mhp_x - 0.16}] 6.9
via1 $qr_turn 3.35
via1 $qr_turn $qr_y
vertical metal1 $qr_turn 3.35 $qr_y
via1 [expr {$mrn_x + 4.145}] 3.65
via1 [expr {$mhn_x - 0.22}] 3.05
horizontal metal2 3.65 [expr {$mrn_x + 3.985}] [expr {$qr_turn + 0.16}]
horizontal metal2 3.05 [expr {$qr_turn - 0.16}] [expr {$mhn_x - 0.06}]
rect metal2 [expr {$qr_turn - 0.16}] 3.05 [expr {$qr_turn + 0.16}] 3.65

# rsel_b to the hold switch
horizontal metal2 4.95 [expr {$rselb_stub - 0.16}] [expr {$mhn_x + 0.16}]
vertical metal1 $mhn_x 4.005 4.95
via1 $mhn_x 4.95

# compensation switch, g on the inner strips
set g_y 9.7
set q_y 8.4
foreach x [concat [odd $mcp] [odd $mcn]] {via1 $x $g_y}
horizontal metal2 $g_y [expr {[lindex $mcp 1] - 0.16}] $east
pin G metal2 [expr {$east - 0.5}] [expr {$g_y - 0.16}] $east [expr {$g_y + 0.16}]
foreach x [concat [expr {$mhp_x + 0.32}] [even $mcp] [even $mcn]] {via1 $x $q_y}
horizontal metal2 $q_y [expr {$mhp_x + 0.16}] [expr {[lindex $mcn end] + 0.16}]

# compensation gates. The nmos gate heads alternate between top and bottom
# at this length, so both rows are joined round its east side.
rect metal1 [expr {$mcp_x - 2.395}] 11.775 [expr {$mcp_x + 2.395}] 12.005
vertical metal1 16.0 12.005 [expr {$rselb_y + 0.2}]
via1 16.0 $rselb_y
set mcn_side [expr {$mcn_x + 1.75}]
rect metal1 [expr {$mcn_x - 0.385}] 11.73 [expr {$mcn_side + 0.115}] 11.96
rect metal1 [expr {$mcn_x - 0.865}] 6.18 [expr {$mcn_side + 0.115}] 6.41
vertical metal1 $mcn_side 6.18 11.96
vertical metal1 $mcn_stub 11.96 [expr {$rsel_y + 0.2}]
via1 $mcn_stub $rsel_y

# q from the hold switch. Metal3 is bottom plate all over the cap, so q
# climbs to the top plate beyond its south edge.
set q_x 19.5
rect metal2 [expr {$q_x - 0.16}] $south [expr {$q_x + 0.16}] [expr {$q_y + 0.16}]
via1 [expr {$mhn_x + 0.22}] 3.65
horizontal metal2 3.65 [expr {$mhn_x + 0.06}] $q_x
rect metal3 18.8 $south 20.8 -1.4
via2 $q_x -1.6
via3 20.3 -1.6
rect metal4 20.0 $south 20.6 0.6

# nb to the sink's gate
via1 $mrn_x 3.2
rect metal1 [expr {$mrn_x - 0.16}] 2.765 [expr {$mrn_x + 0.16}] 3.45
rect metal2 [expr {$mrn_x - 0.16}] $south [expr {$mrn_x + 0.16}] 3.2
pin NB metal2 [expr {$mrn_x - 0.16}] $south [expr {$mrn_x + 0.16}] [expr {$south + 0.5}]

# vss rail and substrate rings
set rail_y 1.4
rect metal1 [expr {$min_x - 0.905}] [expr {$rail_y - 0.2}] [expr {$mcn_x + 0.915}] [expr {$rail_y + 0.2}]
vertical metal1 [expr {$min_x - 0.79}] [expr {$rail_y - 0.2}] 6.2
vertical metal1 [expr {$mrn_x - 4.715}] [expr {$rail_y - 0.2}] 3.5
rect metal1 [expr {$mrn_x - 4.715}] 3.5 [expr {$mrn_x - 4.03}] 3.8
vertical metal1 [expr {$mcn_x + 0.8}] [expr {$rail_y - 0.2}] 5.8
vertical metal1 $mhn_x [expr {$rail_y - 0.2}] 2.4
vertical metal1 5.5 $south $rail_y
pin VSS metal1 5.385 $south 5.615 [expr {$south + 0.5}]

# bottom plate to sn, from the pin down the west edge and under the vss
# stub to the plate's south edge
via1 0.1 4.25
rect metal2 -0.06 -0.9 0.26 4.25
rect metal2 -0.06 -0.9 6.5 -0.5
via2 6.2 -0.7
rect metal3 5.9 -1.1 6.5 -0.1

gds write khasm_range
quit -noprompt
