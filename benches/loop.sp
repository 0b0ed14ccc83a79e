Khasm sense-loop stability, loop probe at the pass gate
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 {load_pct*1m}

* khasm_core opened at the pass gate, with the dac at x
xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias
xota vdd 0 sn x g_drive ib_ota khasm_ota
vprobe g g_drive dc 0 ac 0
iprobe 0 g_drive dc 0 ac 0
xpass g x outr vc nb 0 khasm_pass
xvcref sp vc nb 0 khasm_vcref
xres sp x outr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 khasm_rarray
xdac x ofs4 ofs3 ofs2 ofs1 ofs0 vdd 0 nb ib_dacn khasm_dac
cw_g g 0 10f
cw_x x 0 20f
cw_outr outr 0 10f
cw_sp sp 0 10f
cw_sn sn 0 10f
cw_vc vc 0 10f
cw_nb nb 0 10f
xbuf t16 out out vdd 0 ib_buf khasm_buf

.control
set num_threads=1
op
print v(g) v(x) v(outr) v(xpass.d) v(vc)
alter vprobe ac = 1
ac dec 40 1k 2g
wrdata tv.txt v(g_drive) v(g) v(x)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 2g
wrdata ti.txt i(vprobe)
.endc
.end
