Khasm return of the supply and the rail after 20 us at 0 V, reset codes
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice
.param load_pct=50

* supply, rail and pa current held, down in 1 us, 20 us at 0 V, back in 1 us
.param t_down=2.35u t_back={t_down+21u}
vsupply vdd_src 0 dc {vdd} pwl(0 {vdd} {t_down} {vdd} {t_down+1u} 0 {t_back} 0 {t_back+1u} {vdd})
rsupply vdd_src vdd 0.1
vrail rail_src 0 dc {vrail} pwl(0 {vrail} {t_down} {vrail} {t_down+1u} 0 {t_back} 0 {t_back+1u} {vrail})
.param i_load={load_pct*full_scale/100}
ipa load 0 dc {i_load} pwl(0 {i_load} {t_down} {i_load} {t_down+1u} 0 {t_back} 0 {t_back+1u} {i_load})

* code pins follow the supply as the register's outputs do: OFS 0, GAIN 16
rcode_high vdd code_high 1k
rcode_low code_low 0 1k
xdut vdd 0 sp sn out 0 code_low code_low code_low code_low code_low code_high code_low code_low code_low code_low khasm_analog

.option klu

.control
set num_threads=1
save out vdd
tran 10n 39.35u
wrdata dropout.txt v(out) v(vdd)
.endc
.end
