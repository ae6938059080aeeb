# Gate pads placed 30 nm low

Each row is one device from the kit's Magic generator with gate contacts on top only, so its cell is not symmetric in height. Placing the cell by the centre of its bounding box put every gate contact 30 nm below the position that the wiring assumed, and the metal1 that ties a dummy's gate to the outer strip left a notch of 0.08 um beside the pad (KLayout deck, M1.b, ten places). The script now places each row by the top of its cell, which is the poly over the gate contacts, 0.15 um above their centre.
