# Array unit gate edges

The gate driver was first drawn with equal 0.15 um by 1 um devices, which gave a 230 ps falling edge but a 700 ps rising edge on the unit gate at tt (array_unit_tt.sp), so the units turned off much more slowly than they turned on. The driver PMOS was widened to 0.3 um, which brings the rising edge to 430 ps and the current turn-off time to 190 ps at tt, with both edges between 190 and 460 ps at every corner.
