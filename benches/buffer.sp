Khasm output buffer, loop probe between OUT and its inverting input

vsupply vdd 0 {vdd}
* the corners set vrail, so it is driven here although the buffer never sees it
vrail rail 0 {vrail}

* tap of the resistor string through the switch tree
vtap tap_src 0 {6m*load_pct}
rtap tap_src inp 15k

xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias
xdut inp inn out vdd 0 ib_buf khasm_buf

* adc sampling capacitor
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* loop broken between out and inn
vprobe inn out dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
op
alter vprobe ac = 1
ac dec 40 100 2g
wrdata tv.txt v(out) v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 2g
wrdata ti.txt i(vprobe)
.endc
.end
