# =============================================================================
# legs.py : driver segment impedance against ZQ code
# =============================================================================

import argparse
import shlex
import sys
from pathlib import Path

from argent_dq import spice

PU_BITS = 7
PD_BITS = 6
SEGMENTS = 6
TARGET_OHM = 240.0

# Limits per segment from the R6 finding: six segments at 36 ohm or less with
# full code on the slow side, 44 ohm or more with the base alone on the fast side.
FULL_MAX_OHM = 216.0
BASE_MIN_OHM = 264.0
PU_SPAN_MIN = 8.0
PD_SPAN_MIN = 3.0

# Stack nodes between two off transistors leak too little at -40 C for the
# operating point to converge, so every node gets 1 Gohm to ground (under 1 nA,
# against milliamperes at the pad).
SHUNT = ".option rshunt=1e9"

CHECK_CODE = {PU_BITS: 0b1010101, PD_BITS: 0b101010}
CHECK_TOLERANCE = 1e-3


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def _bus(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def _deck(header_text, netlist_text, vdd, codes_pu, codes_pd):
    half = vdd / 2
    lines = ["* drv_leg impedance against code, pad held at VDDQ/2", header_text, netlist_text,
             SHUNT,
             f"Xpre din oe odt {_bus('pu', PU_BITS)} {_bus('pd', PD_BITS)} "
             f"{_bus('pug', 8)} {_bus('pdg', 7)} vdd 0 predrv",
             f"Xleg {_bus('pug', 8)} {_bus('pdg', 7)} pad vdd 0 drv_leg",
             f"Vdd vdd 0 {vdd}",
             f"Voe oe 0 {vdd}",
             "Vodt odt 0 0",
             "Vdin din 0 0",
             f"Vpad pad 0 {half}"]
    lines += [f"Vpu{bit} pu[{bit}] 0 0" for bit in range(PU_BITS)]
    lines += [f"Vpd{bit} pd[{bit}] 0 0" for bit in range(PD_BITS)]

    steps = [f"alter vdin dc={vdd}"]
    for code in codes_pu:
        steps += [f"alter vpu{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(PU_BITS)]
        steps += ["op", f"let ipu_{code} = abs(i(vpad))", f"print ipu_{code}"]
    steps += ["alter vdin dc=0"]
    for code in codes_pd:
        steps += [f"alter vpd{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(PD_BITS)]
        steps += ["op", f"let ipd_{code} = abs(i(vpad))", f"print ipd_{code}"]
    return "\n".join(lines) + "\n" + spice.control(steps) + ".end\n"


def _basis(bits):
    return [0] + [1 << bit for bit in range(bits)] + [CHECK_CODE[bits], (1 << bits) - 1]


def _compose(currents, bits, code):
    off = currents[0]
    return off + sum(currents[1 << bit] - off for bit in range(bits) if code >> bit & 1)


def leg_impedance(header_text, netlist_text, folder, codes_pu, codes_pd, name="legs"):
    """Pull-up and pull-down ohms of one segment and of six, for every code given.

    With the pad on an ideal source the fingers share no free node, so the pad
    current of a code is the code 0 current plus the added current of each
    finger it turns on.  The deck solves code 0, every single finger, a mixed
    code and full code on transistors, and the mixed and full codes must agree
    with the sum to CHECK_TOLERANCE, or the table is refused.

    Returns {"pu": {code: ohm}, "pd": {...}, "pu_six": {...}, "pd_six": {...}}.
    """
    codes_pu = [int(code) for code in codes_pu]
    codes_pd = [int(code) for code in codes_pd]
    for code in codes_pu:
        if not 0 <= code < 1 << PU_BITS:
            raise ValueError(f"pull-up code {code} out of range")
    for code in codes_pd:
        if not 0 <= code < 1 << PD_BITS:
            raise ValueError(f"pull-down code {code} out of range")

    vdd = spice.corner_value(header_text, "vdd")
    basis_pu, basis_pd = _basis(PU_BITS), _basis(PD_BITS)
    log = spice.run(_deck(header_text, netlist_text, vdd, basis_pu, basis_pd), folder, name,
                    timeout=600)
    found = spice.measures(log, [f"ipu_{code}" for code in basis_pu]
                           + [f"ipd_{code}" for code in basis_pd])

    result = {"pu": {}, "pd": {}, "pu_six": {}, "pd_six": {}}
    for leg, bits, basis, codes in (("pu", PU_BITS, basis_pu, codes_pu),
                                    ("pd", PD_BITS, basis_pd, codes_pd)):
        currents = {code: found[f"i{leg}_{code}"] for code in basis}
        if min(currents.values()) <= 0:
            raise spice.SpiceError(f"{leg}: no pad current in {folder}")
        for code in basis[-2:]:
            error = abs(_compose(currents, bits, code) / currents[code] - 1)
            if error > CHECK_TOLERANCE:
                raise spice.SpiceError(f"{leg} code {code}: finger sum off by {error:.2%}")
        for code in codes:
            ohm = vdd / 2 / _compose(currents, bits, code)
            result[leg][code] = ohm
            result[f"{leg}_six"][code] = ohm / SEGMENTS
    return result


def nearest_code(table, target=TARGET_OHM):
    """Code whose ohms lie closest to target; ties go to the lower code."""
    if not table:
        raise ValueError("empty impedance table")
    return min(sorted(table), key=lambda code: abs(table[code] - target))


# -----------------------------------------------------------------------------
# R6 record
# -----------------------------------------------------------------------------

def _span_record(folder, work, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.cells_netlist(["predrv", "drv_leg"])
    full = {"pu": (1 << PU_BITS) - 1, "pd": (1 << PD_BITS) - 1}

    tables = {}
    for corner in spice.corners():
        tables[corner] = leg_impedance(spice.header(corner), netlist, Path(work) / corner,
                                       range(1 << PU_BITS), range(1 << PD_BITS))

    rows = {}
    for corner, table in tables.items():
        row = {}
        for leg in ("pu", "pd"):
            ohms = table[leg]
            code = nearest_code(ohms)
            row[leg] = {"full": ohms[full[leg]], "base": ohms[0],
                        "span": ohms[0] / ohms[full[leg]], "code": code, "ohm": ohms[code]}
        rows[corner] = row

    def worst(leg, key, pick):
        return pick(row[leg][key] for row in rows.values())

    checks = [
        ("pull-up full code, ss_cold", rows["ss_cold"]["pu"]["full"], "<=", FULL_MAX_OHM),
        ("pull-up base alone, ff_hot", rows["ff_hot"]["pu"]["base"], ">=", BASE_MIN_OHM),
        ("pull-up full code, worst corner", worst("pu", "full", max), "<=", FULL_MAX_OHM),
        ("pull-up base alone, worst corner", worst("pu", "base", min), ">=", BASE_MIN_OHM),
        ("pull-up span, smallest", worst("pu", "span", min), ">=", PU_SPAN_MIN),
        ("pull-down full code, worst corner", worst("pd", "full", max), "<=", FULL_MAX_OHM),
        ("pull-down base alone, worst corner", worst("pd", "base", min), ">=", BASE_MIN_OHM),
        ("pull-down span, smallest", worst("pd", "span", min), ">=", PD_SPAN_MIN),
    ]

    text = ["One segment (predrv and drv_leg) at DC with the pad held at VDDQ/2.",
            "Ohms are per segment, and six segments give a sixth of each figure.",
            "Span is base ohms over full-code ohms. Code is the one nearest 240 ohm.", ""]
    text.append(f"{'corner':<8} {'leg':<3} {'full':>7} {'base':>7} {'span':>6} {'code':>5} {'ohm':>7}")
    for corner, row in rows.items():
        for leg in ("pu", "pd"):
            r = row[leg]
            text.append(f"{corner:<8} {leg:<3} {r['full']:7.1f} {r['base']:7.1f} {r['span']:6.2f} "
                        f"{r['code']:5d} {r['ohm']:7.1f}")
    text.append("")
    failed = 0
    for label, value, sense, limit in checks:
        good = value <= limit if sense == "<=" else value >= limit
        failed += not good
        text.append(f"{label:<36} {value:7.1f}  {sense} {limit:5.1f}  {'pass' if good else 'FAIL'}")
    text += ["", f"R6 {'PASS' if not failed else 'FAIL'}"]
    (folder / "result.txt").write_text("\n".join(text) + "\n")

    for corner, table in tables.items():
        csv = ["leg,code,segment_ohm,six_ohm"]
        for leg in ("pu", "pd"):
            csv += [f"{leg},{code},{ohm:.3f},{table[leg + '_six'][code]:.3f}"
                    for code, ohm in sorted(table[leg].items())]
        (folder / f"codes_{corner}.csv").write_text("\n".join(csv) + "\n")

    (folder / "command.txt").write_text(command + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver segment impedance against code")
    parser.add_argument("--r6", metavar="FOLDER", help="record the code span check into FOLDER")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=str(spice.ROOT / "build/legs"),
                        help="folder for decks and logs")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    if args.r6:
        command = " ".join(["python3 -m argent_dq.legs"] + [shlex.quote(arg) for arg in argv])
        return 1 if _span_record(args.r6, args.work, command) else 0

    table = leg_impedance(spice.header(args.corner), spice.cells_netlist(["predrv", "drv_leg"]),
                          Path(args.work) / args.corner, range(1 << PU_BITS),
                          range(1 << PD_BITS))
    for leg in ("pu", "pd"):
        code = nearest_code(table[leg])
        print(f"{args.corner} {leg} code {code}: {table[leg][code]:.1f} ohm a segment, "
              f"{table[leg + '_six'][code]:.2f} ohm for six")
    return 0


if __name__ == "__main__":
    sys.exit(main())
