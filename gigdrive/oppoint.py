import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gigdrive import files, spice
from gigdrive.files import FileError
from gigdrive.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "driver.spice"
BENCH = ROOT / "benches" / "dc.sp"
CONFIG = ROOT / "signoff" / "driver.toml"

# an HBT that is not diode-connected needs this much collector-emitter voltage
VCE_MIN = 0.3

# an HBT with less than this across its base-emitter junction is taken as off; at fast_hot
# an npn13G2 emitter carries about 4 nA at 0.4 V, against microamperes in the bias branches
VBE_ON = 0.4

HBT_MODELS = {"npn13g2": "qnpn13g2"}
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
PASSIVE_MODELS = RESISTOR_MODELS | {"cap_cmim"}
HBT_PARAMETERS = ("ic", "ib")
MOS_PARAMETERS = ("ids", "vgs", "vds", "vth", "vdss")
MOS_CURRENTS = {"d": "ide", "g": "ige", "s": "ise", "b": "ibe"}
PARAMETERS = {"hbt": HBT_PARAMETERS, "mos": MOS_PARAMETERS, "resistor": ()}
SUPPLY_PARAMETERS = {"hbt": (), "mos": tuple(MOS_CURRENTS.values()), "resistor": ("r_dc",)}
TERMINAL_NAMES = {
    "hbt": {"c": "collector", "b": "base", "e": "emitter", "bn": "substrate"},
    "mos": {"d": "drain", "g": "gate", "s": "source", "b": "bulk"},
    "resistor": {"1": "first end", "2": "second end", "bn": "body"},
}

# intended region with EN high, by instance path below the driver; repeated
# instances carry a suffix _1, _2 and so on, which the patterns allow
INTENT = {
    "xq1": "forward active",
    "xq_ref": "forward active",
    "xreference.xq_diode": "diode",
    "xreference.xq_ptat": "forward active",
    "xreference.xm_source": "saturation",
    "xreference.xm_diode": "saturation",
    "xreference.xm_mirror": "saturation",
    "xreference.xm_sense_source": "saturation",
    "xreference.xm_sense_diode": "saturation",
    "xreference.xm_sense": "triode",
    "xreference.xm_pullup": "saturation",
    "xreference.xm_clear": "off",
    "xreference.xm_start": "off",
    "xreference.xm_reference_off": "off",
    "xreference.xm_vbe_off": "off",
    "xm_input_p": "off",
    "xm_input_stack": "triode",
    "xm_enable_p": "triode",
    "xm_enable_n": "off",
    "xm_inverter_p": "off",
    "xm_inverter_n": "triode",
    "xm_base_off": "off",
}

# intended region with EN low; a switch that EN low turns on sits in triode
DISABLED_INTENT = {
    "xq1": "off",
    "xq_ref": "off",
    "xreference.xq_diode": "off",
    "xreference.xq_ptat": "off",
    "xreference.xm_source": "off",
    "xreference.xm_diode": "off",
    "xreference.xm_mirror": "off",
    "xreference.xm_sense_source": "off",
    "xreference.xm_sense_diode": "off",
    "xreference.xm_sense": "off",
    "xreference.xm_pullup": "off",
    "xreference.xm_clear": "triode",
    "xreference.xm_start": "off",
    "xreference.xm_reference_off": "triode",
    "xreference.xm_vbe_off": "triode",
    "xm_input_p": "triode",
    "xm_input_stack": "off",
    "xm_enable_p": "off",
    "xm_enable_n": "triode",
    "xm_inverter_p": "triode",
    "xm_inverter_n": "off",
    "xm_base_off": "triode",
}

# leakage budget at fast_hot, in A
GROUNDED_BASE = "HBTs with grounded base"
HELD_OFF = "Switches and gates held off"
INPUT_STAGE = "EN input stage"
OTHER_PATHS = "Every other path"
BUDGETS = {GROUNDED_BASE: 0.1e-6, HELD_OFF: 0.2e-6, INPUT_STAGE: 0.2e-6, OTHER_PATHS: 0.5e-6}

# budget heading of each device that draws from VCC or RFOUT with EN low. The input stage's
# pull-up is on and passes the leakage of the nMOS stack. The ENB inverter's pMOS is on and
# passes the leakage of its nMOS and of the gates on ENB, all held off.
# xm_reference_off is on and passes what the reference draws from PG, the collectors of
# q_ptat, whose base xm_vbe_off holds at VSS. A resistor on either net counts as another path.
BRANCHES = {
    "xq1": GROUNDED_BASE,
    "xreference.xm_source": HELD_OFF,
    "xreference.xm_diode": HELD_OFF,
    "xreference.xm_mirror": HELD_OFF,
    "xreference.xm_sense_source": HELD_OFF,
    "xreference.xm_pullup": HELD_OFF,
    "xm_input_p": INPUT_STAGE,
    "xm_enable_p": HELD_OFF,
    "xm_inverter_p": HELD_OFF,
    "xreference.xm_reference_off": OTHER_PATHS,
}

# the sum of the shares against the dc bench's figure, relative
SUM_TOLERANCE = 0.01

LEAKAGE_FIGURE = "dc.ileak_ua"
FIGURES = ROOT / "build" / "signoff" / "driver.sim.dc" / "spec" / "values.csv"
FIGURE_COLUMNS = ("row", "where", "value", "unit", "netlist")
UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}
SUPPLY_PORT = "vcc"
CHOKE_PORT = "rfout"
ENABLE_SOURCE = "ven"

# what signoff hands to the command of a bench
RUN_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
CORNER_VARIABLES = {
    "name": "SIGNOFF_CORNER",
    "process": "SIGNOFF_PROCESS",
    "hbt": "SIGNOFF_HBT",
    "res": "SIGNOFF_RES",
    "cap": "SIGNOFF_CAP",
    "vdd": "SIGNOFF_VDD",
    "temp": "SIGNOFF_TEMP",
}

RECORD = "oppoint.json"
TABLES = "oppoint.md"
GENERATOR = "gigdrive.oppoint"

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# record shapes, checked field by field when the report reads them back
NETS = "nets"
ROW = "row"
HEADING = "heading"
CORNER_FIELDS = {"name": str, "process": str, "hbt": str, "res": str, "cap": str, "vdd": float, "temp": float, "swept": bool}
ROW_FIELDS = {
    "hbt": {"device": str, "kind": str, "nets": NETS, "intent": str, "region": str, "ic": float, "ib": float, "vbe": float, "vce": float},
    "mos": {
        "device": str, "kind": str, "nets": NETS, "model": str, "intent": str, "region": str,
        "ids": float, "vgs": float, "vds": float, "vth": float, "vdss": float,
    },
}
BRANCH_FIELDS = {"device": str, "pin": str, "terminals": str, "heading": HEADING, "current": float}
RECORD_FIELDS = {
    "generated_by": str,
    "corner": CORNER_FIELDS,
    "enabled": {"icc": float, "iq1": float, "rows": [ROW]},
    "disabled": {"ileak": float, "branches": [BRANCH_FIELDS], "rows": [ROW]},
}


class OppointError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"oppoint: {message}", file=sys.stderr)
        sys.exit(2)


@dataclass
class Device:
    path: str
    kind: str
    model: str
    nets: dict

    def probe(self, parameter):
        if self.kind == "resistor":
            return f"@n.{self.path}.nr1[{parameter}]"
        prefix = "q" if self.kind == "hbt" else "n"
        internal = HBT_MODELS.get(self.model) or MOS_MODELS[self.model]
        return f"@{prefix}.{self.path}.{internal}[{parameter}]"


def read_text(path):
    try:
        return spice.read_text(path)
    except SpiceError as error:
        raise OppointError(str(error)) from None


def read_netlist(path):
    try:
        netlist = spice.netlist(read_text(path).lower(), path)
    except SpiceError as error:
        raise OppointError(str(error)) from None
    for card in netlist.top:
        if not card.words[0].startswith("."):
            raise OppointError(f"{spice.place(path, card.line)}: {card.words[0]} stands outside a subcircuit")
    return netlist


def flatten(netlist, top, top_nets, path, source, resistors=False):
    if top not in netlist.subcircuits:
        raise OppointError(f"{source}: no subcircuit {top}")
    subcircuit = netlist.subcircuits[top]
    if len(top_nets) != len(subcircuit.ports):
        raise OppointError(f"{source}: {path} has {len(top_nets)} nodes for the {len(subcircuit.ports)} ports of {top}")
    names = dict(zip(subcircuit.ports, top_nets))

    def net(name):
        if name in names:
            return names[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    for card in subcircuit.others:
        if not card.words[0].startswith("."):
            raise OppointError(
                f"{spice.place(source, card.line)}: primitive {card.words[0]} in {top} where a kit device was expected;"
                " the region tables need the schematic (signoff sim --schematic)"
            )

    devices = []
    for instance in subcircuit.instances:
        nets = [net(node) for node in instance.nets]
        where = f"{path}.{instance.name}"
        if instance.model in netlist.subcircuits:
            devices += flatten(netlist, instance.model, nets, where, source, resistors)
        elif instance.model in HBT_MODELS:
            devices.append(Device(where, "hbt", instance.model, dict(zip(("c", "b", "e", "bn"), nets))))
        elif instance.model in MOS_MODELS:
            devices.append(Device(where, "mos", instance.model, dict(zip(("d", "g", "s", "b"), nets))))
        elif instance.model in RESISTOR_MODELS and resistors:
            devices.append(Device(where, "resistor", instance.model, dict(zip(("1", "2", "bn"), nets))))
        elif instance.model not in PASSIVE_MODELS:
            raise OppointError(f"{spice.place(source, instance.line)}: {where} has the unknown model {instance.model}")
    return devices


def bench_circuit(text, root, source):
    lines = text.splitlines()[1:]
    circuit = []
    inside_control = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside_control = True
        elif word.startswith(".endc"):
            inside_control = False
        elif not inside_control and word != ".end":
            circuit.append(line.replace("$ROOT", str(root)))
    if inside_control:
        raise OppointError(f"{source}: .control without .endc")
    return "\n".join(circuit)


def dut_nets(circuit, source, name="xdut"):
    try:
        cards = spice.cards(circuit)
    except SpiceError as error:
        raise OppointError(f"{source}: {error}") from None
    for card in cards:
        words = [word.lower() for word in card.words]
        if words[0] == name:
            return words[1:-1], words[-1]
    raise OppointError(f"{source}: no instance {name}")


def supply_nets(ports, nodes, source):
    pins = dict(zip(ports, nodes))
    for port in (SUPPLY_PORT, CHOKE_PORT):
        if port not in pins:
            raise OppointError(f"{source}: the block has no port {port.upper()}")
    return pins[SUPPLY_PORT], pins[CHOKE_PORT]


def printed(devices, supplies=()):
    names = ["-i(vdd)", "i(vchoke)"]
    names += sorted({f"v({net})" for device in devices for net in device.nets.values() if net != "0"})
    for device in devices:
        names += [device.probe(parameter) for parameter in PARAMETERS[device.kind]]
        if set(device.nets.values()) & set(supplies):
            names += [device.probe(parameter) for parameter in SUPPLY_PARAMETERS[device.kind]]
    return list(dict.fromkeys(names))


def deck(title, header, netlist, circuit, devices, supplies=(), disabled=False):
    lines = [title, f".include {header}", f".include {netlist}", circuit, ".control", "option numdgt=7"]
    if disabled:
        lines.append(f"alter {ENABLE_SOURCE} dc = 0")
    lines.append("op")
    lines += [f"print {name}" for name in printed(devices, supplies)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_output(text, names):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip().lower()] = value.strip()
    result = {}
    for name in names:
        if name not in values:
            raise OppointError(f"ngspice printed no value for {name}")
        if not NUMBER.fullmatch(values[name]):
            raise OppointError(f"{name} reads {values[name]!r}, not a number")
        result[name] = float(values[name])
    return result


def hbt_region(vbe, vce, ic, diode_connected):
    if ic <= 0 or vbe < VBE_ON:
        return "off"
    if diode_connected:
        return "diode"
    return "forward active" if vce > VCE_MIN else "saturation"


def mos_region(vgs, vds, vth, vdsat):
    if vgs < vth:
        return "off"
    return "saturation" if vds > max(vgs - vth, vdsat) else "triode"


def base_name(local):
    return re.sub(r"_\d+$", "", local)


def local_name(device):
    return device.path.split(".", 1)[1]


def intended(local, intent=INTENT):
    for name in (local, base_name(local)):
        if name in intent:
            return intent[name]
    table = "DISABLED_INTENT" if intent is DISABLED_INTENT else "INTENT"
    raise OppointError(
        f"{local} has no intended region in gigdrive.oppoint.{table}; the extracted netlist renumbers its devices,"
        " so the region tables need the schematic (signoff sim --schematic)"
    )


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


def judge(devices, values, intent=INTENT):
    rows = []
    for device in devices:
        local = local_name(device)
        target = intended(local, intent)

        if device.kind == "hbt":
            ic = values[device.probe("ic")]
            ib = values[device.probe("ib")]
            vbe = voltage(values, device.nets["b"]) - voltage(values, device.nets["e"])
            vce = voltage(values, device.nets["c"]) - voltage(values, device.nets["e"])
            region = hbt_region(vbe, vce, ic, device.nets["c"] == device.nets["b"])
            rows.append(dict(device=local, kind="hbt", nets=device.nets, intent=target, region=region, ic=ic, ib=ib, vbe=vbe, vce=vce))
        else:
            names = {parameter: values[device.probe(parameter)] for parameter in MOS_PARAMETERS}
            region = mos_region(names["vgs"], names["vds"], names["vth"], names["vdss"])
            rows.append(dict(device=local, kind="mos", nets=device.nets, model=device.model, intent=target, region=region, **names))
    return rows


def heading(local, kind):
    if kind == "resistor":
        return OTHER_PATHS
    for name in (local, base_name(local)):
        if name in BRANCHES:
            return BRANCHES[name]
    raise OppointError(f"{local} draws from the supply with EN low and has no heading in gigdrive.oppoint.BRANCHES")


def inflow(device, values, net):
    if device.kind == "resistor":
        current = (voltage(values, device.nets["1"]) - voltage(values, device.nets["2"])) / values[device.probe("r_dc")]
        return current * ((device.nets["1"] == net) - (device.nets["2"] == net))

    # PSP reports a pMOS's terminal currents as those of the n-type device, so their sign is turned
    sign = -1 if device.model.endswith("pmos") else 1
    return sign * sum(values[device.probe(MOS_CURRENTS[terminal])] for terminal, node in device.nets.items() if node == net)


def span(names):
    return names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"


def shares(devices, values, supply, choke):
    rows = []
    collectors = []
    for device in devices:
        local = local_name(device)
        for net, pin in ((supply, "VCC"), (choke, "RFOUT")):
            terminals = [terminal for terminal, node in device.nets.items() if node == net]
            if not terminals:
                continue
            if net == choke and device.kind == "hbt" and terminals == ["c"]:
                collectors.append(local)
                continue
            names = ", ".join(TERMINAL_NAMES[device.kind][terminal] for terminal in terminals)
            if device.kind == "hbt":
                raise OppointError(f"{local} has its {names} on {pin}; an HBT's leakage is measured only at collectors on RFOUT, through the choke")
            rows.append(dict(device=local, pin=pin, terminals=f"{names} on {pin}", heading=heading(local, device.kind), current=inflow(device, values, net)))

    # ngspice's VBIC terminal currents do not add up to zero with EN low (Q1's collector reads 1.4 pA
    # where the choke carries 10.8 pA per instance at fast_hot), so the collectors take the choke
    # current less what the other devices on RFOUT draw
    groups = sorted({base_name(local) for local in collectors})
    if len(groups) > 1:
        raise OppointError(f"collectors of {' and '.join(groups)} share RFOUT, and the choke current cannot be split between them")
    if collectors:
        current = values["i(vchoke)"] - sum(row["current"] for row in rows if row["pin"] == "RFOUT")
        rows.append(dict(device=span(collectors), pin="RFOUT", terminals="collectors on RFOUT, through the choke", heading=heading(collectors[0], "hbt"), current=current))

    merged = {}
    for row in rows:
        key = (base_name(row["device"]), row["terminals"])
        if key in merged:
            merged[key]["members"].append(row["device"])
            merged[key]["current"] += row["current"]
        else:
            merged[key] = dict(row, members=[row["device"]])
    rows = [dict(row, device=span(row.pop("members"))) for row in merged.values()]
    return sorted(rows, key=lambda row: list(BUDGETS).index(row["heading"]))


def budgets(rows):
    totals = dict.fromkeys(BUDGETS, 0.0)
    for row in rows:
        totals[row["heading"]] += row["current"]
    return [(name, totals[name], limit, totals[name] <= limit) for name, limit in BUDGETS.items()]


def matches(total, bench):
    return abs(total - bench) <= SUM_TOLERANCE * abs(bench)


def parallel(rows):
    groups = []
    for row in rows:
        for group in groups:
            first = group[0]
            if base_name(first["device"]) == base_name(row["device"]) and first["nets"] == row["nets"] and first.get("model") == row.get("model"):
                group.append(row)
                break
        else:
            groups.append([row])

    merged = []
    for group in groups:
        row = dict(group[0])
        if len(group) > 1:
            row["device"] = f"{group[0]['device']} to {group[-1]['device']}"
            for current in ("ic", "ib", "ids"):
                if current in row:
                    row[current] = sum(member[current] for member in group)
            regions = {member["region"] for member in group}
            row["region"] = regions.pop() if len(regions) == 1 else "mixed"
        merged.append(row)
    return merged


def region_tables(rows):
    rows = parallel(rows)
    held = lambda row: "yes" if row["region"] == row["intent"] else "**no**"
    lines = [
        "| HBT | Intended | Ic (uA) | Ib (uA) | Vbe (V) | Vce (V) | Region | Holds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["kind"] == "hbt":
            lines.append(
                f"| {row['device']} | {row['intent']} | {row['ic'] * 1e6:.2f} | {row['ib'] * 1e6:.4f} | "
                f"{row['vbe']:.3f} | {row['vce']:.3f} | {row['region']} | {held(row)} |"
            )
    lines += [
        "",
        "| MOS | Type | Intended | Id (uA) | Vgs (V) | Vds (V) | Vth (V) | Vdsat (V) | Vds - max(Vgs - Vth, Vdsat) (V) | Region | Holds |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["kind"] == "mos":
            margin = row["vds"] - max(row["vgs"] - row["vth"], row["vdss"])
            kind = "p" if row["model"].endswith("pmos") else "n"
            lines.append(
                f"| {row['device']} | {kind} | {row['intent']} | {abs(row['ids']) * 1e6:.4g} | {row['vgs']:.3f} | "
                f"{row['vds']:.3f} | {row['vth']:.3f} | {row['vdss']:.3f} | {margin:+.3f} | {row['region']} | {held(row)} |"
            )
    return lines


def title(corner):
    return (
        f"{corner['name']}: MOS {corner['process']}, HBT {corner['hbt']}, RES {corner['res']}, CAP {corner['cap']}, "
        f"{corner['vdd']:g} V, {corner['temp']:g} °C"
    )


def tables(record):
    enabled = record["enabled"]
    lines = [
        f"### {title(record['corner'])}",
        "",
        f"VCC current {enabled['icc'] * 1e3:.4f} mA, of which {enabled['iq1'] * 1e3:.4f} mA enters Q1 through the choke.",
        "",
    ]
    return "\n".join(lines + region_tables(enabled["rows"]))


def leakage_tables(record, bench=None):
    disabled = record["disabled"]
    branches = disabled["branches"]
    total = sum(row["current"] for row in branches)
    opening = f"The operating point draws {disabled['ileak'] * 1e6:.6f} uA from the supply, and the shares add up to {total * 1e6:.6f} uA."
    if bench is not None:
        deviation = total / bench - 1 if bench else float("inf")
        verdict = "within" if matches(total, bench) else "**outside**"
        opening += f" The dc bench reads {bench * 1e6:.6f} uA ({LEAKAGE_FIGURE}), and the shares are {deviation:+.2%} from it, {verdict} {SUM_TOLERANCE:.0%}."
    lines = [
        f"### {title(record['corner'])}, EN low",
        "",
        opening,
        "",
        "| Branch | Terminals | Budget heading | Current (nA) | Share |",
        "|---|---|---|---|---|",
    ]
    for row in branches:
        share = f"{row['current'] / total:.1%}" if total else "-"
        lines.append(f"| {row['device']} | {row['terminals']} | {row['heading']} | {row['current'] * 1e9:.4g} | {share} |")

    lines += ["", "| Budget heading | Current (uA) | Limit (uA) | Within |", "|---|---|---|---|"]
    for name, current, limit, held in budgets(branches):
        lines.append(f"| {name} | {current * 1e6:.6f} | {limit * 1e6:g} | {'yes' if held else '**no**'} |")
    return "\n".join(lines + [""] + region_tables(disabled["rows"]))


def signoff_run(environment):
    for name in RUN_VARIABLES + tuple(CORNER_VARIABLES.values()):
        if not environment.get(name):
            raise OppointError(f"{name} is not set; the command runs as the oppoint bench of signoff")
    corner = {}
    for field, name in CORNER_VARIABLES.items():
        value = environment[name]
        if CORNER_FIELDS[field] is float:
            if not NUMBER.fullmatch(value):
                raise OppointError(f"{name} reads {value!r}, not a number")
            value = float(value)
        corner[field] = value

    # signoff names the folder after the corner alone unless --at sweeps it, as in
    # slow_cold_vdd_1.26; a folder named otherwise is taken as swept
    corner["swept"] = Path(environment["SIGNOFF_DIR"]).name != corner["name"]
    return Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), corner


def simulate(folder, name, text, names, environment):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    command = ["ngspice", "-b", path.name]
    try:
        result = subprocess.run(command, cwd=folder, env=dict(environment, OMP_NUM_THREADS="1"), capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise OppointError(f"cannot start ngspice: {error.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise OppointError(f"ngspice failed on {path}; see {log}")
    try:
        return parse_output(result.stdout, names)
    except OppointError as error:
        raise OppointError(f"{log}: {error}") from None


def operating_points(environment):
    # every input is read before anything is written
    folder, header, netlist_path, corner = signoff_run(environment)
    read_text(header)
    circuit = bench_circuit(read_text(BENCH), ROOT, BENCH)
    nodes, model = dut_nets(circuit, BENCH)
    dut_nets(circuit, BENCH, ENABLE_SOURCE)
    netlist = read_netlist(netlist_path)
    devices = flatten(netlist, model, nodes, "xdut", netlist_path, resistors=True)
    active = [device for device in devices if device.kind != "resistor"]
    for device in active:
        intended(local_name(device), INTENT)
        intended(local_name(device), DISABLED_INTENT)
    supply, choke = supply_nets(netlist.subcircuits[model].ports, nodes, netlist_path)
    if not folder.is_dir():
        raise OppointError(f"SIGNOFF_DIR {folder} is not a folder")

    try:
        label = f"operating point at {corner['name']}, {corner['vdd']:g} V"
        values = simulate(folder, "enabled", deck(f"{label}, EN high", header, netlist_path, circuit, active), printed(active), environment)
        enabled = dict(icc=values["-i(vdd)"], iq1=values["i(vchoke)"], rows=judge(active, values))

        low = deck(f"{label}, EN low", header, netlist_path, circuit, devices, (supply, choke), disabled=True)
        values = simulate(folder, "disabled", low, printed(devices, (supply, choke)), environment)
        branches = shares(devices, values, supply, choke)
        disabled = dict(ileak=values["-i(vdd)"], branches=branches, rows=judge(active, values, DISABLED_INTENT))

        record = dict(generated_by=GENERATOR, corner=corner, enabled=enabled, disabled=disabled)
        marker = f"<!-- generated by {GENERATOR} from the operating points in this folder -->"
        (folder / TABLES).write_text("\n\n".join([marker, tables(record), leakage_tables(record)]) + "\n")
        (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    except OSError as error:
        raise OppointError(f"cannot write in {folder}: {error.strerror}") from None
    return record


def figures(record):
    enabled, disabled = record["enabled"], record["disabled"]
    missed = lambda rows: sum(row["region"] != row["intent"] for row in rows)
    values = {
        "icc_ma": enabled["icc"] * 1e3,
        "iq1_ma": enabled["iq1"] * 1e3,
        "regions_missed": missed(enabled["rows"]),
        "ileak_ua": disabled["ileak"] * 1e6,
        "leakage_shares_ua": sum(row["current"] for row in disabled["branches"]) * 1e6,
        "regions_missed_disabled": missed(disabled["rows"]),
        "budgets_exceeded": sum(not held for *_, held in budgets(disabled["branches"])),
    }
    return "\n".join(f"{name} = {value:.8g}" for name, value in values.items())


class DuplicateKey(ValueError):
    pass


def unique_keys(pairs):
    table = {}
    for key, value in pairs:
        if key in table:
            raise DuplicateKey(key)
        table[key] = value
    return table


def field_name(field, key):
    return f"{field}.{key}" if field else key


def checked(value, shape, path, field=""):
    def refuse(words):
        raise OppointError(f"{path}: {field} {words}")

    if shape is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            refuse(f"= {json.dumps(value)} is not a number")
        return float(value)
    if shape is str:
        if not isinstance(value, str):
            refuse(f"= {json.dumps(value)} is not text")
        return value
    if shape is bool:
        if not isinstance(value, bool):
            refuse(f"= {json.dumps(value)} is neither true nor false")
        return value
    if shape == HEADING:
        if value not in BUDGETS:
            refuse(f"= {json.dumps(value)} is no budget heading of gigdrive.oppoint.BUDGETS")
        return value
    if shape == NETS:
        if not isinstance(value, dict) or not all(isinstance(node, str) for node in value.values()):
            refuse("is not a table of nets")
        return value
    if shape == ROW:
        kind = value.get("kind") if isinstance(value, dict) else None
        if kind not in ROW_FIELDS:
            refuse("is not the row of an hbt or a mos device")
        shape = ROW_FIELDS[kind]
    if isinstance(shape, list):
        if not isinstance(value, list):
            refuse("is not a list")
        return [checked(item, shape[0], path, f"{field}[{index}]") for index, item in enumerate(value)]

    if not isinstance(value, dict):
        refuse("is not a table")
    for key in value:
        if key not in shape:
            raise OppointError(f"{path}: unknown key {field_name(field, key)}")
    for key in shape:
        if key not in value:
            raise OppointError(f"{path}: {field_name(field, key)} is missing")
    return {key: checked(value[key], inner, path, field_name(field, key)) for key, inner in shape.items()}


def stale(path, what):
    for source in (SCHEMATIC, BENCH):
        if path.stat().st_mtime < source.stat().st_mtime:
            raise OppointError(f"{path} is older than {source.name}; run signoff sim on the {what} bench again")


def read_record(folder):
    path = Path(folder) / RECORD
    text = read_text(path)
    try:
        data = json.loads(text, object_pairs_hook=unique_keys)
    except DuplicateKey as error:
        raise OppointError(f"{path}: key {error.args[0]} is given twice") from None
    except json.JSONDecodeError as error:
        raise OppointError(f"{path}, line {error.lineno}: {error.msg}") from None
    record = checked(data, RECORD_FIELDS, path)
    if record["generated_by"] != GENERATOR:
        raise OppointError(f"{path}: generated_by = {json.dumps(record['generated_by'])}, not {GENERATOR}")
    stale(path, "oppoint")
    return record


def read_configs(paths):
    try:
        tables = files.read_configs(paths, ROOT)
    except FileError as error:
        raise OppointError(str(error)) from None
    for path, data in tables:
        specs = data.get("spec", [])
        if not isinstance(specs, list) or not all(isinstance(entry, dict) for entry in specs):
            raise OppointError(f"{path}: spec is not a list of tables")
    return tables


def leakage_rows(paths):
    rows = {
        entry.get("name")
        for path, data in read_configs(paths)
        for entry in data.get("spec", [])
        if entry.get("figure") == LEAKAGE_FIGURE and not entry.get("samples")
    }
    if not rows:
        raise OppointError(f"no specification row of {', '.join(map(str, paths))} judges {LEAKAGE_FIGURE}")
    return rows


def bench_leakage(path, corner, rows):
    path = Path(path)
    text = read_text(path)
    stale(path, "dc")

    reader = csv.reader(io.StringIO(text))
    header = next(reader, [])
    for column in FIGURE_COLUMNS:
        if column not in header:
            raise OppointError(f"{path}: the header has no column {column}")
    where = f"{corner['name']} vdd={corner['vdd']:g}" if corner["swept"] else corner["name"]
    found = []
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(header):
            raise OppointError(f"{path}, line {reader.line_num}: {len(fields)} fields where the header names {len(header)}")
        entry = dict(zip(header, fields))
        if entry["row"] in rows and entry["where"] == where:
            found.append((reader.line_num, entry))

    if not found:
        raise OppointError(f"{path} holds no {LEAKAGE_FIGURE} figure at {where}; run signoff sim on the dc bench at that corner")
    if len(found) > 1:
        raise OppointError(f"{path} holds {len(found)} {LEAKAGE_FIGURE} figures at {where}")
    line, entry = found[0]
    if entry["netlist"] != "schematic":
        raise OppointError(f"{path}, line {line}: the dc bench ran on the {entry['netlist']} netlist, not the schematic")
    if not NUMBER.fullmatch(entry["value"]) or entry["unit"] not in UNITS:
        raise OppointError(f"{path}, line {line}: {LEAKAGE_FIGURE} reads {entry['value']!r} {entry['unit']!r}")
    return float(entry["value"]) * UNITS[entry["unit"]]


def report(folders, disabled=False, figures_path=FIGURES, configs=(CONFIG,)):
    records = []
    seen = {}
    for folder in folders:
        record = read_record(folder)
        corner = record["corner"]
        key = (corner["name"], corner["vdd"], corner["temp"])
        path = Path(folder) / RECORD
        if key in seen:
            raise OppointError(f"{path}: corner.name {corner['name']} at {corner['vdd']:g} V and {corner['temp']:g} °C is that of {seen[key]} too")
        seen[key] = path
        records.append(record)
    judged = leakage_rows(configs) if disabled else set()

    sections = []
    failures = []
    for record in records:
        name = record["corner"]["name"]
        if disabled:
            bench = bench_leakage(figures_path, record["corner"], judged)
            sections.append(leakage_tables(record, bench))
            branches = record["disabled"]["branches"]
            total = sum(row["current"] for row in branches)
            if not matches(total, bench):
                failures.append(f"{name}: the shares add up to {total * 1e6:.6f} uA against {bench * 1e6:.6f} uA from the dc bench")
            for heading_name, current, limit, held in budgets(branches):
                if not held:
                    failures.append(f"{name}: {heading_name} draw {current * 1e6:.6f} uA, over the budget of {limit * 1e6:g} uA")
            rows = record["disabled"]["rows"]
        else:
            sections.append(tables(record))
            rows = record["enabled"]["rows"]

        missed = sum(row["region"] != row["intent"] for row in rows)
        if missed:
            failures.append(f"{name}: {missed} device(s) outside the intended region")
    return sections, failures


def main(argv=None, environment=None):
    parser = Parser(prog="python -m gigdrive.oppoint")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="the command of the oppoint bench, run by signoff in each corner's folder")
    reporting = commands.add_parser("report", help="print the tables of oppoint runs that signoff left")
    reporting.add_argument("folders", nargs="+", type=Path, metavar="FOLDER", help="run folder of the oppoint bench")
    reporting.add_argument("--disabled", action="store_true", help="EN low: leakage shares against the dc bench and the regions intended with EN low")
    reporting.add_argument("--figures", type=Path, default=FIGURES, help="values.csv left by signoff sim on the dc bench")
    reporting.add_argument("--config", type=Path, action="append", help="signoff configuration whose rows judge dc.ileak_ua")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            record = operating_points(os.environ if environment is None else environment)
            print(figures(record))
            return 0
        sections, failures = report(arguments.folders, arguments.disabled, arguments.figures, arguments.config or (CONFIG,))
    except OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 2
    print("\n\n".join(sections))
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
