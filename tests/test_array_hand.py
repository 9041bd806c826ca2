# ==============================================================================
# test_array_hand.py: array energy and standby current against hand counts
# ==============================================================================
import os
import re
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest
from test_hand import LOV_N_UM, LOV_P_UM, TOX_N_M, TOX_P_M, cox_ff_per_um2

from isearchsizer import array_bench, characterise, compiler, kit

ROOT    = Path(__file__).resolve().parents[1]
RUN     = Path(os.environ.get("CAROM_RUN", ROOT / "build" / "signoff" / "carom"))
ROM8    = ROOT / "tests" / "cases" / "rom8x8.rom"
VDD     = 1.2
LOGIC   = ("carom_bldrv", "carom_xldrv", "carom_ctrl")
OFF_V   = 0.15     # |VGS| under which a device counts as off
DRAIN_V = VDD / 2  # |VDS| over which an off device counts as leaking

pytestmark = pytest.mark.extracted


def read(path, what):
    if not path.is_file():
        pytest.fail(f"{path} is missing: this test reads {what} of the last signoff run (make signoff)")
    return path.read_text()


def figure(bench, point, name):
    text = read(RUN / "spec" / bench / point / "post.log", f"the {bench} bench at {point}")
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        pytest.fail(f"the {bench} bench at {point} printed no {name}")
    return float(found[1])


def oxide_ff(device):
    kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
    tox, lov = (TOX_N_M, LOV_N_UM) if kind == "nmos" else (TOX_P_M, LOV_P_UM)
    return cox_ff_per_um2(tox) * device.params["w"] * (device.params["l"] + 2 * lov)


# ------------------------------------------------------------------------------
# Energy of the energy search
# ------------------------------------------------------------------------------
def hand_charge_fc(compiled):
    """Charge drawn in one cycle of the energy search, by part: the lines that rise (their plates at the unit
    capacitor and their extracted wire), the phase lines (the gates on them and their extracted wire), and
    every inner net of the drivers and carom_ctrl once, at its gates' oxide capacitance."""
    words, width = compiled.rom.words, compiled.rom.width
    key = array_bench.searches(words)[-1].key
    side = compiled.sizing["unit_cap"]["side_um"]
    unit = kit.mim_ff(side, side)
    lines = {}
    for bit in range(width):
        line, stored = ("BLB", "1") if key[width - 1 - bit] == "1" else ("BL", "0")
        plates = sum(word[width - 1 - bit] == stored for word in words)
        lines[f"{line}{bit}"] = plates * unit + compiled.wiring[f"{line}{bit}"]
    lines["XL"] = sum(word.count("x") for word in words) * unit + compiled.wiring["XL"]

    known = {cell.name: cell for cell in compiled.cells}
    top = compiled.cells[-1]
    gates, inner = defaultdict(float), 0.0
    for instance in top.instances:
        cell = known[instance.cell]
        for device in cell.devices:
            if device.model == "cap_cmim":
                continue
            gate = device.pins["g"]
            if gate in cell.ports:
                gates[instance.pins[gate]] += oxide_ff(device)
            elif cell.name.startswith(LOGIC):
                inner += oxide_ff(device)
    phases = {phase: gates[phase] + compiled.wiring[phase] for phase in ("RST", "PHI", "EVAL", "EVALB", "LAT", "LATB", "KEN")}
    return {"lines": sum(lines.values()) * VDD, "phases": sum(phases.values()) * VDD, "inner": inner * VDD}


def test_array_energy_against_the_charge_of_its_lines_phases_and_gates():
    compiled = compiler.compile_rom(ROM8)
    parts = hand_charge_fc(compiled)
    hand_pj = VDD * sum(parts.values()) * 1e-3 / compiled.rom.depth
    simulated_pj = figure("array", "tt", "e_word_mismatch_pj")
    print("energy a word, simulated / hand (pJ): "
          f"{simulated_pj:.4f} / {hand_pj:.4f}; hand charge (fC): " + ", ".join(f"{name} {value:.0f}" for name, value in parts.items()))
    # Oxide capacitance over the full swing bounds each gate's charge from above, while the hand count leaves
    # out junctions, crowbar and the inputs' charge; a factor of 2 either way falls outside the band.
    assert 0.7 <= simulated_pj / hand_pj <= 1.4


# ------------------------------------------------------------------------------
# Standby current
# ------------------------------------------------------------------------------
def last_point(raw_path):
    """{vector name: value at the last time point} of an ngspice ASCII raw file."""
    text = read(raw_path, "the standby run's node voltages")
    head, _, body = text.partition("\nValues:\n")
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", head.partition("\nVariables:\n")[2], re.M)
    count = int(re.search(r"No\. Points:\s+(\d+)", head)[1])
    values = body.split()
    # each point is its index, then one value a vector, time first
    per_point = len(names) + 1
    declared = int(re.search(r"No\. Variables:\s+(\d+)", head)[1])
    if count < 1 or names[:1] != ["time"] or len(names) != declared or len(values) != count * per_point:
        pytest.fail(f"{raw_path} holds {len(values)} values for {count} points of {len(names)} vectors")
    last = values[(count - 1) * per_point + 1:]
    return {name.lower(): float(value) for name, value in zip(names, last)}


def devices(netlist_text, cell):
    """(model, d, g, s, w um, l um) of each MOS device in the cell's extracted subcircuit, and its port list."""
    inside, ports, found = False, [], []
    for line in netlist_text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0].lower() == ".subckt":
            inside = parts[1] == cell
            ports = parts[2:] if inside else ports
        elif parts[0].lower() == ".ends":
            inside = False
        elif inside and len(parts) >= 6 and parts[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            width = float(re.search(r"\bw=([\d.]+)u", line)[1])
            length = float(re.search(r"\bl=([\d.]+)u", line)[1])
            found.append((parts[5], *parts[1:4], width, length))
    return ports, found


def one_device_leakage_na(tmp_path, sizes):
    """Drain current of each (model, w, l) off at VDS = VDD, tt, 27 C, from one ngspice run."""
    spiceinit = characterise.kit_environment()
    lines = ["* off-state drain current of one device", ".lib cornerMOSlv.lib mos_tt", ".temp 27", "Vdd vdd 0 1.2"]
    for index, (model, width, length) in enumerate(sizes):
        if model == "sg13_lv_nmos":
            lines += [f"Vd{index} d{index} 0 1.2", f"XM{index} d{index} 0 0 0 {model} w={width}u l={length}u ng=1"]
        else:
            lines += [f"Vd{index} d{index} 0 0", f"XM{index} d{index} vdd vdd vdd {model} w={width}u l={length}u ng=1"]
    lines += [".control", "op"] + [f"let leak{index} = abs(i(vd{index}))*1e9" for index in range(len(sizes))]
    lines += [f"print leak{index}" for index in range(len(sizes))] + [".endc", ".end"]
    job = characterise.Job(tmp_path / "leak", "\n".join(lines) + "\n", tuple(f"leak{index}" for index in range(len(sizes))))
    result = characterise.run(job, spiceinit)
    return {size: result.values[f"leak{index}"] for index, size in enumerate(sizes)}


def test_standby_current_against_the_off_devices(tmp_path):
    state = last_point(RUN / "spec" / "standby" / "tt" / array_bench.STANDBY_STATE)
    ports, found = devices(read(RUN / "spec" / "standby" / "tt" / "cells.spice", "the extracted carom_8x8"), "carom_8x8")

    def volts(net):
        if net == "VSS":
            return 0.0
        return state[f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"]

    off = defaultdict(int)
    for model, drain, gate, source, width, length in found:
        vd, vg, vs = volts(drain), volts(gate), volts(source)
        if model == "sg13_lv_pmos":
            vd, vg, vs = -vd, -vg, -vs
        low, high = (vd, vs) if vd < vs else (vs, vd)
        if vg - low < OFF_V and high - low > DRAIN_V:
            off[model, width, length] += 1
    leak = one_device_leakage_na(tmp_path, sorted(off))
    hand_na = sum(count * leak[size] for size, count in off.items())
    words = len([port for port in ports if port.startswith("MATCH")])
    simulated_na = figure("standby", "tt", "i_leak_word_na") * words
    print(f"standby current, simulated / hand: {simulated_na:.2f} / {hand_na:.2f} nA from {sum(off.values())} off devices "
          f"of {len(found)}")
    assert 1 / 3 <= simulated_na / hand_na <= 3
