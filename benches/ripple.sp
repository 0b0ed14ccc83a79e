Khasm sensed-rail ripple rejection at 1 MHz
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 dc {vrail} ac 1
ipa load 0 {load_pct*full_scale/100}

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
op
wrdata ripple_op.txt v(range) v(vdd)
ac dec 10 100k 10meg
wrdata ripple.txt v(out) v(rail)
.endc
.end
