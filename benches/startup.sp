khasm bias start-up from a supply ramp and after a brief loss of supply

* supply ramp, 100 us on, down in 1 us, 20 us at 0 V and back in 1 us, through 10 ohm
.param t_on={ramp_us*1u} t_down={t_on+100u} t_back={t_down+21u}
vramp ramp 0 dc {vdd} pwl(0 0 {t_on} {vdd} {t_down} {vdd} {t_down+1u} 0 {t_back} 0 {t_back+1u} {vdd})
rsupply ramp vdd 10

xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias

* trim dac at code 0, x held at the rail through an rg unit
xdac x x code code code code code vdd 0 nb ib_dacn 0 khasm_dac
rcode code 0 1k
vrail rail 0 {vrail}
xrg rail x 0 sky130_fd_pr__res_high_po_5p73 L=7.545 mult=1 m=1

* the ota and the buffer as the bias block's loads
vsense ib_ota ib_ota_load 0
xota vdd 0 rail x ota_out ib_ota_load khasm_ota
cota ota_out 0 0.5p
vtap tap_src 0 0.3
rtap tap_src tap 15k
xbuf tap out out vdd 0 ib_buf khasm_buf
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* ramp time, read back by the control block
vramp_time ramp_time 0 {ramp_us}
rramp_time ramp_time 0 1meg

* intended state for the reference operating point; the transient starts
* from 0 v, where the nodeset is released
.nodeset v(xbias.ng)=0.5 v(xbias.pg)=0.55 v(xbias.st)={vdd}

.control
set num_threads=1
op
let target = i(vsense)
let t_on = v(ramp_time) * 1u
let t_back = t_on + 122u
let tstop = t_back + 10u
let tstep = tstop / 4000
let t_start = t_on + 95u
let t_stop = t_on + 100u
let t_restart = t_back + 5u
set target = $&target
set tstop = $&tstop
set tstep = $&tstep
set t_start = $&t_start
set t_stop = $&t_stop
set t_restart = $&t_restart
tran $tstep $tstop
meas tran settled avg i(vsense) from=$t_start to=$t_stop
meas tran resettled avg i(vsense) from=$t_restart to=$tstop
let start_ratio = settled / $target
let restart_ratio = resettled / $target
echo "start_ratio = $&start_ratio"
echo "restart_ratio = $&restart_ratio"
.endc

.end
