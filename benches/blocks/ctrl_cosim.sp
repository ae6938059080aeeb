ldo_ctrl co-simulation view, low flag for three samples, count read back

.param vdd=1.2
.csparam vdd={vdd}
.include ../../spice/ldo_ctrl_cosim.spice

VVIN VIN 0 {vdd}

* clock and reset through 50 ohm
VCLK clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
RCLK clk_src CLK 50
VRST rst_src 0 PWL(0 0 21n 0 21.1n {vdd})
RRST rst_src RST_N 50

* low flag just after the rising edges at 40, 50 and 60 ns
VLO lo_src 0 PWL(0 0 41n 0 41.1n {vdd} 71n {vdd} 71.1n 0)
RLO lo_src FLAG_LO_IN 50
VHI hi_src 0 0
RHI hi_src FLAG_HI_IN 50
VOVR OVERRIDE 0 0
VCI0 CODE_IN0 0 0
VCI1 CODE_IN1 0 0
VCI2 CODE_IN2 0 0
VCI3 CODE_IN3 0 0
VCI4 CODE_IN4 0 0
VCI5 CODE_IN5 0 0
VCI6 CODE_IN6 0 0

XCTRL VIN 0 CLK RST_N FLAG_LO_IN FLAG_HI_IN OVERRIDE
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 CODE_IN6
+ EN[0] EN[1] EN[2] EN[3] EN[4] EN[5] EN[6] EN[7] EN[8] EN[9] EN[10] EN[11] EN[12] EN[13] EN[14]
+ EN[15] EN[16] EN[17] EN[18] EN[19] EN[20] EN[21] EN[22] EN[23] EN[24] EN[25] EN[26] EN[27]
+ EN[28] EN[29] EN[30] EN[31] EN[32] EN[33] EN[34] EN[35] EN[36] EN[37] EN[38] EN[39] EN[40]
+ EN[41] EN[42] EN[43] EN[44] EN[45] EN[46] EN[47] EN[48] EN[49] EN[50] EN[51] EN[52] EN[53]
+ EN[54] EN[55] EN[56] EN[57] EN[58] EN[59] EN[60] EN[61] EN[62] EN[63]
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 FLAG_LO FLAG_HI ldo_ctrl

* array gate estimate on every enable, read-back input on every count bit
CEN0 EN[0] 0 20f
CEN1 EN[1] 0 20f
CEN2 EN[2] 0 20f
CEN3 EN[3] 0 20f
CEN4 EN[4] 0 20f
CEN5 EN[5] 0 20f
CEN6 EN[6] 0 20f
CEN7 EN[7] 0 20f
CEN8 EN[8] 0 20f
CEN9 EN[9] 0 20f
CEN10 EN[10] 0 20f
CEN11 EN[11] 0 20f
CEN12 EN[12] 0 20f
CEN13 EN[13] 0 20f
CEN14 EN[14] 0 20f
CEN15 EN[15] 0 20f
CEN16 EN[16] 0 20f
CEN17 EN[17] 0 20f
CEN18 EN[18] 0 20f
CEN19 EN[19] 0 20f
CEN20 EN[20] 0 20f
CEN21 EN[21] 0 20f
CEN22 EN[22] 0 20f
CEN23 EN[23] 0 20f
CEN24 EN[24] 0 20f
CEN25 EN[25] 0 20f
CEN26 EN[26] 0 20f
CEN27 EN[27] 0 20f
CEN28 EN[28] 0 20f
CEN29 EN[29] 0 20f
CEN30 EN[30] 0 20f
CEN31 EN[31] 0 20f
CEN32 EN[32] 0 20f
CEN33 EN[33] 0 20f
CEN34 EN[34] 0 20f
CEN35 EN[35] 0 20f
CEN36 EN[36] 0 20f
CEN37 EN[37] 0 20f
CEN38 EN[38] 0 20f
CEN39 EN[39] 0 20f
CEN40 EN[40] 0 20f
CEN41 EN[41] 0 20f
CEN42 EN[42] 0 20f
CEN43 EN[43] 0 20f
CEN44 EN[44] 0 20f
CEN45 EN[45] 0 20f
CEN46 EN[46] 0 20f
CEN47 EN[47] 0 20f
CEN48 EN[48] 0 20f
CEN49 EN[49] 0 20f
CEN50 EN[50] 0 20f
CEN51 EN[51] 0 20f
CEN52 EN[52] 0 20f
CEN53 EN[53] 0 20f
CEN54 EN[54] 0 20f
CEN55 EN[55] 0 20f
CEN56 EN[56] 0 20f
CEN57 EN[57] 0 20f
CEN58 EN[58] 0 20f
CEN59 EN[59] 0 20f
CEN60 EN[60] 0 20f
CEN61 EN[61] 0 20f
CEN62 EN[62] 0 20f
CEN63 EN[63] 0 20f
CCOUNT0 COUNT0 0 5f
CCOUNT1 COUNT1 0 5f
CCOUNT2 COUNT2 0 5f
CCOUNT3 COUNT3 0 5f
CCOUNT4 COUNT4 0 5f
CCOUNT5 COUNT5 0 5f
CCOUNT6 COUNT6 0 5f

.tran 20p 120n

.control
run

* expected 12 (steps of 4 and 8) while the hold runs
let count = 0
let weight = 1
let i = 0
while i < 7
  let level = -100
  meas tran level find v(count$&i) at=110n
  if level < -50
    echo readback failed on COUNT$&i
    quit 1
  end
  if level > vdd/2
    let count = count + weight
  end
  let weight = 2 * weight
  let i = i + 1
end

let enabled = 0
let i = 0
while i < 64
  let level = -100
  meas tran level find v(en[$&i]) at=110n
  if level < -50
    echo readback failed on EN$&i
    quit 1
  end
  if level > vdd/2
    let enabled = enabled + 1
  end
  let i = i + 1
end

echo count = $&count
echo enabled = $&enabled
rusage time
quit 0
.endc

.end
