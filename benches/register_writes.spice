* trim register drivers: reset released at t_reset, the 100 mA range's pair written at t_write
* and the 400 mA range's at t_write_400, each on two edges of a 50 MHz clock, all through 1 kohm
vrst_n rst_n_src 0 dc 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
vwe we_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd} {t_write+40n} {vdd} {t_write+41n} 0
+ {t_write_400} 0 {t_write_400+1n} {vdd} {t_write_400+40n} {vdd} {t_write_400+41n} 0)
vclk clk_src 0 dc 0 pwl(0 0
+ {t_write+9.5n} 0 {t_write+10.5n} {vdd} {t_write+19.5n} {vdd} {t_write+20.5n} 0
+ {t_write+29.5n} 0 {t_write+30.5n} {vdd} {t_write+39.5n} {vdd} {t_write+40.5n} 0
+ {t_write+49.5n} 0 {t_write+50.5n} {vdd} {t_write+59.5n} {vdd} {t_write+60.5n} 0
+ {t_write_400+9.5n} 0 {t_write_400+10.5n} {vdd} {t_write_400+19.5n} {vdd} {t_write_400+20.5n} 0
+ {t_write_400+29.5n} 0 {t_write_400+30.5n} {vdd} {t_write_400+39.5n} {vdd} {t_write_400+40.5n} 0
+ {t_write_400+49.5n} 0 {t_write_400+50.5n} {vdd} {t_write_400+59.5n} {vdd} {t_write_400+60.5n} 0)
vwdata10 wdata10_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} 0 {t_write_400} 0 {t_write_400+1n} {vdd})
vwdata9 wdata9_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_gain, 16)} {t_write_400} {vdd*codebit(write_gain, 16)} {t_write_400+1n} {vdd*codebit(write_gain_400, 16)})
vwdata8 wdata8_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_gain, 8)} {t_write_400} {vdd*codebit(write_gain, 8)} {t_write_400+1n} {vdd*codebit(write_gain_400, 8)})
vwdata7 wdata7_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_gain, 4)} {t_write_400} {vdd*codebit(write_gain, 4)} {t_write_400+1n} {vdd*codebit(write_gain_400, 4)})
vwdata6 wdata6_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_gain, 2)} {t_write_400} {vdd*codebit(write_gain, 2)} {t_write_400+1n} {vdd*codebit(write_gain_400, 2)})
vwdata5 wdata5_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_gain, 1)} {t_write_400} {vdd*codebit(write_gain, 1)} {t_write_400+1n} {vdd*codebit(write_gain_400, 1)})
vwdata4 wdata4_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_ofs, 16)} {t_write_400} {vdd*codebit(write_ofs, 16)} {t_write_400+1n} {vdd*codebit(write_ofs_400, 16)})
vwdata3 wdata3_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_ofs, 8)} {t_write_400} {vdd*codebit(write_ofs, 8)} {t_write_400+1n} {vdd*codebit(write_ofs_400, 8)})
vwdata2 wdata2_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_ofs, 4)} {t_write_400} {vdd*codebit(write_ofs, 4)} {t_write_400+1n} {vdd*codebit(write_ofs_400, 4)})
vwdata1 wdata1_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_ofs, 2)} {t_write_400} {vdd*codebit(write_ofs, 2)} {t_write_400+1n} {vdd*codebit(write_ofs_400, 2)})
vwdata0 wdata0_src 0 dc 0 pwl(0 0 {t_write} 0 {t_write+1n} {vdd*codebit(write_ofs, 1)} {t_write_400} {vdd*codebit(write_ofs, 1)} {t_write_400+1n} {vdd*codebit(write_ofs_400, 1)})
rrst_n rst_n_src rst_n 1k
rwe we_src we 1k
rclk clk_src clk 1k
rwdata10 wdata10_src wdata10 1k
rwdata9 wdata9_src wdata9 1k
rwdata8 wdata8_src wdata8 1k
rwdata7 wdata7_src wdata7 1k
rwdata6 wdata6_src wdata6 1k
rwdata5 wdata5_src wdata5 1k
rwdata4 wdata4_src wdata4 1k
rwdata3 wdata3_src wdata3 1k
rwdata2 wdata2_src wdata2 1k
rwdata1 wdata1_src wdata1 1k
rwdata0 wdata0_src wdata0 1k

