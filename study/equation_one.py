#!/usr/bin/env python3
# ==============================================================================
# equation_one.py: phi_F of the extracted word from equation (1)
# ==============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isearchsizer import benches, kit, rom  # noqa: E402

# ------------------------------------------------------------------------------
# Net levels in reset and in evaluation (fractions of VDD)
# ------------------------------------------------------------------------------
QUIET = {"vdd": (1, 1), "vss": (0, 0), "eval": (1, 1), "evalb": (0, 0), "rst": (1, 0),
         "lat": (0, 1), "latb": (1, 0), "match": (0, 0), "mid": (1, 1), "xd_n1": (0, 0), "xd_p1": (1, 1),
         "untied_substrate": (0, 0), "0": (0, 0)}


def sum_capacitors(netlist):
    """{other net: farads} of every capacitor on SUM in an extracted netlist."""
    found, mim = {}, 0.0
    for number, line in enumerate(Path(netlist).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        nets = [word.lower() for word in words[1:3]]
        if "sum" not in nets:
            continue
        other = nets[1] if nets[0] == "sum" else nets[0]
        if words[0][0] in "Cc":
            value = float(words[3])
        elif len(words) > 3 and words[3] == "cap_cmim":
            size = dict(re.findall(r"(\w+)=([\d.eE+-]+)u", line))
            value = kit.mim_ff(float(size["w"]), float(size["l"])) * 1e-15
            mim += value
        else:
            continue
        if other == "sum":
            raise ValueError(f"{netlist}:{number}: capacitor from SUM to itself")
        found[other] = found.get(other, 0.0) + value
    if not found:
        raise ValueError(f"{netlist}: no capacitor on SUM")
    return found, mim


def gate_charge(table):
    """Q_g(V) of the enabled inverter and switch, in coulombs, from the first-cut table."""
    rows = [row for row in csv.reader(line for line in Path(table).read_text().splitlines() if not line.startswith("#"))]
    header, points = rows[0], rows[1:]
    volts = [0.0] + [float(row[header.index("sum_v")]) for row in points]
    charge = [0.0] + [float(row[header.index("q_g_fc")]) * 1e-15 for row in points]

    def at(v):
        if not 0 <= v <= volts[-1]:
            raise ValueError(f"{v:.3f} V is outside the gate-charge table")
        for index in range(1, len(volts)):
            if v <= volts[index]:
                share = (v - volts[index - 1]) / (volts[index] - volts[index - 1])
                return charge[index - 1] + share * (charge[index] - charge[index - 1])
    return at


def levels(word, key, vdd):
    """Plate voltage in reset and in evaluation for each net that SUM couples to."""
    found = {net: (before * vdd, after * vdd) for net, (before, after) in QUIET.items()}
    for bit, (bl, blb) in enumerate(rom.bitlines(key)):
        found[f"bl{bit}"] = (0.0, vdd * bl)
        found[f"blb{bit}"] = (0.0, vdd * blb)
    found["xl"] = (0.0, vdd)
    return found


def phi(capacitors, plates, charge):
    """phi_F by equation (1), C_R,eff holding the gate's Q_g(phi)/phi; solved by bisection."""
    unknown = sorted(set(capacitors) - set(plates))
    if unknown:
        raise ValueError(f"no level for nets {unknown}")
    lifted = sum(value * (plates[net][1] - plates[net][0]) for net, value in capacitors.items())
    linear = sum(capacitors.values())
    low, high = 1e-4, 0.69
    for _ in range(60):
        middle = (low + high) / 2
        residue = linear * middle + charge(middle) - lifted
        low, high = (middle, high) if residue < 0 else (low, middle)
    return (low + high) / 2


def simulated(log, index):
    match = re.search(rf"^sum_lat_{index}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if not match:
        raise ValueError(f"{log}: no sum_lat_{index}")
    return float(match[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/signoff/carom/netlists/carom_word8.spice")
    parser.add_argument("--log", default="build/signoff/carom/spec/word/tt/run.log")
    parser.add_argument("--charge", default="data/first_cut_charge.csv")
    parser.add_argument("--rom", default="tests/cases/word8.rom")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)

    word = rom.read_rom(args.rom).words[0]
    capacitors, mim = sum_capacitors(args.netlist)
    charge = gate_charge(args.charge)
    searches = benches.word_searches(word)
    match = next(search for search in searches if search.dh == 0)
    miss = next(search for search in searches if search.dh == 1)
    print(f"{'quantity':<12}{'equation (1)':>14}{'ngspice':>10}{'difference':>12}")
    for name, search in (("phi_F(0)", match), ("phi_F(1)", miss)):
        value = phi(capacitors, levels(word, search.key, args.vdd), charge)
        measured = simulated(args.log, search.index)
        print(f"{name:<12}{value:>12.4f} V{measured:>8.4f} V{1000 * (value - measured):>9.1f} mV")
    total = sum(capacitors.values())
    print(f"linear capacitance on SUM {total * 1e15:.1f} fF: cap_cmim {mim * 1e15:.1f} fF, wiring {(total - mim) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
