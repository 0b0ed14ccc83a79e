source [file join [file dirname [info script]] common.tcl]
start khasm_pass

# via1 on a 0.23 um strip needs a wider metal1 pad (via.5a)
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# devices, each pfet in a well of its own, the two sink rows below sharing
# one side of their rings
set pass_x -3.2
set cascode_x 17.2
set switch_x 23.4
set upper_y 8.3
set switch_y 3.55
set sink_x 4.275
set sink_d_y 0
set sink_dh_y -2.26

# contacts cover only the middle fifth of each strip. Full-length ones
# double the coupling from g into d and s, and no strip carries more than
# 15 uA.
place MP sky130_fd_pr__pfet_01v8_lvt $pass_x $upper_y 16.17 5.655 \
    w 10 l 0.75 nf 30 guard 1 topc 1 botc 0 viagl 100 diffcov 20 viasrc 20 viadrn 20
place MC sky130_fd_pr__pfet_01v8_lvt $cascode_x $upper_y 2.15 5.655 \
    w 10 l 0.5 nf 4 guard 1 topc 1 botc 0 viagb 100 diffcov 20 viasrc 20 viadrn 20
place MSD sky130_fd_pr__pfet_01v8_lvt $switch_x $switch_y 2.17 0.905 \
    w 0.5 l 0.35 nf 5 guard 1 topc 1 botc 0 viagb 100
place MND sky130_fd_pr__nfet_01v8 $sink_x $sink_d_y 21.295 1.13 \
    w 1 l 8 nf 5 guard 1 topc 0 botc 1 viagl 100
place MNDH sky130_fd_pr__nfet_01v8 $sink_x $sink_dh_y 21.295 1.13 \
    w 1 l 8 nf 5 guard 1 topc 1 botc 0 viagb 100

set drain_metal [expr {$upper_y - 0.5}]
set gate_bottom [expr {$upper_y + 5.025}]
set gate_top [expr {$upper_y + 5.255}]
set west -20.8
set east 27.0
set top [expr {$upper_y + 6.3}]
set bottom [expr {$sink_dh_y - 1.8}]

# strip centres
proc sink_strip {index} {
    global sink_x
    return [expr {$sink_x - 20.725 + 8.29 * $index}]
}

proc switch_strip {index} {
    global switch_x
    return [expr {$switch_x - 1.6 + 0.64 * $index}]
}

# d: pass drains, cascode and switch sources and the upper sink drains on
# one bar between the rows. The cascode's and the switch's strips cross
# their ring metal, which ties both wells to d.
set d_bottom 1.6
set d_top 2.0
rect metal1 [expr {$pass_x - 14.675}] $d_bottom [expr {[sink_strip 5] + 0.115}] $d_top
label D c metal1
for {set strip 1} {$strip < 30} {incr strip 2} {
    set x [expr {$pass_x - 15.6 + 1.04 * $strip}]
    rect metal1 [expr {$x - 0.115}] $d_bottom [expr {$x + 0.115}] $drain_metal
}
foreach strip {1 3} {
    set x [expr {$cascode_x - 1.58 + 0.79 * $strip}]
    rect metal1 [expr {$x - 0.115}] $d_bottom [expr {$x + 0.115}] $drain_metal
}
foreach strip {0 2 4} {
    set x [switch_strip $strip]
    rect metal1 [expr {$x - 0.115}] $d_bottom [expr {$x + 0.115}] [expr {$switch_y - 0.43}]
}
foreach strip {1 3 5} {
    set x [sink_strip $strip]
    rect metal1 [expr {$x - 0.115}] [expr {$sink_d_y + 0.655}] [expr {$x + 0.115}] $d_top
}

# g: pass gate heads joined straight up to the pin
rect metal1 [expr {$pass_x - 15.435}] $gate_bottom [expr {$pass_x + 15.435}] $gate_top
pin G metal1 [expr {$pass_x - 0.5}] $gate_bottom [expr {$pass_x + 0.5}] $top

# s: pass sources (even strips) and the well ring on the left
set s_y [expr {$upper_y - 0.18}]
for {set strip 0} {$strip <= 30} {incr strip 2} {
    via [expr {$pass_x - 15.6 + 1.04 * $strip}] $s_y
}
via [expr {$pass_x - 16.17}] $s_y
rect metal2 $west [expr {$s_y - 0.25}] [expr {$pass_x + 15.8}] [expr {$s_y + 0.25}]
pin S metal2 $west [expr {$s_y - 0.25}] [expr {$west + 0.5}] [expr {$s_y + 0.25}]

# outr: cascode drains (outer and middle strips), over the switch to the
# east edge
foreach strip {0 2 4} {
    via [expr {$cascode_x - 1.58 + 0.79 * $strip}] $s_y
}
rect metal2 [expr {$cascode_x - 1.74}] [expr {$s_y - 0.25}] $east [expr {$s_y + 0.25}]
pin OUTR metal2 [expr {$east - 0.5}] [expr {$s_y - 0.25}] $east [expr {$s_y + 0.25}]

# vc: cascode gate heads
rect metal1 [expr {$cascode_x - 1.415}] $gate_bottom [expr {$cascode_x + 1.415}] $gate_top
pin VC metal1 [expr {$cascode_x - 0.5}] $gate_bottom [expr {$cascode_x + 0.5}] $top

# rsel: switch gate heads out through the ring's east side
set rsel_bottom [expr {$switch_y + 0.275}]
set rsel_top [expr {$switch_y + 0.505}]
rect metal1 [expr {$switch_x - 1.435}] $rsel_bottom $east $rsel_top
pin RSEL metal1 [expr {$east - 0.5}] [expr {$rsel_bottom - 0.135}] $east [expr {$rsel_top + 0.135}]

# dh: switch drains (odd strips) and the lower sink drains, joined on
# metal2 down the east side
set dh_switch_y [expr {$switch_y - 0.18}]
set dh_sink_y [expr {$sink_dh_y - 0.155}]
set dh_x [switch_strip 5]
foreach strip {1 3 5} {
    via [switch_strip $strip] $dh_switch_y
    via [sink_strip $strip] $dh_sink_y
}
rect metal2 [expr {[switch_strip 1] - 0.16}] [expr {$dh_switch_y - 0.16}] \
    [expr {$dh_x + 0.16}] [expr {$dh_switch_y + 0.16}]
rect metal2 [expr {[sink_strip 1] - 0.16}] [expr {$dh_sink_y - 0.16}] \
    [expr {[sink_strip 5] + 0.16}] [expr {$dh_sink_y + 0.16}]
rect metal2 [expr {$dh_x - 0.16}] [expr {$dh_sink_y - 0.16}] \
    [expr {$dh_x + 0.16}] [expr {$dh_switch_y + 0.16}]
label DH c metal2

# nb: both rows' gate heads meet across the shared ring side and leave on
# metal2 over the lower row's first finger, clear of the dh bar
set nb_x [expr {([sink_strip 0] + [sink_strip 1]) / 2}]
rect metal1 [expr {$sink_x - 20.56}] [expr {$sink_d_y - 0.735}] \
    [expr {$sink_x + 20.56}] [expr {$sink_d_y - 0.505}]
rect metal1 [expr {$sink_x - 20.56}] [expr {$sink_dh_y + 0.505}] \
    [expr {$sink_x + 20.56}] [expr {$sink_dh_y + 0.735}]
rect metal1 [expr {$nb_x - 0.5}] [expr {$sink_dh_y + 0.505}] [expr {$nb_x + 0.5}] [expr {$sink_d_y - 0.505}]
set ring_y [expr {($sink_d_y + $sink_dh_y) / 2}]
via $nb_x $ring_y
rect metal2 [expr {$nb_x - 0.25}] $bottom [expr {$nb_x + 0.25}] [expr {$ring_y + 0.25}]
pin NB metal2 [expr {$nb_x - 0.25}] $bottom [expr {$nb_x + 0.25}] [expr {$bottom + 0.5}]

# vss: upper sink sources (even strips) and its ring's west side on metal2.
# The lower row's sources drop onto its ring's bottom metal, which joins the
# west side of the upper ring.
foreach strip {0 2 4} {
    via [sink_strip $strip] [expr {$sink_d_y + 0.155}]
    set x [sink_strip $strip]
    rect metal1 [expr {$x - 0.115}] [expr {$sink_dh_y - 1.1}] [expr {$x + 0.115}] [expr {$sink_dh_y - 0.6}]
}
set ring_x [expr {$sink_x - 21.295}]
via $ring_x [expr {$sink_d_y + 0.155}]
rect metal1 [expr {$ring_x - 0.115}] [expr {$sink_dh_y - 1.245}] [expr {$ring_x + 0.115}] [expr {$sink_d_y - 1.0}]
rect metal2 $west [expr {$sink_d_y - 0.095}] [expr {[sink_strip 4] + 0.16}] [expr {$sink_d_y + 0.405}]
pin VSS metal2 $west [expr {$sink_d_y - 0.095}] [expr {$west + 0.5}] [expr {$sink_d_y + 0.405}]

gds write khasm_pass
quit -noprompt
