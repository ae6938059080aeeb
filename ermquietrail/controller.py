"""The array controller's rules, one call a falling edge of CLK."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ldo_ctrl.sv"

CODE_MAX = 64
CODE_IN_MAX = 127
PARAMETERS = ("S0", "SMAX", "D", "R", "W", "P")

PARAMETER_LINE = re.compile(r"\s*parameter\s+(?:int\s+)?(\w+)\s*=\s*(\d+)\s*,?\s*")


def ctrl_params(path=RTL):
    """{name: default} of the controller's parameters, from the #( ... ) list of the RTL."""
    text = Path(path).read_text()
    header = re.search(r"module\s+ldo_ctrl\s*#\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise ValueError(f"{path}: no parameter list for module ldo_ctrl")

    found = {}
    for line in header.group(1).splitlines():
        if not line.strip():
            continue
        match = PARAMETER_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{path}: unreadable parameter line: {line.strip()!r}")
        found[match.group(1)] = int(match.group(2))

    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"{path}: no default for {', '.join(missing)}")
    return found


class Controller:
    """halve_after_hold=True gives the earlier rule, in which every high flag halves the code, so
    that the model can weigh the two."""

    def __init__(self, s0, smax, d, r, w, p, halve_after_hold=False):
        if s0 < 1 or smax < s0 or (smax // s0) & (smax // s0 - 1) or smax % s0:
            raise ValueError(f"SMAX / S0 must be a power of two, not {smax} / {s0}")
        if r < 1 or d < 0 or w < 0 or p < 1:
            raise ValueError(f"D, R, W, P out of range: {d}, {r}, {w}, {p}")
        self.s0, self.smax, self.d, self.r, self.w, self.p = s0, smax, d, r, w, p
        self.halve_after_hold = halve_after_hold
        self.reset()

    @classmethod
    def from_params(cls, params, **options):
        """A model from {name: value} with every name of PARAMETERS."""
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise ValueError(f"no value for {', '.join(missing)}")
        return cls(*(params[name] for name in PARAMETERS), **options)

    @classmethod
    def from_rtl(cls, path=RTL):
        return cls.from_params(ctrl_params(path))

    def reset(self):
        self.code = 0
        self.step = self.s0
        self.wait = 0
        self.hold = 0
        self.climbing = False
        self.pace = 0
        self.flag_lo = False
        self.flag_hi = False

    @property
    def settled(self):
        """True when nothing is left to do without a flag or OVERRIDE, so the gated clock may stop."""
        return (self.code == 0 and self.step == self.s0 and self.wait == 0 and self.hold == 0
                and not self.climbing and self.pace == 0)

    @property
    def en(self):
        """The thermometer code, bit i set while the code is above i."""
        return (1 << self.code) - 1

    def clock(self, flag_lo, flag_hi, override, code_in):
        # both counters run down by one a sample, whatever the inputs
        waited = self.wait == 0
        paced = self.pace == 0
        self.wait = max(self.wait - 1, 0)
        self.pace = max(self.pace - 1, 0)

        if override:
            self.force(code_in)
        elif flag_lo:
            self.hold = self.d
            if waited:
                self.step_up()
        elif flag_hi:
            self.step = self.s0
            self.hold = self.d
            if self.climbing or self.halve_after_hold:
                if waited:
                    self.halve()
            elif paced and self.code > 0:
                self.unit_down()
        else:
            self.step = self.s0
            self.hold_or_release()

        if self.code == 0:
            self.climbing = False
        self.flag_lo = bool(flag_lo)
        self.flag_hi = bool(flag_hi)
        return self.code

    # rules

    def force(self, code_in):
        self.code = min(code_in, CODE_MAX)
        self.step = self.s0
        self.wait = 0
        self.hold = self.d
        self.climbing = False
        self.pace = 0

    def step_up(self):
        self.code = min(self.code + self.step, CODE_MAX)
        self.step = min(2 * self.step, self.smax)
        self.wait = self.w
        self.climbing = True

    def halve(self):
        self.code //= 2
        self.wait = self.w

    def unit_down(self):
        self.code -= 1
        self.pace = self.p - 1

    def hold_or_release(self):
        if self.code == 0:
            self.hold = 0
        elif self.hold > 0:
            self.hold -= 1
        else:
            self.code -= 1
            self.hold = self.r - 1 if self.code > 0 else 0
            self.climbing = False
