Khasm input-referred noise, 1 kHz to 5 MHz
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 dc {load_pct*full_scale/100} ac 1m

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
noise v(out) ipa dec 20 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
