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
   * - -3 dB bandwidth
     - 5% FS
     - 5.58 (fast_hot)
     - 7.429
     - 9.871 (slow_cold)
     - MHz
     - 4 min
     - extracted core
   * - -3 dB bandwidth
     - 100% FS
     - 12.42 (slow_hot)
     - 15.81
     - 21.05 (fast_cold)
     - MHz
     - 4 min
     - extracted core
   * - settling to 1%, 40 to 360 mA step
     - 
     - 53.48 (slow_cold)
     - 67.82
     - 84.85 (fast_hot)
     - ns
     - 250 max
     - extracted core
   * - input offset after trim
     - 
     - -0.4163 (slow_cold)
     - 0.0003551
     - 0.2469 (fast_hot)
     - mV
     - +/-1.5
     - extracted core
   * - gain error after trim
     - 
     - -0.174 (slow_cold)
     - -0.003104
     - 0.1632 (fast_cold)
     - %
     - +/-1
     - extracted core
   * - input offset before trim
     - 
     - -2.713 (fast_cold)
     - -0.05264
     - 2.178 (slow_cold)
     - mV
     - reported
     - extracted core
   * - gain error before trim
     - 
     - -0.6457 (slow_cold)
     - -0.1104
     - 0.2185 (slow_cold)
     - %
     - reported
     - extracted core
   * - gain code found by trim
     - 
     - 15 (fast_cold)
     - 16.5
     - 18 (tt)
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
   * - sense-loop phase margin
     - 5% FS
     - 83.79 (slow_cold)
     - 85.24
     - 87.71 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin
     - 100% FS
     - 63.37 (fast_cold)
     - 67.78
     - 71.46 (slow_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 15
     - 63.77 (fast_cold)
     - 68
     - 71.79 (slow_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 0
     - 63.37 (fast_cold)
     - 67.78
     - 71.46 (slow_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 100% FS, OFS 15, 0, 31
     - 100% FS, OFS 31
     - 62.99 (fast_cold)
     - 67.72
     - 72.98 (slow_cold)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 5% FS, OFS 0, 31
     - 5% FS, OFS 0
     - 83.79 (slow_cold)
     - 85.24
     - 87.71 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin, 5% FS, OFS 0, 31
     - 5% FS, OFS 31
     - 79.72 (slow_cold)
     - 82.48
     - 84.87 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - buffer phase margin
     - 5% FS
     - 61.31 (slow_cold)
     - 63.28
     - 66.52 (slow_hot)
     - deg
     - 50 min
     - schematic
   * - buffer phase margin
     - 100% FS
     - 66.26 (fast_cold)
     - 68.81
     - 72.27 (slow_hot)
     - deg
     - 50 min
     - schematic
   * - sense-loop gain at 5% FS
     - 5% FS
     - 39.26 (fast_hot)
     - 62.29
     - 64.04 (fast_cold)
     - dB
     - 30 min
     - extracted core
   * - bandwidth, 5% FS, residual offset -0.5 mV
     - 5% FS, OFS 1
     - 5.449 (fast_hot)
     - 7.256
     - 9.635 (slow_cold)
     - MHz
     - 4 min
     - extracted core
   * - supply current at full scale
     - 
     - 
     - 0.4993
     - 
     - mA
     - 1.7 max
     - extracted core
   * - input noise, 1 kHz to 5 MHz
     - 5% FS
     - 
     - 57.17
     - 
     - uV rms
     - 60 max (stretch)
     - extracted core
   * - input noise, 1 kHz to 5 MHz
     - 100% FS
     - 
     - 57.5
     - 
     - uV rms
     - 60 max (stretch)
     - extracted core
   * - rail ripple rejection at 1 MHz
     - 5% FS
     - 
     - 59.45
     - 
     - dB
     - 40 min (stretch)
     - extracted core
   * - rail ripple rejection at 1 MHz
     - 100% FS
     - 
     - 56.95
     - 
     - dB
     - 40 min (stretch)
     - extracted core
   * - output error from power-up, codes written
     - 5% FS
     - -0.1408 (slow_cold)
     - 0.03485
     - 0.2065 (fast_hot)
     - % FS
     - +/-3
     - extracted core
   * - output error from power-up, codes written
     - 50% FS
     - -0.214 (slow_cold)
     - -0.0414
     - 0.05677 (fast_hot)
     - % FS
     - +/-3
     - extracted core
   * - output error from power-up, codes written
     - 100% FS
     - -0.2806 (slow_cold)
     - -0.08682
     - -0.01057 (fast_hot)
     - % FS
     - +/-3
     - extracted core
   * - drop across the pass device, full scale
     - GAIN 31
     - 0.1101 (slow_cold)
     - 0.2288
     - 0.2478 (slow_hot)
     - V
     - 0.1 min
     - extracted core
   * - drop across the output cascode, full scale
     - GAIN 31
     - 0.2634 (slow_cold)
     - 0.344
     - 0.5411 (fast_hot)
     - V
     - 0.1 min
     - extracted core
   * - D for the I0 sink, 5% FS, -1.0 mV
     - GAIN 31
     - 0.71 (slow_cold)
     - 0.8211
     - 1.033 (fast_cold)
     - V
     - 0.3 min
     - extracted core
   * - pass gate above the OTA's 70 dB span, full scale
     - GAIN 31
     - -0.07038 (slow_cold)
     - 0.3001
     - 0.6271 (fast_hot)
     - V
     - 0.1 min
     - extracted core
   * - OTA's 70 dB span above the pass gate, 5% FS
     - GAIN 31
     - -0.1313 (fast_hot)
     - 0.4308
     - 0.8444 (slow_cold)
     - V
     - 0.1 min
     - extracted core
   * - OTA gain at the corner's gate voltage
     - 5% FS
     - 54.12 (fast_hot)
     - 76.52
     - 77.95 (fast_cold)
     - dB
     - 70 min
     - extracted core
   * - OTA gain at the corner's gate voltage
     - 100% FS
     - 59.09 (slow_cold)
     - 75.75
     - 77.68 (fast_cold)
     - dB
     - 70 min
     - extracted core
   * - OUT settled to 1% FS after RANGE changes
     - 50 mA, OFS 19 and OFS 5 in the two pairs
     - 48.94 (slow_cold)
     - 65.51
     - 90.59 (fast_hot)
     - ns
     - 250 max
     - extracted core
