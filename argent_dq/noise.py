# =============================================================================
# noise.py : rx_comp input-referred noise from a .noise run
# =============================================================================

import re
from pathlib import Path

import numpy as np

from argent_dq import deck, legs, spice
from argent_dq.spice import SpiceError

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

BAND         = (1e6, 100e9)     # Hz, integration band of the output noise
POINTS       = 20               # per decade
PAD_OHM      = 20.0             # DRAM driver and ODT in parallel, 40 ohm each
TOTAL_AGREE  = 0.05             # relative, own integral against ngspice's total
BIAS_AGREE   = 0.1e-3           # V, pad bias against Vref at the operating point
SPECTRUM     = "spectrum.txt"

# The pad's bias follows Vref through a filter far below the band, so the DAC's
# own noise reaches inn alone and is not cancelled as common mode. The resistor
# stays small against rshunt's 1 Gohm, which would otherwise divide the bias.
QUIET_OHM    = 1e3
QUIET_FARAD  = 1.0


class NoiseError(SpiceError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def noise_deck(header_text, netlist_text, vref_code, trim_code, wave):
    """rx_comp between the pad and vref_dac, with both samplers on its outputs.

    The rising sampler is held in evaluation and the falling one in reset, as
    one of each stands while the comparator drives them in a read.
    """
    if re.search(r"\bklu\b", header_text + netlist_text, re.I):
        raise NoiseError("the header or netlist selects KLU, which breaks .noise")
    vdd = spice.corner_value(header_text, "vdd")
    ports = deck.subckt_ports(netlist_text)
    # The operating point needs rshunt at ss_cold, as the pad decks do; its 1 Gohm
    # adds no noise that counts beside the comparator's own.
    body = ["* rx_comp noise with its samplers and vref_dac", header_text, netlist_text,
            legs.SHUNT, f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]

    # Vref DAC at the trained code
    dac = {"vref": "vref", "vcal": "vcal", "vddq": "vdd", "vss": "vss"}
    dac.update(deck.bus("code", 6, int(vref_code)))
    body.append(deck.instance("dac", "vref_dac", ports, dac))

    # Pad at Vref through the read's termination
    body += [f"Rquiet vref quiet {QUIET_OHM:g}", f"Cquiet quiet vss {QUIET_FARAD:g}",
             "Ebias bias vss quiet vss 1", "Vpad pad_src bias DC 0 AC 1",
             f"Rpad pad_src inp {PAD_OHM:g}"]

    comp = {"inp": "inp", "inn": "vref", "vcal": "vcal", "cal": "vss", "outp": "outp",
            "outn": "outn", "vdd": "vdd", "vss": "vss"}
    comp.update(deck.bus("trim", 6, int(trim_code)))
    body.append(deck.instance("comp", "rx_comp", ports, comp))
    body += ["Cw_outp outp vss {cwire}", "Cw_outn outn vss {cwire}"]

    # Samplers, any trim port at code 0
    for name, clock in (("rise", "vdd"), ("fall", "vss")):
        nets = {"inp": "outp", "inn": "outn", "clk": clock, "q": f"{name}_q", "qb": f"{name}_qb",
                "vdd": "vdd", "vss": "vss"}
        nets.update({port: "vss" for port in ports.get("sampler", []) if port.startswith("trim[")})
        body.append(deck.instance(name, "sampler", ports, nets))

    low, high = BAND
    steps = ["op", "let bias_error = v(inp) - v(vref)", "print bias_error",
             f"noise v(outp,outn) vpad dec {POINTS} {low:g} {high:g}",
             "setplot noise1",
             f"wrdata {Path(wave).resolve()} onoise_spectrum inoise_spectrum",
             "setplot noise2", "print onoise_total inoise_total"]
    return "\n".join(body) + "\n" + spice.control(steps) + ".end\n"


# -----------------------------------------------------------------------------
# Spectrum and integration
# -----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency, output and input-referred densities (V/rtHz) from wrdata."""
    path = Path(path)
    if not path.exists() or not path.read_text().strip():
        raise NoiseError(f"no noise spectrum {path}")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise NoiseError(f"garbled noise spectrum {path}: {exc}") from exc
    if raw.ndim != 2 or raw.shape[1] != 4 or raw.shape[0] < 3 or not np.all(np.isfinite(raw)):
        raise NoiseError(f"garbled noise spectrum {path}: shape {raw.shape}")
    freq = raw[:, 0]
    if not np.array_equal(freq, raw[:, 2]) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"garbled noise spectrum {path}: frequencies do not rise together")
    output, referred = raw[:, 1], raw[:, 3]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError(f"garbled noise spectrum {path}: a density is not positive")
    return freq, output, referred


def integrated_rms(freq, density, band=BAND):
    """rms of a density in V/rtHz over the band, trapezoids in log frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if freq.shape != density.shape or freq.size < 2:
        raise NoiseError("a noise density needs one value a frequency and two points")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise NoiseError(f"spectrum {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover "
                         f"{low:.3g} to {high:.3g} Hz")
    inside = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    log_freq = np.log(freq[inside])
    power = density[inside] ** 2 * freq[inside]
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(log_freq))))


def referred_noise(freq, output, referred, band=BAND):
    """Output rms over the band and that rms referred to the input by the gain at the
    band's low edge, where the comparator is flat."""
    out_rms = integrated_rms(freq, output, band)
    gain = float(output[0] / referred[0])
    if not np.isfinite(gain) or gain <= 0:
        raise NoiseError(f"noise gain {gain} at {freq[0]:.3g} Hz")
    return {"output_rms": out_rms, "gain": gain, "input_rms": out_rms / gain}


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def comparator_noise(header_text, netlist_text, folder, vref_code, trim_code=0):
    """Input-referred rms noise of rx_comp at one corner and Vref code."""
    folder = Path(folder)
    wave = folder / SPECTRUM
    wave.unlink(missing_ok=True)
    log = spice.run(noise_deck(header_text, netlist_text, vref_code, trim_code, wave), folder,
                    "noise", timeout=600)
    totals = spice.measures(log, ["bias_error", "onoise_total"])
    if abs(totals["bias_error"]) > BIAS_AGREE:
        raise NoiseError(f"the pad sits {totals['bias_error'] * 1e3:.3f} mV from Vref")
    result = referred_noise(*read_spectrum(wave))
    if abs(result["output_rms"] - totals["onoise_total"]) > TOTAL_AGREE * totals["onoise_total"]:
        raise NoiseError(f"integrated output noise {result['output_rms']:.4g} V against "
                         f"ngspice's total {totals['onoise_total']:.4g} V")
    result.update({"band": BAND, "vref_code": int(vref_code), "trim_code": int(trim_code)})
    return result
