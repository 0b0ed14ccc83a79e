# Khasm

Khasm is a trimmed high-side current-sense front end for the power-amplifier
supply of a SKY130 transceiver. It senses 0 to 100 mA on a 0.25 ohm shunt and
hands the transmit power-control ADC a ground-referenced voltage of 24 times
the shunt drop, 0.6 V at full scale. It is built on the sky130A kit and
signed off with `signoff`.

One NMOS-input folded-cascode OTA holds node X at the shunt's load side, so
the shunt drop appears across Rg (500 ohm). That current, with the offset
trim's current and a standing current I0 of 10 uA, flows through a
pfet_01v8_lvt pass device (W/L 400). I0 is sourced into X by ten units of the
offset DAC and sunk again at the pass device's drain D by ten matching NMOS
units, so the pass device never starves at low load, while only the signal
current reaches Rout. An output cascode (pfet_01v8_lvt, bulk at its source)
carries it from D to Rout, 24 Rg at the nominal gain code. Its gate bias VC
comes from khasm_vcref, a replica referred to SP that tracks the pass
device's threshold and draws nothing from X.

The offset trim injects current at X from a 5-bit sign-magnitude DAC (0.5 mV
per step, input-referred), so the offset is corrected at the input. The gain
trim picks a tap of Rout through a 32:1 switch tree, so a gain step never
undoes the offset code. A two-stage Miller buffer drives the tap onto the
2 pF ADC sampling capacitor.

```
 VRAIL --+-- Rsh 0.25 --+-- PA load 0..100 mA        (bench models)
         |SP            |SN
         Rg 500         |
         |              |
   DAC ->X---(-) OTA (+)+
   I0  ->|        |G
         +--- S pass D --- cascode ---OUTR--- Rout taps T0..T31 --- tap tree --TAP-- buffer --OUT-- 2 pF
                     |        |VC
                  I0 sink   khasm_vcref (from SP)
```

The OTA, the pass cell and the resistor array form the drawn core. Each is
drawn by a Magic Tcl script in `layout/`, checked for DRC and LVS, and
simulated from its extraction (capacitance only) in every row below.

![drawn core](doc/core_layout.png)

## Results

RESULTS_TABLE

Rows that are not met or not built yet are listed, with their best figures,
in `signoff/pending`, which CI prints. Each block's shortest bench was also
run at ten crossings of process, supply, temperature and rail outside
sign-off; `crossings/results.rst` holds every row judged there, misses
included.

## Tools

The project needs `signoff`, the sign-off command installed on the machine.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs ngspice, xschem, Magic, Netgen, KLayout,
GNU make and Python 3 with numpy and pytest, and the SKY130 kit, which
`env.sh` finds from `PDK_ROOT` and `PDK` (sky130A by default).

## Running

Set up and run the whole job (Python packages, netlists, layouts, tests,
sign-off), as CI does:

    bash .ci/run

Run the tests:

    make test

While designing, one bench at one corner:

    make sim BENCH=loop CORNER=fast_cold

Draw the core (GDS and extraction stay in `build/`), plot it, and run the
crossings outside CI (about half an hour on 8 cores):

    make layout
    make layout_plot
    make crossings

## Contents

| path | contents |
|---|---|
| `schematic/` | leaf cells as xschem schematics with the kit's symbols |
| `spice/` | khasm_core and khasm_analog, the levels above the leaves |
| `layout/` | Magic Tcl scripts of the drawn core: khasm_ota, khasm_pass, khasm_rarray |
| `benches/` | ngspice decks, one per bench, and the shared bench fixture |
| `khasm/` | trim procedure, ngspice trim and bias-loop benches, bench figures |
| `scripts/` | generators of the regular schematics, datasheet and layout plots, crossings runner |
| `crossings/` | configuration and results of the crossings run |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, planted faults |
| `doc/` | datasheet, design review, design failures |
