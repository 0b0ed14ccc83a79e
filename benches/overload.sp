Khasm overload, 150 mA and 250 mA for 10 us from 50% full scale
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice
.param overload_ma=250

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 pwl(0 50m 3u 50m 3.01u {overload_ma*1m} 13u {overload_ma*1m} 13.01u 50m)

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
tran 1n 16u
wrdata overload.txt v(out) v(sp,sn)
.endc
.end
