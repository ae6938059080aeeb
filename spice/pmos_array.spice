.subckt pmos_array VIN VSS VOUT VLOW
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63

* unit cells
x0 VIN VSS EN0 VOUT VLOW array_unit
x1 VIN VSS EN1 VOUT VLOW array_unit
x2 VIN VSS EN2 VOUT VLOW array_unit
x3 VIN VSS EN3 VOUT VLOW array_unit
x4 VIN VSS EN4 VOUT VLOW array_unit
x5 VIN VSS EN5 VOUT VLOW array_unit
x6 VIN VSS EN6 VOUT VLOW array_unit
x7 VIN VSS EN7 VOUT VLOW array_unit
x8 VIN VSS EN8 VOUT VLOW array_unit
x9 VIN VSS EN9 VOUT VLOW array_unit
x10 VIN VSS EN10 VOUT VLOW array_unit
x11 VIN VSS EN11 VOUT VLOW array_unit
x12 VIN VSS EN12 VOUT VLOW array_unit
x13 VIN VSS EN13 VOUT VLOW array_unit
x14 VIN VSS EN14 VOUT VLOW array_unit
x15 VIN VSS EN15 VOUT VLOW array_unit
x16 VIN VSS EN16 VOUT VLOW array_unit
x17 VIN VSS EN17 VOUT VLOW array_unit
x18 VIN VSS EN18 VOUT VLOW array_unit
x19 VIN VSS EN19 VOUT VLOW array_unit
x20 VIN VSS EN20 VOUT VLOW array_unit
x21 VIN VSS EN21 VOUT VLOW array_unit
x22 VIN VSS EN22 VOUT VLOW array_unit
x23 VIN VSS EN23 VOUT VLOW array_unit
x24 VIN VSS EN24 VOUT VLOW array_unit
x25 VIN VSS EN25 VOUT VLOW array_unit
x26 VIN VSS EN26 VOUT VLOW array_unit
x27 VIN VSS EN27 VOUT VLOW array_unit
x28 VIN VSS EN28 VOUT VLOW array_unit
x29 VIN VSS EN29 VOUT VLOW array_unit
x30 VIN VSS EN30 VOUT VLOW array_unit
x31 VIN VSS EN31 VOUT VLOW array_unit
x32 VIN VSS EN32 VOUT VLOW array_unit
x33 VIN VSS EN33 VOUT VLOW array_unit
x34 VIN VSS EN34 VOUT VLOW array_unit
x35 VIN VSS EN35 VOUT VLOW array_unit
x36 VIN VSS EN36 VOUT VLOW array_unit
x37 VIN VSS EN37 VOUT VLOW array_unit
x38 VIN VSS EN38 VOUT VLOW array_unit
x39 VIN VSS EN39 VOUT VLOW array_unit
x40 VIN VSS EN40 VOUT VLOW array_unit
x41 VIN VSS EN41 VOUT VLOW array_unit
x42 VIN VSS EN42 VOUT VLOW array_unit
x43 VIN VSS EN43 VOUT VLOW array_unit
x44 VIN VSS EN44 VOUT VLOW array_unit
x45 VIN VSS EN45 VOUT VLOW array_unit
x46 VIN VSS EN46 VOUT VLOW array_unit
x47 VIN VSS EN47 VOUT VLOW array_unit
x48 VIN VSS EN48 VOUT VLOW array_unit
x49 VIN VSS EN49 VOUT VLOW array_unit
x50 VIN VSS EN50 VOUT VLOW array_unit
x51 VIN VSS EN51 VOUT VLOW array_unit
x52 VIN VSS EN52 VOUT VLOW array_unit
x53 VIN VSS EN53 VOUT VLOW array_unit
x54 VIN VSS EN54 VOUT VLOW array_unit
x55 VIN VSS EN55 VOUT VLOW array_unit
x56 VIN VSS EN56 VOUT VLOW array_unit
x57 VIN VSS EN57 VOUT VLOW array_unit
x58 VIN VSS EN58 VOUT VLOW array_unit
x59 VIN VSS EN59 VOUT VLOW array_unit
x60 VIN VSS EN60 VOUT VLOW array_unit
x61 VIN VSS EN61 VOUT VLOW array_unit
x62 VIN VSS EN62 VOUT VLOW array_unit
x63 VIN VSS EN63 VOUT VLOW array_unit
.ends pmos_array
