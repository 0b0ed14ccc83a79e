Khasm output buffer, closed-loop response from the tap to OUT

vsupply vdd 0 {vdd}
* the corners set vrail, so it is driven here although the buffer never sees it
vrail rail 0 {vrail}

* tap of the resistor string through the switch tree
vtap tap_src 0 dc {6m*load_pct} ac 1
rtap tap_src inp 15k

xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias
xdut inp out out vdd 0 ib_buf khasm_buf

* adc sampling capacitor
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

.control
set num_threads=1
op
wrdata buffer_op.txt v(out) v(tap_src)
ac dec 40 1k 2g
wrdata buffer_ac.txt v(out) v(tap_src)
.endc
.end
