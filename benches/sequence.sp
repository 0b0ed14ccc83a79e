Khasm sensed rail up before VDD, with VDD held at 0 V and left floating
.include $ROOT/spice/khasm_core.spice
.include $ROOT/spice/khasm_analog.spice
.include $ROOT/benches/fixture.spice
.param gain_code=0

vrail rail_src 0 pwl(0 0 10u {vrail})
ipa load 0 0

* one macro with VDD held at 0 V, one with VDD open but for 1 Mohm of other load
vsp_held sp sp_held 0
vsn_held sn sn_held 0
vsupply_held vdd_held 0 0
xheld vdd_held 0 sp_held sn_held out_held range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog
xcload_held out_held 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

vsp_open sp sp_open 0
vsn_open sn sn_open 0
rload_open vdd_open 0 1meg
xopen vdd_open 0 sp_open sn_open out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog

.control
set num_threads=1
tran 20n 20u
wrdata sequence.txt i(vsp_held) i(vsn_held) v(vdd_open) i(vsupply_held)
.endc
.end
