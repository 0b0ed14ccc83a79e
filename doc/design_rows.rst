.. written by python3 -m khasm.datasheet from the values of signoff run signoff/khasm.toml; do not edit

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - limit
     - from
   * - bandwidth, 5% FS, residual offset -0.5 mV
     - 5% FS, OFS 1
     - 6.265 (fast_hot)
     - 8.157
     - 10.16 (fast_cold)
     - MHz
     - 4 min
     - extracted core
   * - bandwidth, 5% FS, residual offset -1.0 mV
     - 5% FS, OFS 2
     - 4.686 (slow_hot)
     - 5.517
     - 8.307 (slow_cold)
     - MHz
     - 4 min
     - extracted core
   * - sense-loop gain at 5% FS
     - 5% FS
     - 37.36 (fast_hot)
     - 54.97
     - 56.94 (fast_cold)
     - dB
     - 30 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 15
     - 58.98 (fast_cold)
     - 64
     - 66.8 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 0
     - 55.91 (fast_cold)
     - 61.64
     - 64.43 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 31
     - 54.62 (fast_cold)
     - 64.36
     - 82.33 (slow_cold)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 5% FS, OFS 0, 31
     - 5% FS, OFS 0
     - 78.9 (fast_cold)
     - 80.37
     - 83.57 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 5% FS, OFS 0, 31
     - 5% FS, OFS 31
     - 67.4 (fast_cold)
     - 70.87
     - 74.43 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - bias-loop phase margin
     - 
     - 84.57 (fast_cold)
     - 85.16
     - 85.63 (slow_hot)
     - deg
     - 50 min
     - schematic
   * - pass gate above the OTA's 70 dB span, full scale
     - GAIN 31
     - -0.002574 (slow_cold)
     - 0.3666
     - 0.6951 (fast_hot)
     - V
     - 0.1 min
     - extracted core
   * - OTA's 70 dB span above the pass gate, 5% FS
     - GAIN 31
     - -0.1046 (fast_hot)
     - 0.4558
     - 0.8668 (slow_cold)
     - V
     - 0.1 min
     - extracted core
   * - OTA gain at the corner's gate voltage
     - 5% FS
     - 59.67 (fast_hot)
     - 76.53
     - 77.99 (fast_cold)
     - dB
     - 70 min
     - extracted core
   * - OTA gain at the corner's gate voltage
     - 100% FS
     - 69.68 (slow_cold)
     - 76.24
     - 77.96 (fast_cold)
     - dB
     - 70 min
     - extracted core
   * - drop across the pass device, full scale
     - GAIN 31
     - 0.1497 (slow_cold)
     - 0.2284
     - 0.2468 (slow_hot)
     - V
     - 0.1 min
     - extracted core
   * - drop across the output cascode, full scale
     - GAIN 31
     - 0.2928 (slow_cold)
     - 0.4167
     - 0.6148 (fast_hot)
     - V
     - 0.1 min
     - extracted core
   * - D for the I0 sink, 5% FS, -1.0 mV
     - GAIN 31
     - 0.6768 (slow_cold)
     - 0.7635
     - 0.97 (fast_cold)
     - V
     - 0.3 min
     - extracted core
   * - buffer crossover
     - 5% FS
     - 34.97 (fast_hot)
     - 44.92
     - 59.47 (fast_cold)
     - MHz
     - 15 min
     - schematic
   * - buffer crossover
     - 100% FS
     - 36.41 (fast_hot)
     - 45.22
     - 57.12 (fast_cold)
     - MHz
     - 15 min
     - schematic
   * - buffer phase margin at 6 mV
     - 1% FS
     - 54.5 (fast_cold)
     - 56.58
     - 59.5 (slow_hot)
     - deg
     - 50 min
     - schematic
   * - buffer crossover at 6 mV
     - 1% FS
     - 15.82 (slow_hot)
     - 20.96
     - 32.69 (fast_cold)
     - MHz
     - 15 min
     - schematic
   * - buffer closed-loop bandwidth
     - 1% FS
     - 24.53 (slow_hot)
     - 32.68
     - 49.91 (fast_cold)
     - MHz
     - 10 min
     - schematic
   * - buffer closed-loop bandwidth
     - 5% FS
     - 51.37 (fast_hot)
     - 63.86
     - 76.22 (slow_cold)
     - MHz
     - 10 min
     - schematic
   * - overshoot on the 10% to 90% FS step
     - 
     - 4.437 (slow_hot)
     - 4.858
     - 6.384 (fast_hot)
     - % FS
     - 10 max
     - extracted core
   * - gain code found by trim
     - 
     - 15 (fast_cold)
     - 16
     - 19 (tt)
     - 
     - 1 to 30
     - extracted core
   * - trim with reversed current rejected
     - 
     - 
     - 1
     - 
     - 
     - 1 min
     - extracted core
   * - largest DAC step error
     - 
     - 0.004719 (tt)
     - 0.004719
     - 0.04954 (fast_hot)
     - mV
     - 0.15 max
     - model of the extracted core
   * - register testbench failures
     - 
     - 
     - 0
     - 
     - 
     - 0 max
     - RTL, Icarus
   * - register routing violations
     - 
     - 
     - 0
     - 
     - 
     - 0 max
     - routed gates
   * - OUT's peak during the supply ramp
     - 5% FS
     - 0.381 (fast_hot)
     - 0.9723
     - 1.219 (slow_cold)
     - V
     - reported
     - extracted core
   * - OUT's peak during the supply ramp
     - 50% FS
     - 0.381 (fast_hot)
     - 0.9723
     - 1.219 (slow_cold)
     - V
     - reported
     - extracted core
   * - OUT's peak during the supply ramp
     - 100% FS
     - 0.381 (fast_hot)
     - 0.9723
     - 1.219 (slow_cold)
     - V
     - reported
     - extracted core
   * - OUT valid after VDD reaches 1.71 V
     - 5% FS
     - 0.428 (fast_hot)
     - 0.8597
     - 1.108 (fast_cold)
     - us
     - reported
     - extracted core
   * - OUT valid after VDD reaches 1.71 V
     - 50% FS
     - 0.4316 (fast_hot)
     - 0.8578
     - 1.077 (fast_cold)
     - us
     - reported
     - extracted core
   * - OUT valid after VDD reaches 1.71 V
     - 100% FS
     - 0.4342 (fast_hot)
     - 0.8736
     - 1.145 (fast_cold)
     - us
     - reported
     - extracted core
   * - bias current after 20 us at 0 V, over final
     - ramp 1 us
     - 1.001 (fast_cold)
     - 1.003
     - 1.006 (slow_hot)
     - 
     - 0.95 to 1.05
     - schematic
   * - OUT valid after 20 us at 0 V
     - 50% FS
     - 1.43 (fast_cold)
     - 1.815
     - 2.178 (slow_hot)
     - us
     - reported
     - extracted core
   * - OUT's peak during an overload
     - 150 mA
     - 0.8948 (slow_cold)
     - 0.9348
     - 0.9533 (fast_hot)
     - V
     - reported
     - extracted core
   * - OUT's peak during an overload
     - 250 mA
     - 0.9269 (slow_cold)
     - 1.12
     - 1.269 (fast_cold)
     - V
     - reported
     - extracted core
   * - recovery to 1% FS after an overload
     - 150 mA
     - 38.12 (fast_cold)
     - 49.07
     - 61.99 (slow_hot)
     - ns
     - reported
     - extracted core
   * - recovery to 1% FS after an overload
     - 250 mA
     - 79.19 (slow_cold)
     - 131.7
     - 184.9 (fast_hot)
     - ns
     - reported
     - extracted core
   * - rail current with VDD at 0 V
     - 
     - 0.7406 (tt)
     - 0.7406
     - 1.11 (fast_hot)
     - mA
     - reported
     - extracted core
   * - VDD lifted by the rail with VDD open, lower bound 10 us after the rail
     - 
     - 0.6529 (tt)
     - 0.6529
     - 0.9254 (fast_hot)
     - V
     - reported
     - extracted core
