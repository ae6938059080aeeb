.subckt ldo_ctrl VIN VSS CLK RST_N FLAG_LO_IN FLAG_HI_IN OVERRIDE
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 CODE_IN6 EN0 EN1 EN2 EN3 EN4 EN5 EN6
+ EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25
+ EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43
+ EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61
+ EN62 EN63 COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 FLAG_LO FLAG_HI

* the bridges see internal nodes only, because XSPICE rejects a port net with
* brackets in its name (en[3]) inside a bridge vector

* inputs, a few cell gates each, sensed against VSS
Cclk CLK VSS 2f
Eclk s_clk 0 CLK VSS 1
Crst_n RST_N VSS 2f
Erst_n s_rst_n 0 RST_N VSS 1
Cflag_lo_in FLAG_LO_IN VSS 2f
Eflag_lo_in s_flag_lo_in 0 FLAG_LO_IN VSS 1
Cflag_hi_in FLAG_HI_IN VSS 2f
Eflag_hi_in s_flag_hi_in 0 FLAG_HI_IN VSS 1
Coverride OVERRIDE VSS 2f
Eoverride s_override 0 OVERRIDE VSS 1
Ccode_in0 CODE_IN0 VSS 2f
Ecode_in0 s_code_in0 0 CODE_IN0 VSS 1
Ccode_in1 CODE_IN1 VSS 2f
Ecode_in1 s_code_in1 0 CODE_IN1 VSS 1
Ccode_in2 CODE_IN2 VSS 2f
Ecode_in2 s_code_in2 0 CODE_IN2 VSS 1
Ccode_in3 CODE_IN3 VSS 2f
Ecode_in3 s_code_in3 0 CODE_IN3 VSS 1
Ccode_in4 CODE_IN4 VSS 2f
Ecode_in4 s_code_in4 0 CODE_IN4 VSS 1
Ccode_in5 CODE_IN5 VSS 2f
Ecode_in5 s_code_in5 0 CODE_IN5 VSS 1
Ccode_in6 CODE_IN6 VSS 2f
Ecode_in6 s_code_in6 0 CODE_IN6 VSS 1

Ain
+ [ s_clk s_rst_n s_flag_lo_in s_flag_hi_in s_override s_code_in0 s_code_in1 s_code_in2
+ s_code_in3 s_code_in4 s_code_in5 s_code_in6 ]
+ [ d_clk d_rst_n d_flag_lo_in d_flag_hi_in d_override d_code_in0 d_code_in1 d_code_in2
+ d_code_in3 d_code_in4 d_code_in5 d_code_in6 ] ctrl_in

* element order follows the ports of ldo_ctrl_cosim (in, en_low, en_high, status)
Alogic
+ [ d_clk d_rst_n d_flag_lo_in d_flag_hi_in d_override d_code_in0 d_code_in1 d_code_in2
+ d_code_in3 d_code_in4 d_code_in5 d_code_in6 ]
+ [ q_en0 q_en1 q_en2 q_en3 q_en4 q_en5 q_en6 q_en7 q_en8 q_en9 q_en10 q_en11 q_en12 q_en13
+ q_en14 q_en15 q_en16 q_en17 q_en18 q_en19 q_en20 q_en21 q_en22 q_en23 q_en24 q_en25 q_en26
+ q_en27 q_en28 q_en29 q_en30 q_en31 q_en32 q_en33 q_en34 q_en35 q_en36 q_en37 q_en38 q_en39
+ q_en40 q_en41 q_en42 q_en43 q_en44 q_en45 q_en46 q_en47 q_en48 q_en49 q_en50 q_en51 q_en52
+ q_en53 q_en54 q_en55 q_en56 q_en57 q_en58 q_en59 q_en60 q_en61 q_en62 q_en63 q_count0
+ q_count1 q_count2 q_count3 q_count4 q_count5 q_count6 q_flag_lo q_flag_hi ] ctrl_logic

Aout
+ [ q_en0 q_en1 q_en2 q_en3 q_en4 q_en5 q_en6 q_en7 q_en8 q_en9 q_en10 q_en11 q_en12 q_en13
+ q_en14 q_en15 q_en16 q_en17 q_en18 q_en19 q_en20 q_en21 q_en22 q_en23 q_en24 q_en25 q_en26
+ q_en27 q_en28 q_en29 q_en30 q_en31 q_en32 q_en33 q_en34 q_en35 q_en36 q_en37 q_en38 q_en39
+ q_en40 q_en41 q_en42 q_en43 q_en44 q_en45 q_en46 q_en47 q_en48 q_en49 q_en50 q_en51 q_en52
+ q_en53 q_en54 q_en55 q_en56 q_en57 q_en58 q_en59 q_en60 q_en61 q_en62 q_en63 q_count0
+ q_count1 q_count2 q_count3 q_count4 q_count5 q_count6 q_flag_lo q_flag_hi ]
+ [ a_en0 a_en1 a_en2 a_en3 a_en4 a_en5 a_en6 a_en7 a_en8 a_en9 a_en10 a_en11 a_en12 a_en13
+ a_en14 a_en15 a_en16 a_en17 a_en18 a_en19 a_en20 a_en21 a_en22 a_en23 a_en24 a_en25 a_en26
+ a_en27 a_en28 a_en29 a_en30 a_en31 a_en32 a_en33 a_en34 a_en35 a_en36 a_en37 a_en38 a_en39
+ a_en40 a_en41 a_en42 a_en43 a_en44 a_en45 a_en46 a_en47 a_en48 a_en49 a_en50 a_en51 a_en52
+ a_en53 a_en54 a_en55 a_en56 a_en57 a_en58 a_en59 a_en60 a_en61 a_en62 a_en63 a_count0
+ a_count1 a_count2 a_count3 a_count4 a_count5 a_count6 a_flag_lo a_flag_hi ] ctrl_out

* output resistance of a small cell driver
Ren0 a_en0 EN0 200
Ren1 a_en1 EN1 200
Ren2 a_en2 EN2 200
Ren3 a_en3 EN3 200
Ren4 a_en4 EN4 200
Ren5 a_en5 EN5 200
Ren6 a_en6 EN6 200
Ren7 a_en7 EN7 200
Ren8 a_en8 EN8 200
Ren9 a_en9 EN9 200
Ren10 a_en10 EN10 200
Ren11 a_en11 EN11 200
Ren12 a_en12 EN12 200
Ren13 a_en13 EN13 200
Ren14 a_en14 EN14 200
Ren15 a_en15 EN15 200
Ren16 a_en16 EN16 200
Ren17 a_en17 EN17 200
Ren18 a_en18 EN18 200
Ren19 a_en19 EN19 200
Ren20 a_en20 EN20 200
Ren21 a_en21 EN21 200
Ren22 a_en22 EN22 200
Ren23 a_en23 EN23 200
Ren24 a_en24 EN24 200
Ren25 a_en25 EN25 200
Ren26 a_en26 EN26 200
Ren27 a_en27 EN27 200
Ren28 a_en28 EN28 200
Ren29 a_en29 EN29 200
Ren30 a_en30 EN30 200
Ren31 a_en31 EN31 200
Ren32 a_en32 EN32 200
Ren33 a_en33 EN33 200
Ren34 a_en34 EN34 200
Ren35 a_en35 EN35 200
Ren36 a_en36 EN36 200
Ren37 a_en37 EN37 200
Ren38 a_en38 EN38 200
Ren39 a_en39 EN39 200
Ren40 a_en40 EN40 200
Ren41 a_en41 EN41 200
Ren42 a_en42 EN42 200
Ren43 a_en43 EN43 200
Ren44 a_en44 EN44 200
Ren45 a_en45 EN45 200
Ren46 a_en46 EN46 200
Ren47 a_en47 EN47 200
Ren48 a_en48 EN48 200
Ren49 a_en49 EN49 200
Ren50 a_en50 EN50 200
Ren51 a_en51 EN51 200
Ren52 a_en52 EN52 200
Ren53 a_en53 EN53 200
Ren54 a_en54 EN54 200
Ren55 a_en55 EN55 200
Ren56 a_en56 EN56 200
Ren57 a_en57 EN57 200
Ren58 a_en58 EN58 200
Ren59 a_en59 EN59 200
Ren60 a_en60 EN60 200
Ren61 a_en61 EN61 200
Ren62 a_en62 EN62 200
Ren63 a_en63 EN63 200
Rcount0 a_count0 COUNT0 200
Rcount1 a_count1 COUNT1 200
Rcount2 a_count2 COUNT2 200
Rcount3 a_count3 COUNT3 200
Rcount4 a_count4 COUNT4 200
Rcount5 a_count5 COUNT5 200
Rcount6 a_count6 COUNT6 200
Rflag_lo a_flag_lo FLAG_LO 200
Rflag_hi a_flag_hi FLAG_HI 200

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ldo_ctrl.vvp"] delay=50p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.ends ldo_ctrl
