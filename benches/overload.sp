Khasm overload, 150 mA and 250 mA for 10 us from 50% full scale
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice
.param overload_ma=250

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 pwl(0 50m 2.35u 50m 2.36u {overload_ma*1m} 12.35u {overload_ma*1m} 12.36u 50m)

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.option klu

.control
set num_threads=1
save out sp sn
* the peak as the overload starts lasts a few ns, and steps over 1 ns read it low
tran 1n 14.4u
wrdata overload.txt v(out) v(sp,sn)
.endc
.end
