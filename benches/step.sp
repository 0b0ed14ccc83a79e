Khasm settling, 10% to 90% full-scale load step and back
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 pwl(0 {0.1*full_scale} 3u {0.1*full_scale} 3.01u {0.9*full_scale} 6u {0.9*full_scale} 6.01u {0.1*full_scale})

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
tran 1n 9u
wrdata step.txt v(out) v(sp,sn)
.endc
.end
