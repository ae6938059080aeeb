# Wells on different nets 1.2 um apart

The first drawing put the VIN well (pass device, buffer and tail rows) 1.2 um from the input pair's
own well (net tail), over bare substrate. The kit's rule NW.b1 asks 1.8 um between wells on
different nets. The kit's KLayout deck reported nothing, because its connectivity joins the two
wells through the tail device's channel and treats them as one net. A scratch copy of the present
script with its well check taken out and the wells drawn 1.2 um apart also passed
`signoff run signoff/ldo_core.toml --only drc`.

Two neighbouring ring groups on different well nets are now 2.0 um apart with a VSS p-tap strip
between them. The script keeps the wells that it draws, checks every pair on different nets against
1.8 um itself and stops with an error on a violation, which fails `make layout`.
