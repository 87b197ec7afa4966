#!/usr/bin/env python3
# =============================================================================
# generate.py : synthetic model tables for the logic tests
# =============================================================================

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent

VDD_UV = 700_000
UI_FS = 125_000
VCAL_UV = 175_000
ZQ_REF_UV = 175_000
RZQ = 240.0
DUTY_REACH_FS = 30_000


def pullup_ohm(code):
    return 1.0 / (1 / 400.0 + code * (1 / 120.0 - 1 / 400.0) / 127)


def pulldown_ohm(code):
    return 1.0 / (1 / 360.0 + code * (1 / 120.0 - 1 / 360.0) / 63)


def tables():
    vref = [round(119_000 + 2_111 * code) for code in range(64)]

    # ZQ node halves: RZQ 240 ohm, open, shorted
    zq_pu = [round(VDD_UV * RZQ / (RZQ + pullup_ohm(code)) / 2) for code in range(128)]
    zq_pu += [VDD_UV // 2] * 128
    zq_pu += [0] * 128
    zq_pd = [round(VDD_UV * pulldown_ohm(pd) / (pullup_ohm(pu) + pulldown_ohm(pd)) / 2)
             for pu in range(128) for pd in range(64)]

    # Trim: about 1.5 mV a step, slightly compressive
    trim = []
    for pattern in range(64):
        signed = pattern - 64 if pattern >= 32 else pattern
        trim.append(round(1_500 * signed - 4 * signed * abs(signed)))

    # Sampler trims: 0.6 mV a signed step from +0.32 mV, the falling sampler 20 uV lower
    sampler = [320 - 20 * side + 600 * (pattern - 32 if pattern >= 16 else pattern)
               for side in range(2) for pattern in range(32)]

    # Sampler decision instant: 1.2 ps a code, 3 ps of duty-cycle split
    sample = [400_000 + 1_200 * code + 3_000 * sampler - 2_000 * inv
              for inv in range(2) for sampler in range(2) for code in range(128)]

    # Duty trim: the falling sampler 1.2 ps earlier a code about code 0,
    # saturating towards 30 ps at the ends, and the rising one moved by 4 %
    # of that through the keepers
    falling = [-DUTY_REACH_FS * np.tanh(1_200 * code / DUTY_REACH_FS) for code in range(-64, 64)]
    duty = [round(0.04 * shift) for shift in falling] + [round(shift) for shift in falling]

    # Eye windows: 80 ps wide at 170 mV, closing over 60 mV either side
    skew = [4_000 * bit - 14_000 for bit in range(8)]
    window = []
    for bit in range(8):
        for level in range(181):
            fraction = 1.0 - ((level - 70) / 60.0) ** 2
            width = 80_000 * fraction
            centre = 240_000 + skew[bit]
            if width <= 0:
                window += [1, 0]
            else:
                window += [round(centre - width / 2), round(centre + width / 2)]

    return {
        "meta": [VDD_UV, UI_FS, VCAL_UV, ZQ_REF_UV],
        "vref_uv": vref,
        "zq_pu_node_uv": zq_pu,
        "zq_pd_node_uv": zq_pd,
        "trim_shift_uv": trim,
        "sampler_shift_uv": sampler,
        "sample_time_fs": sample,
        "eye_window_fs": window,
        "duty_shift_fs": duty,
        "bit_skew_fs": skew,
    }


def main():
    for name, values in tables().items():
        text = "\n".join(str(int(value)) for value in np.asarray(values).ravel()) + "\n"
        (FOLDER / f"{name}.mem").write_text(text)


if __name__ == "__main__":
    main()
