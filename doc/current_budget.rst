.. list-table:: Supply current by block with the clock running, no load (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bias
     - 11.2
     - 10.6
     - 13.2
     - 12.8
   * - OTA tail
     - 48.9
     - 46.6
     - 59.7
     - 56.3
   * - OTA folded branches
     - 36.2
     - 34.5
     - 43.9
     - 41.7
   * - OTA cascode bias
     - 4.2
     - 3.9
     - 5.0
     - 4.8
   * - buffer standing current
     - 43.6
     - 42.6
     - 53.8
     - 46.2
   * - buffer clamp
     - 4.2
     - 3.7
     - 5.0
     - 5.1
   * - buffer diode and shunt loop
     - 1.5
     - 1.2
     - 1.3
     - 1.9
   * - pass device
     - 12.2
     - 11.3
     - 11.2
     - 13.3
   * - ladder from VOUT
     - 10.9
     - 10.0
     - 9.9
     - 12.0
   * - array_bias from VOUT
     - 1.2
     - 1.3
     - 1.3
     - 1.2
   * - array_bias from VIN
     - 9.9
     - 8.0
     - 7.5
     - 10.3
   * - array units
     - 0.0
     - -0.0
     - 0.0
     - 0.0
   * - comparator preamplifiers
     - 6.1
     - 3.9
     - 4.6
     - 8.9
   * - comparator latches
     - 8.7
     - 7.7
     - 7.8
     - 10.6
   * - comparator clock inverters
     - 3.0
     - 2.6
     - 2.6
     - 3.6
   * - clk_buf
     - 5.6
     - 5.0
     - 5.0
     - 6.3
   * - controller
     - 19.5
     - 17.8
     - 17.0
     - 25.7
   * - sum of the blocks from VIN
     - 214.8
     - 199.5
     - 237.7
     - 247.3
   * - supply
     - 214.8
     - 199.5
     - 237.7
     - 247.3

.. list-table:: Supply current by block at the operating point, clock stopped, reset held (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bias
     - 11.2
     - 10.6
     - 13.2
     - 12.8
   * - OTA tail
     - 48.9
     - 46.6
     - 59.7
     - 56.3
   * - OTA folded branches
     - 36.2
     - 34.5
     - 43.9
     - 41.7
   * - OTA cascode bias
     - 4.2
     - 3.9
     - 5.0
     - 4.8
   * - buffer standing current
     - 43.6
     - 42.6
     - 53.8
     - 46.2
   * - buffer clamp
     - 4.2
     - 3.7
     - 5.0
     - 5.1
   * - buffer diode and shunt loop
     - 1.5
     - 1.2
     - 1.3
     - 1.9
   * - pass device
     - 12.2
     - 11.3
     - 11.2
     - 13.2
   * - ladder from VOUT
     - 10.9
     - 10.0
     - 9.9
     - 12.1
   * - array_bias from VOUT
     - 1.2
     - 1.3
     - 1.3
     - 1.2
   * - array_bias from VIN
     - 9.9
     - 8.0
     - 7.5
     - 10.3
   * - array units
     - 0.0
     - 0.0
     - 0.0
     - 0.1
   * - comparator preamplifiers
     - 6.1
     - 3.9
     - 4.6
     - 8.9
   * - comparator latches
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - comparator clock inverters
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - clk_buf
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - controller
     - 0.1
     - 0.0
     - 0.0
     - 2.8
   * - sum of the blocks from VIN
     - 178.0
     - 166.4
     - 205.2
     - 204.0
   * - supply
     - 178.0
     - 166.4
     - 205.2
     - 204.0
