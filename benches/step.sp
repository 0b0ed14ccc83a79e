Khasm settling, 10% to 90% full-scale load step and back
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 pwl(0 {0.1*full_scale} 2.35u {0.1*full_scale} 2.36u {0.9*full_scale} 4.7u {0.9*full_scale} 4.71u {0.1*full_scale})

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.option klu

.control
set num_threads=1
save out sp sn
* the ring after each edge peaks for about 3 ns, and steps over 1 ns read its overshoot low
tran 1n 7.05u
wrdata step.txt v(out) v(sp,sn)
.endc
.end
