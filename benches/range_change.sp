Khasm range change at 50 mA, both code pairs written, RANGE raised and lowered
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/spice/khasm.spice
.include $ROOT/build/logic/khasm_trim.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 50m

* reset held through the operating point, both pairs written, then the range switched up and back
* each range's level is read over 0.3 us from 2 us after the last write and after each edge
.param t_reset=50n t_write=0.1u t_write_400=0.3u t_up=2.7u t_down=5.05u
.param write_ofs=19 write_gain=24 write_ofs_400=5 write_gain_400=12
.include $ROOT/benches/register_writes.spice

* range pin with 1 ns edges
vswitch switch_src 0 dc 0 pwl(0 0 {t_up} 0 {t_up+1n} {vdd} {t_down} {vdd} {t_down+1n} 0)
rswitch switch_src switch 1k

xdut vdd 0 sp sn out switch clk rst_n we wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 khasm

* at the default truncation tolerance and 5 ns steps the trapezoidal rule rings for about 60 ns
* after each range edge and reads the settling 30 ns long. trtol=1 keeps the steps short there
* and lets them grow to 20 ns on the flats.
.option klu trtol=1

.control
set num_threads=1
save out switch vdd we
tran 5n 7.4u 0 20n
wrdata range_change.txt v(out) v(switch) v(vdd) v(we)
.endc
.end
