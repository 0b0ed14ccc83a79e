Design review
=============

The findings below come from readings of the plan made before design work,
by hand calculation from the kit's model cards, with no simulation. Each row
names the fix taken and the bench or test of this project that now covers the
case. Rows R10 to R16 come from a second reading, made once the first cut of
the channel existed; R10 and R11 were simulated here, and both cases held.
Rows R17 to R21 come from a third reading, of the plan for the 400 mA range,
and R22 and R24 from a fourth, of the plan for the whole macro. R23 and R25
concern blocks not drawn yet and are not listed. Rows B1 and B2 come from
runs of the built macro outside its own benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A pass device sized for 0.3 V of gate drive at 2.5 uA (fast_hot) needs
       about 1.05 V of source-gate voltage at slow_cold full scale, so the gate
       would sit near 0 V and the folded cascode would clip the channel at 6%
       to 12% of full scale.
     - high
     - pfet_01v8_lvt of W/L 133 (100/0.75), so the gate spans 0.31 V
       (slow_cold, full scale) to 1.37 V (fast_hot, 5%) in the headroom
       bench (schematic). The OTA's swing is
       judged where its gain holds 70 dB.
     - ``headroom`` bench (rows gate_headroom_low and gate_headroom_high);
       function_corners at load_pct 100.
   * - R2
     - Pairing 85 C with low resistance and -40 C with high hid the slowest
       5% loop (hot, resistance high) and the fastest loop (cold, resistance
       low).
     - high
     - Five corners that pair passives against transistors, and an 8 MHz
       target for the 5% loop at typical.
     - bandwidth, settling and pm_sense_loop at all five corners at load_pct 5
       and 100.
   * - R3
     - At OUT = 30 mV and 85 C the buffer's output device sits near 1 Ut of
       drain voltage, its gain collapses and the Miller loop's crossover
       falls below 4 MHz, while the phase margin still passes.
     - high
     - Buffer budgeted at 30 mV: folded-cascode first stage, output NMOS in
       weak inversion, gm1/Cc set for 15 MHz at 30 mV.
     - ``buffer`` bench at load_pct 5 and 100, printing the crossover (row
       buffer_crossover) next to pm_buffer; ``ac`` at load_pct 5.
   * - R4
     - A gate compensation capacitor returned to X takes its current out of
       the Rg current and puts a pole near the 5% crossover.
     - high
     - No capacitor is returned to X. The loop is compensated by the pass
       gate's own capacitance and the wire load to VSS.
     - ``ac`` at load_pct 5 at fast_hot; ``ripple`` at typical.
   * - R5
     - A narrow Rg unit has its matching set by the head resistance, so
       Rout/Rg spreads 1% to 2.6% and overruns the tap range on some parts.
     - high
     - Rg and Rout from units 5.73 um wide; the taps sit on a string of 31
       units 1.41 um wide across two Rout units.
     - ``trim`` bench over 30 samples at every corner, printing each gain code
       (row gain_code_inside).
   * - R6
     - The offset budget had no term for the OTA's finite gain, CMRR and PSRR
       between the 27 C trim and the corner.
     - medium
     - Terms added; the OTA must hold 70 dB over the gate range.
     - ``loop`` bench printing the OTA's gain at the corner's gate voltage
       (row ota_gain); ``trim`` at every corner.
   * - R7
     - The trim procedure accepted any positive slope, so swapped currents
       or a halved reading gave clamped or wild codes.
     - medium
     - Slope window of 24 V/V within 6%, a 30 mV floor on the 10% reading,
       errors for codes out of range, the secant step skipped where the code
       did not change, and reset codes on every error.
     - ``tests/test_trim.py``; ``trim_swapped`` bench, the procedure on
       ngspice with the load reversed over 30 samples at typical, nine of them
       with an offset under -1.5 mV (row trim_swapped_rejected).
   * - R8
     - With the sensed rail up and VDD off, the DAC's PMOS drains at X
       forward-bias into the VDD well.
     - medium
     - Kept, as the specification asks for PMOS sources at X. VDD must come
       up before or with the sensed rail.
     - ``sequence`` bench at typical and fast_hot (rows
       rail_current_unpowered and vdd_unpowered).
   * - R9
     - A configuration of kind models runs no DRC or LVS, so a drawn core
       would never be checked.
     - high
     - The drawn core comes with its own configuration of kind analog.
     - ``signoff run signoff/khasm_core.toml``: DRC, LVS and PEX of
       khasm_ota, khasm_pass and khasm_rarray, and pm_sense_loop on their
       extraction at all five corners.
   * - R10
     - At 5% of full scale a trimmed part with a negative residual offset
       carries less pass current, and the loop's bandwidth falls with it:
       at -1.0 mV the pass current is a fifth of its nominal value.
     - high
     - A standing current I0 of 10 uA, sourced into X by the DAC's units and
       sunk again at the pass device's drain D inside khasm_pass, below an
       output cascode.
     - ``ac`` at load_pct 5 with the DAC set to -0.5 mV (row
       bandwidth_low_residual) and -1.0 mV (row
       bandwidth_low_residual_1mv).
   * - R11
     - The sense-loop bench left out the DAC, whose PMOS sources and switches
       load X inside the loop.
     - medium
     - The loop bench carries khasm_dac at X.
     - ``loop`` at OFS codes -15, 0 and +15 (row pm_sense_loop_dac).
   * - R12
     - The full-scale phase margin is lowest cold with the rail high (55.9
       deg at fast_cold and rail 1.5 V on the first cut, 52.4 deg there at
       OFS code 31, 49.6 to 49.8 deg at sf and tt, -40 C), and fast_cold ran
       at rail 1.1 V.
     - high
     - fast_cold moved to rail 1.5 V in both locked limit files. The wider
       pass device lowers the full-scale crossover.
     - pm_sense_loop and pm_sense_loop_dac at fast_cold; the sf and tt cold
       crossings in ``crossings/results.rst``.
   * - R13
     - I0 does not reach the poles after the loop. At -1.0 mV the cascode
       carries 0.5 uA and OUT sits at 6 mV, where the buffer's output device
       has 0.2 Ut across it.
     - high
     - The 5% chain is budgeted as the product of the loop, D, OUTR and
       buffer poles at the residual's own currents. -0.5 mV is held by row
       bandwidth_low_residual and -1.0 mV by its own row. The buffer's
       Miller capacitor goes to its fold node and its output stage runs at
       40 uA, so its loop no longer rests on the output device near 0 V.
     - ``ac`` prints loop_mhz, d_mhz and buffer_mhz next to bw_mhz; rows
       bandwidth_low_residual and bandwidth_low_residual_1mv; the
       ``buffer_ac`` bench at OUT = 6 mV (row buffer_bandwidth_near_zero).
   * - R14
     - The wider pass device and I0 move the pass gate by only tens of mV, so
       it stays outside the span where the OTA holds 70 dB.
     - medium
     - The budgets count the gain that the OTA has at each gate voltage. A
       loop gain of 30 dB at 5% of full scale holds the small-signal gain.
     - row loop_gain_low; offset_trimmed and gain_error_trimmed over 30
       samples a corner; gate_headroom_low, gate_headroom_high and ota_gain
       stay listed.
   * - R15
     - A wire from the DAC to D would load the pole at D, and a cascode bias
       taken from X would add an untrimmed current to Rg.
     - medium
     - The I0 sink sits in khasm_pass on the DAC's NMOS unit gate line NB.
       The cascode bias VC comes from khasm_vcref, a replica of the cascode
       referred to SN (R22), which draws nothing from X. The cascode's bulk is at
       its source.
     - LVS of khasm_pass; rows d_headroom_pass, d_headroom_cascode and
       d_headroom_sink.
   * - R16
     - No row judged OUT during power-up or overload.
     - low
     - Both are printed and given in the datasheet.
     - stretch rows power_up_peak and power_up_valid (``function`` bench),
       overload_clip and overload_recovery (``overload`` bench).
   * - R17
     - With Rg at 2 kohm the loop factor at fast_cold, full scale, rises from
       0.32 to 0.66 and the crossover about doubles, so one compensation
       network leaves about 38 degrees, and an INN mux sized for the old
       crossover costs about 6 degrees more.
     - high
     - A 22 by 22 um MIM capacitor from G to SN, switched in by RANGE, with
       its idle plate held at G's level by a replica of the pass gate
       (khasm_range). The mux is about 500 ohm and costs the 100 mA range
       1.6 to 1.9 degrees at fast_cold.
     - rows pm_sense_loop_400, pm_sense_loop_dac_400 and
       pm_sense_loop_dac_low_400 (``loop`` bench, extracted core);
       range_change for the kick on G.
   * - R18
     - The trim procedure's constants belonged to the 100 mA range. At 6 V/V
       the slope window rejects every part, or every intercept reads a
       quarter of the true offset.
     - medium
     - Full-scale shunt voltage, nominal gain and slope window are
       parameters of the range (``khasm/trim.py``). The offset and DAC step
       stay input-referred millivolts.
     - tests of the trim in each range (known answer, swapped-sign currents,
       garbled reading, offset past the first lift); rows
       offset_trimmed_400 and gain_error_trimmed_400 over 30 samples a
       corner.
   * - R19
     - I0's source against sink drift reads four times larger through
       2 kohm, 0.2 to 0.3 mV against 0.1 mV.
     - medium
     - I0 halved in the 400 mA range: five of the ten source units in
       khasm_dac are steered to the DAC's dump and five of the ten sink
       units in khasm_pass are switched off. One bias branch for both
       halves was tried first and left the drift no smaller.
     - rows offset_trimmed_400 and gain_error_trimmed_400 (``trim`` bench).
   * - R20
     - The noise sum for the 400 mA range was 61.3 uV against 60 uV, mostly
       I0's noise current read through Rout.
     - medium
     - The same halving of I0 as R19. The schematic gives 57.1 and 57.5 uV
       at tt.
     - row noise_400 (``noise`` bench).
   * - R21
     - A RANGE toggle at 50% of full scale is an overload one way, and the
       same happens in use whenever RANGE falls before the PA current does.
     - medium
     - The toggle is judged with 50 mA held, which both ranges read. The
       datasheet states the order: RANGE high before the PA current exceeds
       100 mA, low only after it has fallen below.
     - row range_change at every corner, both directions; the wrong order
       leaves the 100 mA range overloaded, which rows overload_clip and
       overload_recovery judge at 150 and 250 mA.
   * - R22
     - With VC taken from SP, X4 falls 75 mV further than VC in the 400 mA
       range at full scale, leaving the pass device 0.074 V at slow_cold
       against the 0.1 V of d_headroom_pass.
     - high
     - khasm_vcref is referred to SN in both ranges.
     - rows d_headroom_pass and d_headroom_pass_400 at every corner.
   * - R24
     - Two code pairs need about 840 um2 of cells, 55% of a 40 um core at a
       placement density of 0.40, and global placement stops.
     - medium
     - The register's core is 50 um a side.
     - the ``flow`` bench's route and slack rows.
   * - B1
     - A 1 ms ramp at ff, 85 C, 1.71 V with the passives low left the bias
       off, and a brief supply loss left OUT invalid for 11 to 13 us.
     - high
     - Start-up senses both branches' currents.
     - rows startup_fast_hot_passives_low, restart, power_return_valid.
   * - B2
     - Four datasheet figures held under narrower conditions than stated.
     - low
     - Conditions stated: writes of sink bits, range-change codes, VDD lifted,
       ramp rate.
     - rows range_change, vdd_unpowered, power_up_valid, power_return_valid.
