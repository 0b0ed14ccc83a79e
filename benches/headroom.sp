Khasm pass-gate headroom, load swept from 5% to 100% full scale
.include $ROOT/spice/khasm_core.spice
.include $ROOT/benches/fixture.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {vrail}
* load in percent of the range's full scale, swept through vpct
vpct pct 0 5
gpa load 0 pct 0 {full_scale/100}

* sense loop as in the channel
xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias
xcore vdd 0 sp sn x1 x4 g outr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ib_ota vc nb range khasm_core
xvcref sn vc nb 0 khasm_vcref
xdac x1 x4 ofs4 ofs3 ofs2 ofs1 ofs0 vdd 0 nb ib_dacn range khasm_dac
xbuf t16 out out vdd 0 ib_buf khasm_buf

* two more otas with their outputs held by one source, one balanced and one with 0.1 mV
* across its inputs: gain is transconductance over output conductance. Both are swept
* together because every point of a sweep needs gmin stepping, so one sweep costs half of two.
xbias_open vdd 0 ib_open ib_buf_open nb_open ib_dacn_open khasm_bias
xota_open vdd 0 inp_open sn out_open ib_open khasm_ota
vdiff inp_open sn 0
xbias_step vdd 0 ib_step ib_buf_step nb_step ib_dacn_step khasm_bias
xota_step vdd 0 inp_step sn out_step ib_step khasm_ota
vdiff_step inp_step sn 0.1m
vhold hold 0 0.8
vout_open out_open hold 0
vout_step out_step hold 0

.control
set num_threads=1
dc vpct 5 100 95
wrdata headroom_loop.txt v(g) v(sp,x1) v(outr) v(x4) v(xcore.xpass.d)
dc vhold 0.05 1.75 20m
wrdata headroom_ota.txt i(vout_open)
wrdata headroom_ota_step.txt i(vout_step)

* i0 sink at 5% full scale with a residual offset of -1.0 mV
alterparam ofs_code=2
reset
op
let sink = v(xcore.xpass.d)
echo "d_sink_1mv_v = $&sink"
.endc
.end
