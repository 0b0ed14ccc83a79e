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
     - 6.997 (fast_hot)
     - 9.19
     - 11.8 (fast_cold)
     - MHz
     - 4 min
     - extracted core
   * - -3 dB bandwidth
     - 100% FS
     - 14.25 (slow_hot)
     - 18.08
     - 24.78 (fast_cold)
     - MHz
     - 4 min
     - extracted core
   * - settling to 1%, 10% to 90% FS step
     - 
     - 54.7 (fast_cold)
     - 63.47
     - 75.2 (fast_hot)
     - ns
     - 250 max
     - extracted core
   * - input offset after trim
     - 
     - -0.372 (fast_cold)
     - 0.02825
     - 0.2844 (slow_cold)
     - mV
     - +/-1.5
     - extracted core
   * - gain error after trim
     - 
     - -0.2564 (fast_hot)
     - -0.0342
     - 0.2002 (fast_cold)
     - %
     - +/-1
     - extracted core
   * - input offset before trim
     - 
     - -2.342 (slow_cold)
     - -3.65e-06
     - 2.313 (slow_cold)
     - mV
     - reported
     - extracted core
   * - gain error before trim
     - 
     - -0.8984 (slow_cold)
     - -0.0862
     - 0.3998 (fast_cold)
     - %
     - reported
     - extracted core
   * - sense-loop phase margin
     - 5% FS
     - 78.9 (fast_cold)
     - 80.37
     - 83.57 (fast_hot)
     - deg
     - 50 min
     - extracted core
   * - sense-loop phase margin
     - 100% FS
     - 55.91 (fast_cold)
     - 61.64
     - 64.43 (fast_hot)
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
     - 53.43
     - 
     - uV rms
     - 60 max (stretch)
     - extracted core
   * - input noise, 1 kHz to 5 MHz
     - 100% FS
     - 
     - 53.51
     - 
     - uV rms
     - 60 max (stretch)
     - extracted core
   * - rail ripple rejection at 1 MHz
     - 5% FS
     - 
     - 58.51
     - 
     - dB
     - 40 min (stretch)
     - extracted core
   * - rail ripple rejection at 1 MHz
     - 100% FS
     - 
     - 58.85
     - 
     - dB
     - 40 min (stretch)
     - extracted core
   * - output error from power-up, codes written
     - 5% FS
     - -0.5447 (fast_cold)
     - 0.02551
     - 0.312 (slow_hot)
     - % FS
     - +/-3
     - extracted core
   * - output error from power-up, codes written
     - 50% FS
     - -0.6297 (fast_cold)
     - -0.08535
     - 0.2182 (slow_hot)
     - % FS
     - +/-3
     - extracted core
   * - output error from power-up, codes written
     - 100% FS
     - -0.7248 (fast_hot)
     - -0.1727
     - 0.161 (slow_hot)
     - % FS
     - +/-3
     - extracted core
   * - bias start-up, current over final
     - ramp 1 us
     - 1 (fast_cold)
     - 1
     - 1 (tt)
     - 
     - 0.95 to 1.05
     - schematic
   * - bias start-up, current over final
     - ramp 1000 us
     - 1 (fast_cold)
     - 1
     - 1 (tt)
     - 
     - 0.95 to 1.05
     - schematic
   * - model against transistors, trimmed transfer
     - 
     - 
     - 0.01584
     - 
     - % FS
     - 0.3 max
     - model and extracted core
   * - register setup slack, slow and fast
     - 
     - 
     - 0.5882
     - 
     - ns
     - 0 min
     - routed gates
   * - register hold slack, slow and fast
     - 
     - 
     - 0.205
     - 
     - ns
     - 0 min
     - routed gates
