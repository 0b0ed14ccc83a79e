Khasm trim register, gate netlist at typical: reset, a write to each pair, RANGE toggled, write enable low
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include khasm_trim.spice
.option reltol=1e-4
.temp 27

.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* drivers through 1 kohm with 1 ns edges, rising clock edges at 10 ns, 30 ns and every 20 ns after
vclk clk_src 0 dc 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_src 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 3n 0 24n 0 25n {vdd})
vwe we_src 0 dc 0 pwl(0 0 35n 0 36n {vdd} 55n {vdd} 56n 0 75n 0 76n {vdd} 95n {vdd} 96n 0)
vrange range_src 0 dc 0 pwl(0 0 32n 0 33n {vdd} 60n {vdd} 61n 0 100n 0 101n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rwe we_src we 1k
rrange range_src range 1k

* WDATA takes four words, each the complement of the one before in every bit
*   from 35 ns  0 01101 10110  low pair, GAIN 13, OFS 22, written at 50 ns
*   from 75 ns  1 10010 01001  high pair, GAIN 18, OFS 9, written at 90 ns
*   from 101 ns 1 01101 10110  high pair, WE low at 110 ns
*   from 121 ns 0 10010 01001  low pair, WE low at 130 ns
.subckt bit_driver out first=0
vbit src 0 dc 0 pwl(0 0 34n 0 35n {first*vdd} 74n {first*vdd} 75n {(1-first)*vdd}
+ 100n {(1-first)*vdd} 101n {first*vdd} 120n {first*vdd} 121n {(1-first)*vdd})
rbit src out 1k
.ends
xd10 wdata10 bit_driver first=0
xd9 wdata9 bit_driver first=0
xd8 wdata8 bit_driver first=1
xd7 wdata7 bit_driver first=1
xd6 wdata6 bit_driver first=0
xd5 wdata5 bit_driver first=1
xd4 wdata4 bit_driver first=1
xd3 wdata3 bit_driver first=0
xd2 wdata2 bit_driver first=1
xd1 wdata1 bit_driver first=1
xd0 wdata0 bit_driver first=0

xdut clk rst_n we range wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 rsel vdd vss khasm_trim_gates

* code and range inputs of the analog blocks
cofs4 ofs4 0 5f
cofs3 ofs3 0 5f
cofs2 ofs2 0 5f
cofs1 ofs1 0 5f
cofs0 ofs0 0 5f
cgain4 gain4 0 5f
cgain3 gain3 0 5f
cgain2 gain2 0 5f
cgain1 gain1 0 5f
cgain0 gain0 0 5f
crsel rsel 0 5f

.control
set num_threads=1
save ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 rsel
tran 50p 150n
let ofs = 16*(v(ofs4) gt 0.9) + 8*(v(ofs3) gt 0.9) + 4*(v(ofs2) gt 0.9) + 2*(v(ofs1) gt 0.9) + (v(ofs0) gt 0.9)
let gain = 16*(v(gain4) gt 0.9) + 8*(v(gain3) gt 0.9) + 4*(v(gain2) gt 0.9) + 2*(v(gain1) gt 0.9) + (v(gain0) gt 0.9)
let sel = v(rsel) gt 0.9

* every read starts at -1, which fails, so that a run cut short fails
foreach read reset_low reset_high high_after_low_write low_written low_after_high_write high_written low_held low_held_again high_held
  let ofs_$read = -1
  let gain_$read = -1
  let rsel_$read = -1
end

* each read is 7 ns or more after the last edge of RANGE, the clock or the reset
* reset codes at both RANGE levels
meas tran ofs_reset_low find ofs at=28n
meas tran gain_reset_low find gain at=28n
meas tran rsel_reset_low find sel at=28n
meas tran ofs_reset_high find ofs at=40n
meas tran gain_reset_high find gain at=40n
meas tran rsel_reset_high find sel at=40n

* the high pair keeps its reset codes through the write to the low pair, which RANGE then selects
meas tran ofs_high_after_low_write find ofs at=58n
meas tran gain_high_after_low_write find gain at=58n
meas tran rsel_high_after_low_write find sel at=58n
meas tran ofs_low_written find ofs at=68n
meas tran gain_low_written find gain at=68n
meas tran rsel_low_written find sel at=68n

* the low pair keeps its codes through the write to the high pair, which RANGE then selects
meas tran ofs_low_after_high_write find ofs at=98n
meas tran gain_low_after_high_write find gain at=98n
meas tran rsel_low_after_high_write find sel at=98n
meas tran ofs_high_written find ofs at=108n
meas tran gain_high_written find gain at=108n
meas tran rsel_high_written find sel at=108n

* write enable low, with words for the high pair at 110 ns and the low pair at 130 ns
meas tran ofs_low_held find ofs at=128n
meas tran gain_low_held find gain at=128n
meas tran rsel_low_held find sel at=128n
meas tran ofs_low_held_again find ofs at=138n
meas tran gain_low_held_again find gain at=138n
meas tran rsel_low_held_again find sel at=138n
meas tran ofs_high_held find ofs at=148n
meas tran gain_high_held find gain at=148n
meas tran rsel_high_held find sel at=148n

let failures = (ofs_reset_low ne 0) + (gain_reset_low ne 16) + (rsel_reset_low ne 0)
let failures = failures + (ofs_reset_high ne 0) + (gain_reset_high ne 16) + (rsel_reset_high ne 1)
let failures = failures + (ofs_high_after_low_write ne 0) + (gain_high_after_low_write ne 16) + (rsel_high_after_low_write ne 1)
let failures = failures + (ofs_low_written ne 22) + (gain_low_written ne 13) + (rsel_low_written ne 0)
let failures = failures + (ofs_low_after_high_write ne 22) + (gain_low_after_high_write ne 13) + (rsel_low_after_high_write ne 0)
let failures = failures + (ofs_high_written ne 9) + (gain_high_written ne 18) + (rsel_high_written ne 1)
let failures = failures + (ofs_low_held ne 22) + (gain_low_held ne 13) + (rsel_low_held ne 0)
let failures = failures + (ofs_low_held_again ne 22) + (gain_low_held_again ne 13) + (rsel_low_held_again ne 0)
let failures = failures + (ofs_high_held ne 9) + (gain_high_held ne 18) + (rsel_high_held ne 1)
echo "ofs_reset_low = $&ofs_reset_low"
echo "gain_reset_low = $&gain_reset_low"
echo "rsel_reset_low = $&rsel_reset_low"
echo "ofs_reset_high = $&ofs_reset_high"
echo "gain_reset_high = $&gain_reset_high"
echo "rsel_reset_high = $&rsel_reset_high"
echo "ofs_high_after_low_write = $&ofs_high_after_low_write"
echo "gain_high_after_low_write = $&gain_high_after_low_write"
echo "rsel_high_after_low_write = $&rsel_high_after_low_write"
echo "ofs_low_written = $&ofs_low_written"
echo "gain_low_written = $&gain_low_written"
echo "rsel_low_written = $&rsel_low_written"
echo "ofs_low_after_high_write = $&ofs_low_after_high_write"
echo "gain_low_after_high_write = $&gain_low_after_high_write"
echo "rsel_low_after_high_write = $&rsel_low_after_high_write"
echo "ofs_high_written = $&ofs_high_written"
echo "gain_high_written = $&gain_high_written"
echo "rsel_high_written = $&rsel_high_written"
echo "ofs_low_held = $&ofs_low_held"
echo "gain_low_held = $&gain_low_held"
echo "rsel_low_held = $&rsel_low_held"
echo "ofs_low_held_again = $&ofs_low_held_again"
echo "gain_low_held_again = $&gain_low_held_again"
echo "rsel_low_held_again = $&rsel_low_held_again"
echo "ofs_high_held = $&ofs_high_held"
echo "gain_high_held = $&gain_high_held"
echo "rsel_high_held = $&rsel_high_held"
echo "failures = $&failures"
.endc
.end
