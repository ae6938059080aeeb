"""The frozen-code benches refuse an operating point that is not a regulating state."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_code_above_the_load_fails_the_operating_point_check():
    # 32 units carry several times 0.2 mA at fast_hot, so the pass device cuts off and VOUT rises
    done = subprocess.run(["signoff", "sim", "signoff/hybrid_ldo.toml", "noise", "--corner", "fast_hot",
                           "--at", "code=32", "--at", "load=0.2m"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert "operating point check: the pass device carries under 0.1 mA" in output
    assert "not measured" in output
    assert "noise_uvrms=" not in output
