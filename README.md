# Khasm

Khasm is a trimmed high-side current-sense front end for the power-amplifier
supply of a SKY130 transceiver. It senses 0 to 100 mA on a 0.25 ohm shunt and
hands the transmit power-control ADC a ground-referenced voltage of 24 times
the shunt drop, 0.6 V at full scale. With the RANGE pin high it senses 0 to
400 mA on the same shunt at 6 times the drop, again 0.6 V at full scale. It
is built on the sky130A kit and signed off with `signoff`.

In the 100 mA range one NMOS-input folded-cascode OTA holds node X1 at the
shunt's load side, so the shunt drop appears across Rg (500 ohm). That current, with the offset
trim's current and a standing current I0 of 10 uA, flows through a
pfet_01v8_lvt pass device (W/L 400). I0 is sourced into X4 by ten units of the
offset DAC and sunk again at the pass device's drain D by ten matching NMOS
units, so the pass device never starves at low load, while only the signal
current reaches Rout. An output cascode (pfet_01v8_lvt, bulk at its source)
carries it from D to Rout, 24 Rg at the nominal gain code. Its gate bias VC
comes from khasm_vcref, a replica referred to SN that tracks the pass
device's threshold and draws nothing from X1 or X4.

Rg is drawn as four units in series, RG1 from SP to X1 and RG2 to RG4 from X1
to X4, where the pass device's source sits. In the 100 mA range the switch
SW_S in khasm_range shorts X1 to X4 and the OTA's inverting input is taken
from X1 through a mux of about 500 ohm. In the 400 mA range SW_S opens, the
mux takes X4, so Rg is 2 kohm, and a 22 by 22 um MIM capacitor from G to SN
is switched in to hold the loop's phase margin. Its idle plate is held at G's
level by a replica of the pass gate, so the switch does not kick G. The DAC's
trim current still enters at X1, so a code is the same input-referred
millivolts in both ranges, and I0 enters at X4. I0 is halved in the 400 mA
range, where its noise and drift read four times larger.

RANGE must rise before the PA current exceeds 100 mA and fall only after it
has dropped below 100 mA. The other order overloads the 100 mA range for as
long as the two overlap, which the overload rows describe.

The offset trim injects current at X1 from a 5-bit sign-magnitude DAC (0.5 mV
per step, input-referred), so the offset is corrected at the input. The gain
trim picks a tap of Rout through a 32:1 switch tree, so a gain step never
undoes the offset code. A two-stage Miller buffer drives the tap onto the
2 pF ADC sampling capacitor. Both codes come from khasm_trim, a register of
two code pairs written through CLK, WE and WDATA, where WDATA[10] picks the
pair that a write loads (0 for the 100 mA range). RANGE picks the pair that
drives the channel and, with no clock, the range switches. Both pairs reset
to OFS 0 and GAIN 16. The register is taken through the stock
OpenROAD flow on sky130_fd_sc_hd and simulated in the channel as the kit's
transistor-level cells.

```
 VRAIL --+-- Rsh 0.25 --+-- PA load, 0..100 or 0..400 mA      (bench models)
         |SP            |SN
        RG1 500         +----------------+
         |                               |
   DAC ->X1 --- mux ---(-) OTA (+)-------+
         |       |X4         |G
        RG2..RG4, SW_S       |
         |                   |
   I0  ->X4 ------------ S pass D --- cascode ---OUTR--- Rout taps T0..T31 --- tap tree --TAP-- buffer --OUT-- 2 pF
                                |        |VC
                             I0 sink   khasm_vcref (from SN)
```

The OTA, the pass cell, the resistor array and the range cell form the drawn
core. Each is drawn by a Magic Tcl script in `layout/`, checked for DRC and LVS, and
simulated from its extraction (capacitance only) in every row below.

![drawn core](doc/core_layout.png)

## Results

Every figure below comes from `signoff run signoff/khasm.toml` on this
revision, in which the drawn core (khasm_ota, khasm_pass, khasm_rarray,
khasm_range) is
simulated from its extracted layout and the other blocks from their
schematics. It covers the five corners of the specification and, for the
trim rows, 30 mismatch samples at each corner. The minimum and maximum are
taken over corners and samples, and the typical value is the median at tt.
`make datasheet` writes this table and the datasheet's from that run.

<!-- electrical table, written by python3 -m khasm.datasheet -->

| parameter | condition | min | typ | max | unit | limit | from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| -3 dB bandwidth | 5% FS | 6.997 (fast_hot) | 9.19 | 11.8 (fast_cold) | MHz | 4 min | extracted core |
| -3 dB bandwidth | 100% FS | 14.25 (slow_hot) | 18.08 | 24.78 (fast_cold) | MHz | 4 min | extracted core |
| settling to 1%, 10% to 90% FS step |  | 54.7 (fast_cold) | 63.47 | 75.2 (fast_hot) | ns | 250 max | extracted core |
| input offset after trim |  | -0.372 (fast_cold) | 0.02825 | 0.2844 (slow_cold) | mV | +/-1.5 | extracted core |
| gain error after trim |  | -0.2564 (fast_hot) | -0.0342 | 0.2002 (fast_cold) | % | +/-1 | extracted core |
| input offset before trim |  | -2.342 (slow_cold) | -3.65e-06 | 2.313 (slow_cold) | mV | reported | extracted core |
| gain error before trim |  | -0.8984 (slow_cold) | -0.0862 | 0.3998 (fast_cold) | % | reported | extracted core |
| sense-loop phase margin | 5% FS | 78.9 (fast_cold) | 80.37 | 83.57 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin | 100% FS | 55.91 (fast_cold) | 61.64 | 64.43 (fast_hot) | deg | 50 min | extracted core |
| buffer phase margin | 5% FS | 61.31 (slow_cold) | 63.28 | 66.52 (slow_hot) | deg | 50 min | schematic |
| buffer phase margin | 100% FS | 66.26 (fast_cold) | 68.81 | 72.27 (slow_hot) | deg | 50 min | schematic |
| supply current at full scale |  |  | 0.4993 |  | mA | 1.7 max | extracted core |
| input noise, 1 kHz to 5 MHz | 5% FS |  | 53.43 |  | uV rms | 60 max (stretch) | extracted core |
| input noise, 1 kHz to 5 MHz | 100% FS |  | 53.51 |  | uV rms | 60 max (stretch) | extracted core |
| rail ripple rejection at 1 MHz | 5% FS |  | 58.51 |  | dB | 40 min (stretch) | extracted core |
| rail ripple rejection at 1 MHz | 100% FS |  | 58.85 |  | dB | 40 min (stretch) | extracted core |
| output error from power-up, codes written | 5% FS | -0.5447 (fast_cold) | 0.02551 | 0.312 (slow_hot) | % FS | +/-3 | extracted core |
| output error from power-up, codes written | 50% FS | -0.6297 (fast_cold) | -0.08535 | 0.2182 (slow_hot) | % FS | +/-3 | extracted core |
| output error from power-up, codes written | 100% FS | -0.7248 (fast_hot) | -0.1727 | 0.161 (slow_hot) | % FS | +/-3 | extracted core |
| bias start-up, current over final | ramp 1 us | 1 (fast_cold) | 1 | 1 (tt) |  | 0.95 to 1.05 | schematic |
| bias start-up, current over final | ramp 1000 us | 1 (fast_cold) | 1 | 1 (tt) |  | 0.95 to 1.05 | schematic |
| model against transistors, trimmed transfer |  |  | 0.01584 |  | % FS | 0.3 max | model and extracted core |
| register setup slack, slow and fast |  |  | 0.5882 |  | ns | 0 min | routed gates |
| register hold slack, slow and fast |  |  | 0.205 |  | ns | 0 min | routed gates |

<!-- end of the electrical table -->

Rows of the design's own and the logic, from the same run:

<!-- design rows, written by python3 -m khasm.datasheet -->

| parameter | condition | min | typ | max | unit | limit | from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bandwidth, 5% FS, residual offset -0.5 mV | 5% FS, OFS 1 | 6.265 (fast_hot) | 8.157 | 10.16 (fast_cold) | MHz | 4 min | extracted core |
| bandwidth, 5% FS, residual offset -1.0 mV | 5% FS, OFS 2 | 4.686 (slow_hot) | 5.517 | 8.307 (slow_cold) | MHz | 4 min | extracted core |
| sense-loop gain at 5% FS | 5% FS | 37.36 (fast_hot) | 54.97 | 56.94 (fast_cold) | dB | 30 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 15 | 58.98 (fast_cold) | 64 | 66.8 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 0 | 55.91 (fast_cold) | 61.64 | 64.43 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 31 | 54.62 (fast_cold) | 64.36 | 82.33 (slow_cold) | deg | 50 min | extracted core |
| sense-loop phase margin, 5% FS, OFS 0, 31 | 5% FS, OFS 0 | 78.9 (fast_cold) | 80.37 | 83.57 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 5% FS, OFS 0, 31 | 5% FS, OFS 31 | 67.4 (fast_cold) | 70.87 | 74.43 (fast_hot) | deg | 50 min | extracted core |
| bias-loop phase margin |  | 84.57 (fast_cold) | 85.16 | 85.63 (slow_hot) | deg | 50 min | schematic |
| pass gate above the OTA's 70 dB span, full scale | GAIN 31 | -0.002574 (slow_cold) | 0.3666 | 0.6951 (fast_hot) | V | 0.1 min | extracted core |
| OTA's 70 dB span above the pass gate, 5% FS | GAIN 31 | -0.1046 (fast_hot) | 0.4558 | 0.8668 (slow_cold) | V | 0.1 min | extracted core |
| OTA gain at the corner's gate voltage | 5% FS | 59.67 (fast_hot) | 76.53 | 77.99 (fast_cold) | dB | 70 min | extracted core |
| OTA gain at the corner's gate voltage | 100% FS | 69.68 (slow_cold) | 76.24 | 77.96 (fast_cold) | dB | 70 min | extracted core |
| drop across the pass device, full scale | GAIN 31 | 0.1497 (slow_cold) | 0.2284 | 0.2468 (slow_hot) | V | 0.1 min | extracted core |
| drop across the output cascode, full scale | GAIN 31 | 0.2928 (slow_cold) | 0.4167 | 0.6148 (fast_hot) | V | 0.1 min | extracted core |
| D for the I0 sink, 5% FS, -1.0 mV | GAIN 31 | 0.6768 (slow_cold) | 0.7635 | 0.97 (fast_cold) | V | 0.3 min | extracted core |
| buffer crossover | 5% FS | 34.97 (fast_hot) | 44.92 | 59.47 (fast_cold) | MHz | 15 min | schematic |
| buffer crossover | 100% FS | 36.41 (fast_hot) | 45.22 | 57.12 (fast_cold) | MHz | 15 min | schematic |
| buffer phase margin at 6 mV | 1% FS | 54.5 (fast_cold) | 56.58 | 59.5 (slow_hot) | deg | 50 min | schematic |
| buffer crossover at 6 mV | 1% FS | 15.82 (slow_hot) | 20.96 | 32.69 (fast_cold) | MHz | 15 min | schematic |
| buffer closed-loop bandwidth | 1% FS | 24.53 (slow_hot) | 32.68 | 49.91 (fast_cold) | MHz | 10 min | schematic |
| buffer closed-loop bandwidth | 5% FS | 51.37 (fast_hot) | 63.86 | 76.22 (slow_cold) | MHz | 10 min | schematic |
| overshoot on the 10% to 90% FS step |  | 4.437 (slow_hot) | 4.858 | 6.384 (fast_hot) | % FS | 10 max | extracted core |
| gain code found by trim |  | 15 (fast_cold) | 16 | 19 (tt) |  | 1 to 30 | extracted core |
| trim with reversed current rejected |  |  | 1 |  |  | 1 min | extracted core |
| largest DAC step error |  | 0.004719 (tt) | 0.004719 | 0.04954 (fast_hot) | mV | 0.15 max | model of the extracted core |
| register testbench failures |  |  | 0 |  |  | 0 max | RTL, Icarus |
| register routing violations |  |  | 0 |  |  | 0 max | routed gates |
| OUT's peak during the supply ramp | 5% FS | 0.381 (fast_hot) | 0.9723 | 1.219 (slow_cold) | V | reported | extracted core |
| OUT's peak during the supply ramp | 50% FS | 0.381 (fast_hot) | 0.9723 | 1.219 (slow_cold) | V | reported | extracted core |
| OUT's peak during the supply ramp | 100% FS | 0.381 (fast_hot) | 0.9723 | 1.219 (slow_cold) | V | reported | extracted core |
| OUT valid after VDD reaches 1.71 V | 5% FS | 0.428 (fast_hot) | 0.8597 | 1.108 (fast_cold) | us | reported | extracted core |
| OUT valid after VDD reaches 1.71 V | 50% FS | 0.4316 (fast_hot) | 0.8578 | 1.077 (fast_cold) | us | reported | extracted core |
| OUT valid after VDD reaches 1.71 V | 100% FS | 0.4342 (fast_hot) | 0.8736 | 1.145 (fast_cold) | us | reported | extracted core |
| bias current after 20 us at 0 V, over final | ramp 1 us | 1.001 (fast_cold) | 1.003 | 1.006 (slow_hot) |  | 0.95 to 1.05 | schematic |
| OUT valid after 20 us at 0 V | 50% FS | 1.43 (fast_cold) | 1.815 | 2.178 (slow_hot) | us | reported | extracted core |
| OUT's peak during an overload | 150 mA | 0.8948 (slow_cold) | 0.9348 | 0.9533 (fast_hot) | V | reported | extracted core |
| OUT's peak during an overload | 250 mA | 0.9269 (slow_cold) | 1.12 | 1.269 (fast_cold) | V | reported | extracted core |
| recovery to 1% FS after an overload | 150 mA | 38.12 (fast_cold) | 49.07 | 61.99 (slow_hot) | ns | reported | extracted core |
| recovery to 1% FS after an overload | 250 mA | 79.19 (slow_cold) | 131.7 | 184.9 (fast_hot) | ns | reported | extracted core |
| rail current with VDD at 0 V |  | 0.7406 (tt) | 0.7406 | 1.11 (fast_hot) | mA | reported | extracted core |
| VDD lifted by the rail with VDD open, lower bound 10 us after the rail |  | 0.6529 (tt) | 0.6529 | 0.9254 (fast_hot) | V | reported | extracted core |

<!-- end of the design rows -->

Rows of the 400 mA range, from the same run, with RANGE high and the limits
taken in that range's own full scale:

<!-- 400 mA range, written by python3 -m khasm.datasheet -->

| parameter | condition | min | typ | max | unit | limit | from |
| --- | --- | --- | --- | --- | --- | --- | --- |
| -3 dB bandwidth | 5% FS | 5.58 (fast_hot) | 7.429 | 9.871 (slow_cold) | MHz | 4 min | extracted core |
| -3 dB bandwidth | 100% FS | 12.42 (slow_hot) | 15.81 | 21.05 (fast_cold) | MHz | 4 min | extracted core |
| settling to 1%, 40 to 360 mA step |  | 53.48 (slow_cold) | 67.82 | 84.85 (fast_hot) | ns | 250 max | extracted core |
| input offset after trim |  | -0.4163 (slow_cold) | 0.0003551 | 0.2469 (fast_hot) | mV | +/-1.5 | extracted core |
| gain error after trim |  | -0.174 (slow_cold) | -0.003104 | 0.1632 (fast_cold) | % | +/-1 | extracted core |
| input offset before trim |  | -2.713 (fast_cold) | -0.05264 | 2.178 (slow_cold) | mV | reported | extracted core |
| gain error before trim |  | -0.6457 (slow_cold) | -0.1104 | 0.2185 (slow_cold) | % | reported | extracted core |
| gain code found by trim |  | 15 (fast_cold) | 16.5 | 18 (tt) |  | 1 to 30 | extracted core |
| trim with reversed current rejected |  |  | 1 |  |  | 1 min | extracted core |
| sense-loop phase margin | 5% FS | 83.79 (slow_cold) | 85.24 | 87.71 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin | 100% FS | 63.37 (fast_cold) | 67.78 | 71.46 (slow_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 15 | 63.77 (fast_cold) | 68 | 71.79 (slow_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 0 | 63.37 (fast_cold) | 67.78 | 71.46 (slow_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 100% FS, OFS 15, 0, 31 | 100% FS, OFS 31 | 62.99 (fast_cold) | 67.72 | 72.98 (slow_cold) | deg | 50 min | extracted core |
| sense-loop phase margin, 5% FS, OFS 0, 31 | 5% FS, OFS 0 | 83.79 (slow_cold) | 85.24 | 87.71 (fast_hot) | deg | 50 min | extracted core |
| sense-loop phase margin, 5% FS, OFS 0, 31 | 5% FS, OFS 31 | 79.72 (slow_cold) | 82.48 | 84.87 (fast_hot) | deg | 50 min | extracted core |
| buffer phase margin | 5% FS | 61.31 (slow_cold) | 63.28 | 66.52 (slow_hot) | deg | 50 min | schematic |
| buffer phase margin | 100% FS | 66.26 (fast_cold) | 68.81 | 72.27 (slow_hot) | deg | 50 min | schematic |
| sense-loop gain at 5% FS | 5% FS | 39.26 (fast_hot) | 62.29 | 64.04 (fast_cold) | dB | 30 min | extracted core |
| bandwidth, 5% FS, residual offset -0.5 mV | 5% FS, OFS 1 | 5.449 (fast_hot) | 7.256 | 9.635 (slow_cold) | MHz | 4 min | extracted core |
| supply current at full scale |  |  | 0.4993 |  | mA | 1.7 max | extracted core |
| input noise, 1 kHz to 5 MHz | 5% FS |  | 57.17 |  | uV rms | 60 max (stretch) | extracted core |
| input noise, 1 kHz to 5 MHz | 100% FS |  | 57.5 |  | uV rms | 60 max (stretch) | extracted core |
| rail ripple rejection at 1 MHz | 5% FS |  | 59.45 |  | dB | 40 min (stretch) | extracted core |
| rail ripple rejection at 1 MHz | 100% FS |  | 56.95 |  | dB | 40 min (stretch) | extracted core |
| output error from power-up, codes written | 5% FS | -0.1408 (slow_cold) | 0.03485 | 0.2065 (fast_hot) | % FS | +/-3 | extracted core |
| output error from power-up, codes written | 50% FS | -0.214 (slow_cold) | -0.0414 | 0.05677 (fast_hot) | % FS | +/-3 | extracted core |
| output error from power-up, codes written | 100% FS | -0.2806 (slow_cold) | -0.08682 | -0.01057 (fast_hot) | % FS | +/-3 | extracted core |
| drop across the pass device, full scale | GAIN 31 | 0.1101 (slow_cold) | 0.2288 | 0.2478 (slow_hot) | V | 0.1 min | extracted core |
| drop across the output cascode, full scale | GAIN 31 | 0.2634 (slow_cold) | 0.344 | 0.5411 (fast_hot) | V | 0.1 min | extracted core |
| D for the I0 sink, 5% FS, -1.0 mV | GAIN 31 | 0.71 (slow_cold) | 0.8211 | 1.033 (fast_cold) | V | 0.3 min | extracted core |
| pass gate above the OTA's 70 dB span, full scale | GAIN 31 | -0.07038 (slow_cold) | 0.3001 | 0.6271 (fast_hot) | V | 0.1 min | extracted core |
| OTA's 70 dB span above the pass gate, 5% FS | GAIN 31 | -0.1313 (fast_hot) | 0.4308 | 0.8444 (slow_cold) | V | 0.1 min | extracted core |
| OTA gain at the corner's gate voltage | 5% FS | 54.12 (fast_hot) | 76.52 | 77.95 (fast_cold) | dB | 70 min | extracted core |
| OTA gain at the corner's gate voltage | 100% FS | 59.09 (slow_cold) | 75.75 | 77.68 (fast_cold) | dB | 70 min | extracted core |
| OUT settled to 1% FS after RANGE changes | 50 mA, OFS 19 and OFS 5 in the two pairs | 48.94 (slow_cold) | 65.51 | 90.59 (fast_hot) | ns | 250 max | extracted core |

<!-- end of the 400 mA range -->

The range-change time holds for the codes that its bench writes, OFS 19 in
the 100 mA range's pair and OFS 5 in the 400 mA range's pair. Other codes,
the reset codes among them, can take longer.

`signoff run signoff/khasm_core.toml` passes DRC, LVS and the sense loop's
phase margin on the drawn core alone (55.9 deg worst, fast_cold, full scale,
in the 100 mA range).

The Python model of the channel (`khasm/model.py`, doc/model.rst) takes its
parameters from block benches on the same netlists. Its trimmed DC transfer
agrees with the transistors within 0.016% FS at tt (row model_agreement,
0.3% FS max). Over 10,000 model samples a corner every part trims, within
0.41 mV and 0.39% at worst against 1.5 mV and 1.0% (``make trim_yield``,
doc/trim_yield.rst).

Rows that are not met or not built yet are listed, with their best figures,
in `signoff/pending`, which CI prints. Each block's shortest bench was also
run at ten crossings of process, supply, temperature and rail outside
sign-off; `crossings/results.rst` holds every row judged there, misses
included. The datasheet is doc/datasheet.rst.

## Tools

The project needs `signoff`, the sign-off command installed on the machine.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs ngspice, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts (`FLOW_HOME`,
`/opt/orfs/flow` by default), GNU make and Python 3 with numpy and pytest,
and the SKY130 kit, which `env.sh` finds from `PDK_ROOT` and `PDK` (sky130A
by default).

## Running

Set up and run the whole job (Python packages, netlists, layouts, the
register's flow and gate netlist, tests, sign-off), as CI does:

    bash .ci/run

Run the tests:

    make test

While designing, one bench at one corner:

    make sim BENCH=loop CORNER=fast_cold

The register alone: its Icarus testbenches, the flow with its slack, and the
gate netlist at typical in ngspice:

    make logic
    make flow
    make gates_sim

Outside CI, with their results committed: the drawn core and its plot, the
crossings (about an hour on 8 cores), the model's records at the five
corners (about 40 minutes), the trim yield and the linearity records from
them, and the datasheet's curves and table from the last sign-off run
(matplotlib):

    make layout layout_plot
    make crossings
    make model_records
    make trim_yield linearity
    make plots datasheet

## Sign-off's cost

`bash .ci/run` took 18 min 54 s on 8 cores in a fresh clone of main at
39af32b with an empty HOME. In that run `make signoff` took 1,014 s of wall
clock and 6,747 s of user and 301 s of system time, 117 CPU-minutes in all,
which CI prints after the verdicts. The longest runs were range_change at
fast_cold (83 s) and function at fast_cold, 5% of full scale, in the 400 mA
range (82 s). The time of each bench below is the sum, over its run folders
in build/signoff/khasm/spec, of the time from a folder's first file to its
last.

| bench | runs | seconds, all runs | longest run (s) |
| --- | --- | --- | --- |
| function | 30 | 1,930 | 82 |
| trim | 150 | 1,304 | 22 |
| overload | 10 | 510 | 67 |
| startup | 52 | 480 | 12 |
| loop | 70 | 372 | 8 |
| range_change | 5 | 344 | 83 |
| model | 5 | 326 | 73 |
| trim_swapped | 30 | 312 | 16 |
| step | 10 | 267 | 35 |
| headroom | 10 | 182 | 21 |
| all others | 85 | 402 | 74 (flow) |

Every bench that the earlier run at 87a0ac4 shared took 14% to 66% longer
here. The new bias does not account for it: the function deck at fast_cold, 5% of
full scale, in the 400 mA range took 69.7 s with the former bias and 69.8 s
with this one, run side by side (`signoff sim`), against 46 s in the earlier
run. The startup bench's 42 mismatch runs and the dropout bench's 6 runs are
new.

The planted faults' reruns took 151 s of wall clock on top. Three choices
keep the benches cheap. The headroom bench reads the open OTA's gain from a
1 Hz `.ac` at each held output level, started from a nodeset, instead of a
DC sweep that needs gmin stepping at every point. A trim reading changes
the fixture's sources with `alter` and starts Newton iteration from the last
solution, held as the transistors' initial conditions, because under the
kit's compatibility mode `op` starts afresh. The transient benches read
each level over 0.3 us from 2 us after its event and end 2.35 us after their
last event, at the step that their edges need.

## Contents

| path | contents |
|---|---|
| `schematic/` | leaf cells as xschem schematics with the kit's symbols |
| `spice/` | khasm_core, khasm_analog and khasm, the levels above the leaves |
| `rtl/` | the trim register khasm_trim in SystemVerilog |
| `tb/` | the register's Icarus testbenches and its gate-level ngspice deck |
| `flow/` | the stock flow's configuration, constraints and scripts for khasm_trim |
| `layout/` | Magic Tcl scripts of the drawn core: khasm_ota, khasm_pass, khasm_rarray, khasm_range |
| `benches/` | ngspice decks, one per bench, and the shared bench fixture |
| `khasm/` | trim procedure, channel model, command benches, bench figures, gate netlist writer |
| `scripts/` | model records, trim yield, linearity, datasheet and layout plots, crossings runner |
| `records/` | model parameters at each corner and the linearity records |
| `crossings/` | configuration and results of the crossings run |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, their inputs, planted faults |
| `doc/` | datasheet, channel model, trim yield, design review, design failures |
