* bench fixture: rail, shunt, kelvin traces, adc load, range and code drivers
.param ofs_code=0 gain_code=16 range=0
* full scale of the selected range in amps: 100 mA, or 400 mA with range=1
.param full_scale={0.1+0.3*range}
.func codebit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* sensed rail impedance; each bench drives rail_src
rrail rail_src rail_l 10m
lrail rail_l rail 1n

* shunt and kelvin traces
rshunt rail load 0.25
rkelvin_p rail sp 0.1
rkelvin_n load sn 0.1

* adc sampling capacitor
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* range and code pins through 1 kohm; a transient starts them from 0 V with 1 ns edges
vrange range_src 0 dc {vdd*range} pwl(0 0 1n {vdd*range})
rrange range_src range 1k
vofs4 ofs4_src 0 dc {vdd*codebit(ofs_code, 16)} pwl(0 0 1n {vdd*codebit(ofs_code, 16)})
vofs3 ofs3_src 0 dc {vdd*codebit(ofs_code, 8)} pwl(0 0 1n {vdd*codebit(ofs_code, 8)})
vofs2 ofs2_src 0 dc {vdd*codebit(ofs_code, 4)} pwl(0 0 1n {vdd*codebit(ofs_code, 4)})
vofs1 ofs1_src 0 dc {vdd*codebit(ofs_code, 2)} pwl(0 0 1n {vdd*codebit(ofs_code, 2)})
vofs0 ofs0_src 0 dc {vdd*codebit(ofs_code, 1)} pwl(0 0 1n {vdd*codebit(ofs_code, 1)})
vgain4 gain4_src 0 dc {vdd*codebit(gain_code, 16)} pwl(0 0 1n {vdd*codebit(gain_code, 16)})
vgain3 gain3_src 0 dc {vdd*codebit(gain_code, 8)} pwl(0 0 1n {vdd*codebit(gain_code, 8)})
vgain2 gain2_src 0 dc {vdd*codebit(gain_code, 4)} pwl(0 0 1n {vdd*codebit(gain_code, 4)})
vgain1 gain1_src 0 dc {vdd*codebit(gain_code, 2)} pwl(0 0 1n {vdd*codebit(gain_code, 2)})
vgain0 gain0_src 0 dc {vdd*codebit(gain_code, 1)} pwl(0 0 1n {vdd*codebit(gain_code, 1)})
rofs4 ofs4_src ofs4 1k
rofs3 ofs3_src ofs3 1k
rofs2 ofs2_src ofs2 1k
rofs1 ofs1_src ofs1 1k
rofs0 ofs0_src ofs0 1k
rgain4 gain4_src gain4 1k
rgain3 gain3_src gain3 1k
rgain2 gain2_src gain2 1k
rgain1 gain1_src gain1 1k
rgain0 gain0_src gain0 1k
