.include ldo_analog.spice
.include ldo_core.spice
.include pmos_array.spice

.subckt hybrid_ldo VIN VSS VOUT VREF CLK RST_N OVERRIDE CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3
+ CODE_IN4 CODE_IN5 CODE_IN6 COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 FLAG_LO FLAG_HI
xanalog VIN VSS VOUT VREF CLK fb fb flag_lo_in flag_hi_in clk_int
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41
+ en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61
+ en62 en63 ldo_analog
xcontrol VIN VSS clk_int RST_N flag_lo_in flag_hi_in OVERRIDE
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 CODE_IN6
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41
+ en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61
+ en62 en63
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 FLAG_LO FLAG_HI ldo_ctrl

* array enables run across the array, about 40 um each
cwen0 en0 VSS 4f
cwen1 en1 VSS 4f
cwen2 en2 VSS 4f
cwen3 en3 VSS 4f
cwen4 en4 VSS 4f
cwen5 en5 VSS 4f
cwen6 en6 VSS 4f
cwen7 en7 VSS 4f
cwen8 en8 VSS 4f
cwen9 en9 VSS 4f
cwen10 en10 VSS 4f
cwen11 en11 VSS 4f
cwen12 en12 VSS 4f
cwen13 en13 VSS 4f
cwen14 en14 VSS 4f
cwen15 en15 VSS 4f
cwen16 en16 VSS 4f
cwen17 en17 VSS 4f
cwen18 en18 VSS 4f
cwen19 en19 VSS 4f
cwen20 en20 VSS 4f
cwen21 en21 VSS 4f
cwen22 en22 VSS 4f
cwen23 en23 VSS 4f
cwen24 en24 VSS 4f
cwen25 en25 VSS 4f
cwen26 en26 VSS 4f
cwen27 en27 VSS 4f
cwen28 en28 VSS 4f
cwen29 en29 VSS 4f
cwen30 en30 VSS 4f
cwen31 en31 VSS 4f
cwen32 en32 VSS 4f
cwen33 en33 VSS 4f
cwen34 en34 VSS 4f
cwen35 en35 VSS 4f
cwen36 en36 VSS 4f
cwen37 en37 VSS 4f
cwen38 en38 VSS 4f
cwen39 en39 VSS 4f
cwen40 en40 VSS 4f
cwen41 en41 VSS 4f
cwen42 en42 VSS 4f
cwen43 en43 VSS 4f
cwen44 en44 VSS 4f
cwen45 en45 VSS 4f
cwen46 en46 VSS 4f
cwen47 en47 VSS 4f
cwen48 en48 VSS 4f
cwen49 en49 VSS 4f
cwen50 en50 VSS 4f
cwen51 en51 VSS 4f
cwen52 en52 VSS 4f
cwen53 en53 VSS 4f
cwen54 en54 VSS 4f
cwen55 en55 VSS 4f
cwen56 en56 VSS 4f
cwen57 en57 VSS 4f
cwen58 en58 VSS 4f
cwen59 en59 VSS 4f
cwen60 en60 VSS 4f
cwen61 en61 VSS 4f
cwen62 en62 VSS 4f
cwen63 en63 VSS 4f
.ends
