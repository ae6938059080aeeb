# Rebuilt layout drawn over the previous one

Magic's `load ldo_core` reads ldo_core.mag when the output folder already holds one, so every rebuild painted the new layout over the last one and kept shapes that the script no longer draws. The layout fault, which removes the metal1 ties of the dummy gates, therefore still matched the schematic in LVS. The script now deletes the .mag files of build/layout before it loads the cell, and the fault fails LVS as it should.
