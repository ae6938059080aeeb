# MIM array joined by columns only

The zero capacitor is drawn by the kit's Magic generator as 2 x 2 cap_cmim units of 18.25 um. The generator ties the units of an array together only down each column, with metal5 tabs under the bottom plates and TopMetal1 tabs over the top plates, so the first extraction found two capacitors of two units each, and the right-hand one touched nothing (`signoff extract signoff/ldo_core.toml ldo_core`: cap_cmim, 2 in the layout, 1 in the schematic). The layout script now bridges every pair of neighbouring columns on metal5 and on TopMetal1, and the extraction holds one capacitor of 1332 um2, as the schematic does.
