Khasm whole channel from power-up, default codes
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice

* supply and rail come up together, the pa current after them
.param t_ramp=10u
vsupply vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_src vdd 0.1
vrail rail_src 0 pwl(0 0 {t_ramp} {vrail})
ipa load 0 pwl(0 0 {t_ramp} 0 {t_ramp+10n} {load_pct*1m})

xdut vdd 0 sp sn out ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
tran 10n 30u uic
wrdata function.txt v(out) v(sp,sn) v(vdd)
.endc
.end
