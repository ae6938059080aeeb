ldo_ctrl cell netlist on kit transistors, settled current and count read back

.param vdd=1.2
.csparam vdd={vdd}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/ctrl/ldo_ctrl_cells.spice
.option method=gear
.temp 27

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
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20
+ EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39
+ EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58
+ EN59 EN60 EN61 EN62 EN63
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 FLAG_LO FLAG_HI ldo_ctrl

* one array unit gate on every enable, a small read-back gate on every count bit
XMEN0 VIN EN0 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN1 VIN EN1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN2 VIN EN2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN3 VIN EN3 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN4 VIN EN4 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN5 VIN EN5 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN6 VIN EN6 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN7 VIN EN7 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN8 VIN EN8 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN9 VIN EN9 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN10 VIN EN10 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN11 VIN EN11 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN12 VIN EN12 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN13 VIN EN13 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN14 VIN EN14 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN15 VIN EN15 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN16 VIN EN16 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN17 VIN EN17 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN18 VIN EN18 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN19 VIN EN19 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN20 VIN EN20 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN21 VIN EN21 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN22 VIN EN22 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN23 VIN EN23 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN24 VIN EN24 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN25 VIN EN25 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN26 VIN EN26 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN27 VIN EN27 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN28 VIN EN28 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN29 VIN EN29 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN30 VIN EN30 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN31 VIN EN31 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN32 VIN EN32 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN33 VIN EN33 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN34 VIN EN34 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN35 VIN EN35 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN36 VIN EN36 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN37 VIN EN37 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN38 VIN EN38 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN39 VIN EN39 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN40 VIN EN40 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN41 VIN EN41 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN42 VIN EN42 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN43 VIN EN43 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN44 VIN EN44 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN45 VIN EN45 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN46 VIN EN46 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN47 VIN EN47 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN48 VIN EN48 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN49 VIN EN49 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN50 VIN EN50 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN51 VIN EN51 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN52 VIN EN52 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN53 VIN EN53 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN54 VIN EN54 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN55 VIN EN55 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN56 VIN EN56 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN57 VIN EN57 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN58 VIN EN58 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN59 VIN EN59 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN60 VIN EN60 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN61 VIN EN61 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN62 VIN EN62 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMEN63 VIN EN63 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
XMCOUNT0 0 COUNT0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT1 0 COUNT1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT2 0 COUNT2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT3 0 COUNT3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT4 0 COUNT4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT5 0 COUNT5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCOUNT6 0 COUNT6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.tran 100p 1u

.control
run

* expected 12 at 110 ns (steps of 4 and 8, hold running) and 0 at 990 ns
let stamps = vector(2)
let stamps[0] = 110n
let stamps[1] = 990n
let counts = vector(2)
let k = 0
while k < 2
  let at = stamps[k]
  let count = 0
  let weight = 1
  let i = 0
  while i < 7
    let level = -100
    meas tran level find v(count$&i) at=$&at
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
  let counts[k] = count
  let k = k + 1
end

let enabled = 0
let i = 0
while i < 64
  let level = -100
  meas tran level find v(en$&i) at=110n
  if level < -50
    echo readback failed on EN$&i
    quit 1
  end
  if level > vdd/2
    let enabled = enabled + 1
  end
  let i = i + 1
end

* the release ends near 640 ns, so the last 30 cycles are gated
let active_ua = 0
let settled_ua = 0
meas tran active_ua avg i(VVIN) from=40n to=100n
meas tran settled_ua avg i(VVIN) from=700n to=1000n
let active_ua = -1e6 * active_ua
let settled_ua = -1e6 * settled_ua

let count = counts[0]
let settled_count = counts[1]
echo count = $&count
echo enabled = $&enabled
echo settled_count = $&settled_count
echo active_ua = $&active_ua
echo settled_ua = $&settled_ua
rusage time
quit 0
.endc

.end
