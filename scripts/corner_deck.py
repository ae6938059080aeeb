#!/usr/bin/env python3
"""Write a block bench at another corner from its tt deck.

usage: corner_deck.py TEMPLATE CORNER OUT

The model sections, .temp and the supply parameter (vdd or vsupply) are
replaced; anything else in the deck that depends on the supply must read it
from the circuit.
"""
import re
import sys

# name: mos, res, cap, temperature, supply
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.2),
    "slow_cold": ("ss", "wcs", "wcs", -20, 1.1),
    "slow_hot": ("ss", "wcs", "wcs", 85, 1.1),
    "fast_hot": ("ff", "bcs", "bcs", 85, 1.32),
    # crossings that the specification's ranges allow
    "slow_cold_1v32": ("ss", "wcs", "wcs", -20, 1.32),
    "fast_hot_1v1": ("ff", "bcs", "bcs", 85, 1.1),
    "slow_passives_bcs": ("ss", "bcs", "bcs", -20, 1.1),
    "fast_passives_wcs": ("ff", "wcs", "wcs", 85, 1.32),
    "slow_hot": ("ss", "wcs", "wcs", 85, 1.1),
    "fast_cold": ("ff", "bcs", "bcs", -20, 1.32),
}


def substitute(text, pattern, replacement, required):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if required and count == 0:
        sys.exit(f"corner_deck: no match for {pattern}")
    return result


def main():
    if len(sys.argv) != 4 or sys.argv[2] not in CORNERS:
        sys.exit(f"usage: corner_deck.py TEMPLATE {{{'|'.join(CORNERS)}}} OUT")
    template, corner, out = sys.argv[1:]
    mos, res, cap, temp, vdd = CORNERS[corner]
    with open(template) as handle:
        title, _, body = handle.read().partition("\n")

    title = re.sub(r",\s*tt$", "", title.rstrip()) + f", {corner}"
    body = substitute(body, r"(cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{mos}", True)
    body = substitute(body, r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}", False)
    body = substitute(body, r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}", False)
    body = substitute(body, r"^\.temp\s+\S+", f".temp {temp}", True)
    body = substitute(body, r"^(\.param\b.*\b(?:vdd|vsupply)=)[0-9.]+", rf"\g<1>{vdd}", False)

    with open(out, "w") as handle:
        handle.write(f"{title}\n{body}")


if __name__ == "__main__":
    main()
