#!/usr/bin/env python3
# ==============================================================================
# equation_one.py: phi_F of the extracted word from the charge balance
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isearchsizer import benches, cells, kit, rom, tables, wiring  # noqa: E402
from isearchsizer.devices import Condition, Inverter  # noqa: E402
from isearchsizer.detector import SumNode, phi_f  # noqa: E402

# ------------------------------------------------------------------------------
# Net levels in reset and in evaluation (fractions of VDD)
# ------------------------------------------------------------------------------
QUIET = {"vdd": (1, 1), "vss": (0, 0), "eval": (1, 1), "evalb": (0, 0), "rst": (1, 0),
         "lat": (0, 1), "latb": (1, 0), "match": (0, 0), "xd_n1": (0, 0), "xd_p1": (1, 1),
         "untied_substrate": (0, 0), "0": (0, 0)}
CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def mim_on_sum(netlist):
    """[(other net, w um, l um)] of every cap_cmim with a plate on SUM in an extracted netlist."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim" and "sum" in (words[1].lower(), words[2].lower()):
            other = words[2].lower() if words[1].lower() == "sum" else words[1].lower()
            size = dict(re.findall(r"(\w+)=([\d.eE+-]+)u", line))
            found.append((other, float(size["w"]), float(size["l"])))
    if not found:
        raise ValueError(f"{netlist}: no cap_cmim on SUM")
    return found


def capacitors_at(netlist, cap):
    """({other net: farads} on SUM but MID, farads to MID), cap_cmim at the cap corner and wiring as extracted."""
    found = wiring.sum_capacitors(netlist)
    miller = found.pop("mid", 0.0)
    for net, width, length in mim_on_sum(netlist):
        found[net] = found.get(net, 0.0) + kit.mim_ff(width, length, cap) * 1e-15
    return found, miller


def levels(word, key, vdd):
    """Plate voltage in reset and in evaluation for each net that SUM couples to."""
    found = {net: (before * vdd, after * vdd) for net, (before, after) in QUIET.items()}
    for bit, (bl, blb) in enumerate(rom.bitlines(key)):
        found[f"bl{bit}"] = (0.0, vdd * bl)
        found[f"blb{bit}"] = (0.0, vdd * blb)
    found["xl"] = (0.0, vdd)
    return found


def phi(capacitors, miller, plates, loaded, size, condition):
    """phi_F by the charge balance (equations 1 and 4) with the characterised gate, switch and MID."""
    unknown = sorted(set(capacitors) - set(plates))
    if unknown:
        raise ValueError(f"no level for nets {unknown}")
    couplings = [(value, plates[net][1] - plates[net][0]) for net, value in capacitors.items()]
    node = SumNode(condition.vdd, couplings, loaded.gates[condition, size], loaded.switches[condition],
                   loaded.injected[condition], miller, loaded.mids[condition, size])
    return phi_f(node)


def simulated(log, index):
    match = re.search(rf"^sum_lat_{index}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if not match:
        raise ValueError(f"{log}: no sum_lat_{index}")
    return float(match[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="phi_F of the extracted word by the charge balance, against ngspice.")
    parser.add_argument("--netlist", default="build/signoff/carom/netlists/carom_word8.spice")
    parser.add_argument("--runs", default="build/signoff/carom/spec/word")
    parser.add_argument("--rom", default="tests/cases/word8.rom")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)

    word = rom.read_rom(args.rom).words[0]
    sizing = cells.read_sizing(len(word))["inverter"]
    size = Inverter(sizing["wn_um"], round(sizing["wp_um"] / sizing["wn_um"], 6), sizing["l_um"])
    loaded = tables.load()
    searches = benches.word_searches(word)
    match = next(search for search in searches if search.dh == 0)
    miss = next(search for search in searches if search.dh == 1)

    print(f"{'corner':<8}{'quantity':<12}{'balance':>10}{'ngspice':>10}{'difference':>12}")
    for mos, cap in CORNERS.items():
        capacitors, miller = capacitors_at(args.netlist, cap)
        condition = Condition(mos, args.vdd, 27)
        log = Path(args.runs) / mos / "run.log"
        for name, search in (("phi_F(0)", match), ("phi_F(1)", miss)):
            value = phi(capacitors, miller, levels(word, search.key, args.vdd), loaded, size, condition)
            measured = simulated(log, search.index)
            print(f"{mos:<8}{name:<12}{value:>8.4f} V{measured:>8.4f} V{1000 * (value - measured):>9.1f} mV")

    mim = sum(kit.mim_ff(width, length) for _, width, length in mim_on_sum(args.netlist)) * 1e-15
    wires = sum(wiring.sum_capacitors(args.netlist).values())
    print(f"linear capacitance on SUM at typ {(wires + mim) * 1e15:.1f} fF: cap_cmim {mim * 1e15:.1f} fF, "
          f"wiring {wires * 1e15:.1f} fF")

    # non-MIM share at tt, with the gate and switch as Q(V)/V at phi_F(0)
    typical = Condition("tt", args.vdd, 27)
    level = simulated(Path(args.runs) / "tt" / "run.log", match.index)
    gate = loaded.gates[typical, size](level) / level
    switch = loaded.switches[typical](level) / level
    share = (wires + gate + switch) / (wires + gate + switch + mim)
    print(f"non-MIM share at tt: {100 * share:.0f} % (gate {gate * 1e15:.1f} fF, switch {switch * 1e15:.2f} fF "
          f"at {level:.3f} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
