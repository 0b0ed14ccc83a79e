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

* open ota on sources of its own, set from the channel at 5% full scale before the levels are
* stepped. Its output is held at each level through an inductor, which opens it for the ac.
vdd_open vdd_open 0 {vdd}
vsn_open sn_open 0 {vrail}
vbias_open ib_open 0 0.85
xota_open vdd_open 0 inp_open sn_open out_open ib_open khasm_ota
vdiff inp_open sn_open dc 0 ac 1
lhold out_open hold 1e12
vhold hold 0 0.8

* Newton reaches the open ota's operating point from these starting values, the folding nodes
* taken from above their solution, in a few tens of iterations. From the kit's initial junction
* guess it fails at many levels (every level at slow_cold), each of which then needs gmin stepping.
.nodeset v(xota_open.f1)={vdd-0.1} v(xota_open.f2)={vdd-0.1} v(xota_open.a)=0.73
+ v(xota_open.tail)=0.34 v(xota_open.n1)=0.17 v(xota_open.n2)=0.17

.control
set num_threads=1
dc vpct 5 100 95
wrdata headroom_loop.txt v(g) v(sp,x1) v(outr) v(x4) v(xcore.xpass.d)
set loop_plot = $curplot

* i0 sink at 5% full scale with a residual offset of -1.0 mV
alterparam ofs_code=2
reset
op
let sink = v(xcore.xpass.d)
echo "d_sink_1mv_v = $&sink"

* supply, bias and common mode of the channel's ota at 5% full scale
setplot $loop_plot
let supply = v(vdd)[0]
let bias = v(ib_ota)[0]
let common = v(sn)[0]
alter vdd_open dc = supply
alter vbias_open dc = bias
alter vsn_open dc = common

* Switch the channel off, so that each level's operating point solves little more than the
* open ota. Under the kit's HSPICE mode every operating point starts afresh.
alter vsupply dc = 0
alter vrail dc = 0
alter vpct dc = 0

* The gain hangs on the cascodes' operating point, which the default reltol leaves up to 0.07 dB
* off when Newton converges directly. Bypass skips the idle channel's devices.
option reltol=1e-6
option bypass=1

* gain at 1 Hz for each output level
setplot new
set levels_plot = $curplot
let level = 0.05 + 0.02 * vector(86)
let gain = 0 * level
setscale level
let k = 0
while k < length(level)
    alter vhold dc = level[k]
    ac lin 1 1 1
    set ac_plot = $curplot
    setplot $levels_plot
    let gain[k] = mag({$ac_plot}.v(out_open))
    destroy $ac_plot
    let k = k + 1
end
wrdata headroom_ota.txt gain
.endc
.end
