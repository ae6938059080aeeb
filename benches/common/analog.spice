* the analog blocks with the array code frozen by the bench, since the co-simulated controller
* has no state in ngspice's operating point; fb_tap and fb_in are the loop's break point
.include ../../spice/ldo_analog.spice
.include ../../spice/ldo_core.spice
.include ../../spice/pmos_array.spice
.include frozen.spice

* these short runs stopped with 'timestep too small' at the supply node at reltol=1e-3, so they
* run at the kit's tighter tolerance, which they can afford
.option reltol=1e-4
xdut vin 0 vout vref clk fb_tap fb_in flag_lo_in flag_hi_in clk_int
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 ldo_analog
cwflag0 flag_lo_in 0 5f
cwflag1 flag_hi_in 0 5f
