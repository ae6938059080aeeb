* the whole regulator with its pins loaded as by the SoC
.include ../../spice/hybrid_ldo.spice
xdut vin 0 vout vref clk rst_n override code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ count0 count1 count2 count3 count4 count5 count6 flag_lo flag_hi hybrid_ldo
cpins0 count0 0 10f
cpins1 count1 0 10f
cpins2 count2 0 10f
cpins3 count3 0 10f
cpins4 count4 0 10f
cpins5 count5 0 10f
cpins6 count6 0 10f
cpins7 flag_lo 0 10f
cpins8 flag_hi 0 10f
