.subckt ldo_analog VIN VSS VOUT VREF CLK FB_TAP FB_IN FLAG_LO_IN FLAG_HI_IN CLK_INT
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21
+ EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41
+ EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61
+ EN62 EN63

* reference current
xbias VIN VSS vbn vbp bias

* vref filters, one for the ota and one for both comparators to keep kickback off the ota
* ota: 5 kohm of rppd and 20 pF of cmim, 530 kHz with the source's 10 kohm; the
* resistor's own noise reaches VOUT three times over, so it is kept small
xrota VREF ref_ota VSS rppd w=2e-6 l=38e-6 b=0 m=1
xcota ref_ota VSS cap_cmim w=115e-6 l=115e-6 m=1
* comparators: 100 kohm and 4 pF, noise does not matter here
xrcmp0 VREF ref_mid VSS rppd w=2e-6 l=380e-6 b=0 m=1
xrcmp1 ref_mid ref_cmp VSS rppd w=2e-6 l=380e-6 b=0 m=1
xccmp ref_cmp VSS cap_cmim w=52e-6 l=52e-6 m=1

* analog loop
xcore VIN VSS ref_ota FB_IN VOUT vbp ldo_core
xladder VOUT VSS FB_TAP tlo thi ladder
xcap VOUT VSS cap_out

* flags, each true outside its threshold
xclock VIN VSS CLK CLK_INT clk_buf
xlow VIN VSS ref_cmp tlo CLK_INT FLAG_LO_IN flag_lo_b cmp_sa
xhigh VIN VSS thi ref_cmp CLK_INT FLAG_HI_IN flag_hi_b cmp_sa

* pmos unit array, driven down to the replica's low level
xarraybias VIN VSS vbp VOUT vlow array_bias
xarray VIN VSS VOUT vlow
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21
+ EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41
+ EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61
+ EN62 EN63 pmos_array

* wire estimates
cwclock CLK_INT VSS 20f
cwlow FLAG_LO_IN VSS 5f
cwhigh FLAG_HI_IN VSS 5f
cwfb FB_IN VSS 5f
cwvlow vlow VSS 30f
.ends
