* override held at one level
.param override=0
voverride override_level 0 {vdd*override}
roverride override_level override 1k
