#!/usr/bin/env python3
# =============================================================================
# channel.py : DQ channel loss, pulse and crosstalk check
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from argent_dq import channel, spice  # noqa: E402

NETLIST = ROOT / "build/channel/dq_channel.spice"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/channel/bench")
    try:
        network = channel.channel()
        model_loss = channel.loss_db(network)
        loss = channel.spice_loss_db(NETLIST, folder / "ac")

        reference_time, reference_wave = channel.reference_pulse(network)
        time, wave = channel.spice_pulse(NETLIST, folder / "through")
        error = channel.pulse_error_pct(time, wave, reference_time, reference_wave)

        reference_time, reference_near, reference_far = channel.reference_crosstalk(network)
        time, near, far = channel.spice_crosstalk(NETLIST, folder / "crosstalk")
        next_error = channel.pulse_error_pct(time, near, reference_time, reference_near)
        fext_error = channel.pulse_error_pct(time, far, reference_time, reference_far)

        figures = channel.crosstalk(network)
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"channel bench failed: {exc}", file=sys.stderr)
        return 1

    # Figures
    print(f"netlist: {NETLIST}")
    print(f"pulse peak: {1e3 * reference_wave.max():.1f} mV from the S-parameters, "
          f"{1e3 * wave.max():.1f} mV from SPICE")
    print(f"NEXT pulse peak, n1 driven: {1e3 * abs(reference_near).max():.2f} mV from the "
          f"S-parameters, {1e3 * abs(near).max():.2f} mV from SPICE")
    print(f"FEXT pulse peak, n1 driven: {1e3 * abs(reference_far).max():.2f} mV from the "
          f"S-parameters, {1e3 * abs(far).max():.2f} mV from SPICE")
    print(f"NEXT at 4 GHz, one neighbour: {figures['next_4ghz_db']:.1f} dB")
    print(f"FEXT at 4 GHz, one neighbour: {figures['fext_4ghz_db']:.1f} dB")
    print(f"NEXT peak for a 0.35 V step: {figures['next_one_mv']:.1f} mV from one neighbour, "
          f"{figures['next_both_mv']:.1f} mV from both")
    print(f"FEXT peak for a 0.35 V step: {figures['fext_one_mv']:.1f} mV from one neighbour, "
          f"{figures['fext_both_mv']:.1f} mV from both")
    print(f"loss_4ghz_db = {loss:.3f}")
    print(f"model_loss_4ghz_db = {model_loss:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"next_pulse_error_pct = {next_error:.3f}")
    print(f"fext_pulse_error_pct = {fext_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
