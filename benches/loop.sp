Khasm sense-loop stability, loop probe at the pass gate
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
ipa load 0 {load_pct*full_scale/100}

* khasm_core opened at the pass gate, with the dac at x1 and i0 at x4
xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias
xota vdd 0 sn inn g_drive ib_ota khasm_ota
vprobe g g_drive dc 0 ac 0
iprobe 0 g_drive dc 0 ac 0
xrange x1 x4 inn g range sn nb vdd 0 khasm_range
xpass g x4 outr vc nb 0 range khasm_pass
xvcref sn vc nb 0 khasm_vcref
xres sp x1 x4 outr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 khasm_rarray
xdac x1 x4 ofs4 ofs3 ofs2 ofs1 ofs0 vdd 0 nb ib_dacn range khasm_dac
cw_g g 0 10f
cw_x1 x1 0 20f
cw_x4 x4 0 20f
cw_inn inn 0 5f
cw_outr outr 0 10f
cw_sp sp 0 10f
cw_sn sn 0 10f
cw_vc vc 0 10f
cw_nb nb 0 10f
xbuf t16 out out vdd 0 ib_buf khasm_buf

.control
set num_threads=1
op
print v(g) v(x1) v(x4) v(inn) v(outr) v(xpass.d) v(vc)
alter vprobe ac = 1
ac dec 40 1k 2g
wrdata tv.txt v(g_drive) v(g) v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 2g
wrdata ti.txt i(vprobe)
.endc
.end
