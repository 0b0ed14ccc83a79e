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
.param t_reset=0.2u t_write=0.5u t_write_400=0.7u t_up=2u t_down=5u
.param write_ofs=19 write_gain=24 write_ofs_400=5 write_gain_400=12
.include $ROOT/benches/register_writes.spice

* range pin with 1 ns edges
vswitch switch_src 0 dc 0 pwl(0 0 {t_up} 0 {t_up+1n} {vdd} {t_down} {vdd} {t_down+1n} 0)
rswitch switch_src switch 1k

xdut vdd 0 sp sn out switch clk rst_n we wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 khasm

.control
set num_threads=1
tran 5n 8u
wrdata range_change.txt v(out) v(switch) v(vdd)
.endc
.end
