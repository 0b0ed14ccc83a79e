source [file join [file dirname [info script]] common.tcl]
start khasm_pass

# via1 on a 0.23 um strip needs a wider metal1 pad (via.5a)
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# devices, pass and cascode each in a well of its own, sink row below
set pass_x -3.2
set cascode_x 17.2
set upper_y 8.3

# contacts cover only the middle fifth of each strip. Full-length ones
# double the coupling from g into d and s, and no strip carries more than
# 15 uA.
place MP sky130_fd_pr__pfet_01v8_lvt $pass_x $upper_y 16.17 5.655 \
    w 10 l 0.75 nf 30 guard 1 topc 1 botc 0 viagl 100 diffcov 20 viasrc 20 viadrn 20
place MC sky130_fd_pr__pfet_01v8_lvt $cascode_x $upper_y 2.15 5.655 \
    w 10 l 0.5 nf 4 guard 1 topc 1 botc 0 viagb 100 diffcov 20 viasrc 20 viadrn 20
place MN sky130_fd_pr__nfet_01v8 0 0 42.02 1.13 \
    w 1 l 8 nf 10 guard 1 topc 0 botc 1 viagl 100 viagr 100

set drain_metal [expr {$upper_y - 0.5}]
set gate_bottom [expr {$upper_y + 5.025}]
set gate_top [expr {$upper_y + 5.255}]
set top [expr {$upper_y + 6.3}]
set bottom -1.8

# d: pass drains, cascode sources and sink drains on one bar between the
# rows. The cascode's strips cross its ring metal, which ties its well to d.
set d_bottom 1.6
set d_top 2.0
rect metal1 -33.275 $d_bottom 33.275 $d_top
label D c metal1
for {set strip 1} {$strip < 30} {incr strip 2} {
    set x [expr {$pass_x - 15.6 + 1.04 * $strip}]
    rect metal1 [expr {$x - 0.115}] $d_bottom [expr {$x + 0.115}] $drain_metal
}
foreach strip {1 3} {
    set x [expr {$cascode_x - 1.58 + 0.79 * $strip}]
    rect metal1 [expr {$x - 0.115}] $d_bottom [expr {$x + 0.115}] $drain_metal
}
for {set strip 1} {$strip < 10} {incr strip 2} {
    set x [expr {-41.45 + 8.29 * $strip}]
    rect metal1 [expr {$x - 0.115}] 0.655 [expr {$x + 0.115}] $d_top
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
rect metal2 [expr {$pass_x - 17.6}] [expr {$s_y - 0.25}] [expr {$pass_x + 15.8}] [expr {$s_y + 0.25}]
pin S metal2 [expr {$pass_x - 17.6}] [expr {$s_y - 0.25}] [expr {$pass_x - 17.1}] [expr {$s_y + 0.25}]

# outr: cascode drains (outer and middle strips)
foreach strip {0 2 4} {
    via [expr {$cascode_x - 1.58 + 0.79 * $strip}] $s_y
}
rect metal2 [expr {$cascode_x - 1.74}] [expr {$s_y - 0.25}] [expr {$cascode_x + 3.6}] [expr {$s_y + 0.25}]
pin OUTR metal2 [expr {$cascode_x + 3.1}] [expr {$s_y - 0.25}] [expr {$cascode_x + 3.6}] [expr {$s_y + 0.25}]

# vc: cascode gate heads
rect metal1 [expr {$cascode_x - 1.415}] $gate_bottom [expr {$cascode_x + 1.415}] $gate_top
pin VC metal1 [expr {$cascode_x - 0.5}] $gate_bottom [expr {$cascode_x + 0.5}] $top

# nb: sink gate heads along the bottom
rect metal1 -41.285 -0.735 41.285 -0.505
pin NB metal1 -0.5 $bottom 0.5 -0.505

# vss: sink sources (even strips) and the substrate ring sides
for {set strip 0} {$strip <= 10} {incr strip 2} {
    via [expr {-41.45 + 8.29 * $strip}] 0.155
}
via -42.02 0.155
via 42.02 0.155
rect metal2 -43.2 -0.095 42.3 0.405
pin VSS metal2 -43.2 -0.095 -42.7 0.405

gds write khasm_pass
quit -noprompt
