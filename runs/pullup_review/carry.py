# =============================================================================
# carry.py : follower fin sensitivity to threshold, carry mismatch
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from argent_dq import spice

HERE = ROOT / "build/pullup_review"
RHO = 1152.0
SIGMA_ONE_FIN = 15e-3
FINGERS = [4, 9, 18, 35, 70, 140, 280]
LSB = sum(FINGERS) / 127

for corner in sys.argv[1:]:
    head = spice.header(corner)
    vdd = spice.corner_value(head, "vdd")
    rscale = spice.corner_value(head, "rscale")
    body = ["* one follower fin, threshold step", head, f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
            f"Vg g 0 {vdd}", f"Vp p 0 {vdd / 2}", f"Rs s p {RHO * rscale}",
            "Nd vdd g s vss nmos_lvt l=20e-9 nfin=1 delvtrand=0",
            "Ne vdd g t vss nmos_lvt l=20e-9 nfin=1 delvtrand=0.005",
            f"Vq q 0 {vdd / 2}", f"Rt t q {RHO * rscale}"]
    steps = ["op", "let i0 = i(vp)", "let i1 = i(vq)", "print i0", "print i1"]
    log = spice.run("\n".join(body) + "\n" + spice.control(steps) + ".end\n",
                    HERE / "runs" / corner / "carry", "deck", 600)
    found = spice.measures(log, ["i0", "i1"])
    per_volt = abs(found["i1"] / found["i0"] - 1) / 5e-3
    line = [f"{corner:8s} dI/I {per_volt:5.2f} /V"]
    for k in range(1, len(FINGERS)):
        lower = sum(FINGERS[:k])
        step = FINGERS[k] - lower
        sigma = per_volt * SIGMA_ONE_FIN * (FINGERS[k] + lower) ** 0.5
        line.append(f"carry {2**k - 1}->{2**k}: step {step} fins, sigma {sigma:4.2f} fins "
                    f"({step / sigma:4.1f} sigma)")
    print("\n  ".join(line))
