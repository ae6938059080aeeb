* analog loop core: ota, inverting buffer, pass device
.subckt ldo_core VIN VSS REF FB VOUT VBP
* fb on the inverting input because the buffer inverts
xota VIN VSS REF FB ota nz VBP ota_fc
xbuf VIN VSS ota gate nz VBP buf_sf
xpass VIN gate VOUT pass_pmos
.ends
