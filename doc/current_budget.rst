.. list-table:: Supply current by block with the clock running, no load (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bias
     - 10.5
     - 7.2
     - 10.6
     - 15.7
   * - OTA tail
     - 57.5
     - 38.7
     - 59.5
     - 88.0
   * - OTA folded branches
     - 40.5
     - 32.4
     - 40.4
     - 53.2
   * - OTA cascode bias
     - 4.9
     - 3.3
     - 5.1
     - 7.5
   * - buffer standing current
     - 51.4
     - 35.5
     - 54.0
     - 68.1
   * - buffer clamp
     - 4.9
     - 3.2
     - 5.0
     - 7.7
   * - buffer diode and shunt loop
     - 1.5
     - 1.2
     - 1.2
     - 1.9
   * - pass device
     - 12.2
     - 11.1
     - 11.0
     - 13.4
   * - ladder from VOUT
     - 10.9
     - 10.0
     - 9.8
     - 12.1
   * - array_bias from VOUT
     - 1.2
     - 1.1
     - 1.2
     - 1.3
   * - array_bias from VIN
     - 9.9
     - 8.1
     - 7.4
     - 11.6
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
     - 8.7
     - 7.8
     - 7.9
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
     - 17.2
     - 17.4
     - 25.6
   * - sum of the blocks from VIN
     - 236.0
     - 177.2
     - 231.7
     - 322.1
   * - supply
     - 236.0
     - 177.2
     - 231.7
     - 322.1

.. list-table:: Supply current by block at the operating point, clock stopped, reset held (uA)
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bias
     - 10.5
     - 7.2
     - 10.6
     - 15.7
   * - OTA tail
     - 57.5
     - 38.7
     - 59.5
     - 88.0
   * - OTA folded branches
     - 40.5
     - 32.4
     - 40.4
     - 53.2
   * - OTA cascode bias
     - 4.9
     - 3.3
     - 5.1
     - 7.5
   * - buffer standing current
     - 51.4
     - 35.5
     - 54.0
     - 68.0
   * - buffer clamp
     - 4.9
     - 3.2
     - 5.0
     - 7.7
   * - buffer diode and shunt loop
     - 1.5
     - 1.2
     - 1.2
     - 1.9
   * - pass device
     - 12.1
     - 11.1
     - 11.0
     - 13.3
   * - ladder from VOUT
     - 10.9
     - 10.0
     - 9.8
     - 12.1
   * - array_bias from VOUT
     - 1.2
     - 1.1
     - 1.2
     - 1.3
   * - array_bias from VIN
     - 9.9
     - 8.1
     - 7.4
     - 11.6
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
     - 199.3
     - 144.5
     - 198.8
     - 278.8
   * - supply
     - 199.3
     - 144.5
     - 198.8
     - 278.8
