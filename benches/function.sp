Khasm whole macro from power-up, trim register reset and both code pairs written
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/spice/khasm.spice
.include $ROOT/build/logic/khasm_trim.spice
.include $ROOT/benches/fixture.spice

* supply and rail come up together, the pa current after them
.param t_ramp=10u
vsupply vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_src vdd 0.1
vrail rail_src 0 pwl(0 0 {t_ramp} {vrail})
ipa load 0 pwl(0 0 {t_ramp} 0 {t_ramp+10n} {load_pct*full_scale/100})

* reset held through the ramp, then the 100 mA range's pair and the 400 mA range's pair
* written at 50 MHz; range selects one of them from power-up
* the reset level and the final level are read over 0.3 us from 2 us after the load and the last write
.param t_reset=12u t_write=12.4u t_write_400=12.6u
.param write_ofs=19 write_gain=24 write_ofs_400=5 write_gain_400=12
.include $ROOT/benches/register_writes.spice

xdut vdd 0 sp sn out range clk rst_n we wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 khasm

.option klu

.control
set num_threads=1
save out sp sn vdd clk we range wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
tran 10n 15u uic
wrdata function.txt v(out) v(sp,sn) v(vdd) v(clk) v(we) v(range) v(wdata10) v(wdata9) v(wdata8) v(wdata7) v(wdata6) v(wdata5) v(wdata4) v(wdata3) v(wdata2) v(wdata1) v(wdata0)
.endc
.end
