import argparse
import csv
import io
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "driver.spice"
BENCH = ROOT / "benches" / "dc.sp"
CONFIGS = (ROOT / "signoff" / "driver.toml", ROOT / "signoff" / "driver_crossings.toml")
KIT = "ihp-sg13g2"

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
UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}
SUPPLY_PORT = "vcc"
CHOKE_PORT = "rfout"
ENABLE_SOURCE = "ven"

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class OppointError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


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


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OppointError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise OppointError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise OppointError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif current is None:
            raise OppointError(f"instance outside a subcircuit: {line!r}")
        elif words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise OppointError(f"instance with no nodes: {line!r}")
            current.instances.append(Instance(words[0], positional[:-1], positional[-1]))
        else:
            raise OppointError(f"{current.name}: primitive {words[0]} where a kit device was expected")
    if current is not None:
        raise OppointError(f".subckt {current.name} is not closed")
    return subcircuits


def flatten(subcircuits, top, top_nets, path, resistors=False):
    if top not in subcircuits:
        raise OppointError(f"no subcircuit {top}")
    subcircuit = subcircuits[top]
    if len(top_nets) != len(subcircuit.ports):
        raise OppointError(f"{path} has {len(top_nets)} nodes for the {len(subcircuit.ports)} ports of {top}")
    names = dict(zip(subcircuit.ports, top_nets))

    def net(name):
        if name in names:
            return names[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    devices = []
    for instance in subcircuit.instances:
        nets = [net(node) for node in instance.nodes]
        where = f"{path}.{instance.name}"
        if instance.model in subcircuits:
            devices += flatten(subcircuits, instance.model, nets, where, resistors)
        elif instance.model in HBT_MODELS:
            devices.append(Device(where, "hbt", instance.model, dict(zip(("c", "b", "e", "bn"), nets))))
        elif instance.model in MOS_MODELS:
            devices.append(Device(where, "mos", instance.model, dict(zip(("d", "g", "s", "b"), nets))))
        elif instance.model in RESISTOR_MODELS and resistors:
            devices.append(Device(where, "resistor", instance.model, dict(zip(("1", "2", "bn"), nets))))
        elif instance.model not in PASSIVE_MODELS:
            raise OppointError(f"{where}: unknown model {instance.model}")
    return devices


def bench_circuit(text, root):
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
        raise OppointError("bench has a .control without .endc")
    return "\n".join(circuit)


def dut_nets(circuit, name="xdut"):
    for line in logical_lines(circuit):
        words = line.lower().split()
        if words[0] == name:
            return words[1:-1], words[-1]
    raise OppointError(f"bench has no instance {name}")


def read_configs(paths):
    tables = []
    seen = set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise OppointError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise OppointError(f"{path}: {error}") from None
        if "include" in data:
            read(ROOT / data["include"])
        tables.append((path, data))

    for path in paths:
        read(path)
    return tables


def read_corners(paths):
    corners = {}
    for path, data in read_configs(paths):
        for entry in data.get("corner", []):
            try:
                corner = Corner(
                    entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ"),
                )
            except KeyError as error:
                raise OppointError(f"{path}: corner {entry.get('name', '?')} lacks {error.args[0]}") from None
            corners[corner.name] = corner
    return corners


def leakage_rows(paths):
    rows = {
        entry.get("name")
        for path, data in read_configs(paths)
        for entry in data.get("spec", [])
        if entry.get("figure") == LEAKAGE_FIGURE and not entry.get("samples")
    }
    if not rows:
        raise OppointError(f"no specification row judges {LEAKAGE_FIGURE}")
    return rows


def bench_leakage(path, corner, rows):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OppointError(f"cannot read {path}: {error.strerror}; run signoff sim on the dc bench first") from None
    for source in (NETLIST, BENCH):
        if Path(path).stat().st_mtime < source.stat().st_mtime:
            raise OppointError(f"{path} is older than {source.name}; run signoff sim on the dc bench again")

    found = [entry for entry in csv.DictReader(io.StringIO(text)) if entry.get("row") in rows and entry.get("where") == corner]
    if not found:
        raise OppointError(f"{path} holds no {LEAKAGE_FIGURE} figure at {corner}; run signoff sim on the dc bench at that corner")
    if len(found) > 1:
        raise OppointError(f"{path} holds {len(found)} {LEAKAGE_FIGURE} figures at {corner}")
    entry = found[0]
    if entry.get("netlist") != "schematic":
        raise OppointError(f"{path}: the dc bench ran on the {entry.get('netlist')} netlist, not the schematic")
    if not NUMBER.fullmatch(entry.get("value") or "") or entry.get("unit") not in UNITS:
        raise OppointError(f"{path}: {LEAKAGE_FIGURE} at {corner} reads {entry.get('value')!r} {entry.get('unit')!r}")
    return float(entry["value"]) * UNITS[entry["unit"]]


def supply_nets(ports, nodes):
    pins = dict(zip(ports, nodes))
    for port in (SUPPLY_PORT, CHOKE_PORT):
        if port not in pins:
            raise OppointError(f"the block has no port {port.upper()}")
    return pins[SUPPLY_PORT], pins[CHOKE_PORT]


def printed(devices, supplies=()):
    names = ["-i(vdd)", "i(vchoke)"]
    names += sorted({f"v({net})" for device in devices for net in device.nets.values() if net != "0"})
    for device in devices:
        names += [device.probe(parameter) for parameter in PARAMETERS[device.kind]]
        if set(device.nets.values()) & set(supplies):
            names += [device.probe(parameter) for parameter in SUPPLY_PARAMETERS[device.kind]]
    return list(dict.fromkeys(names))


def deck(corner, vdd, circuit, netlist, devices, supplies=(), disabled=False):
    models = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / "models"
    lines = [
        f"operating point at {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        f".include {netlist}",
        circuit,
        ".control",
        "option numdgt=7",
    ]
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


def intended(local, intent=INTENT):
    for name in (local, base_name(local)):
        if name in intent:
            return intent[name]
    table = "DISABLED_INTENT" if intent is DISABLED_INTENT else "INTENT"
    raise OppointError(f"{local} has no intended region in gigdrive.oppoint.{table}")


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


def judge(devices, values, intent=INTENT):
    rows = []
    for device in devices:
        local = device.path.split(".", 1)[1]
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
        local = device.path.split(".", 1)[1]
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


def simulate(corner, vdd, folder, disabled=False):
    netlist = NETLIST
    circuit = bench_circuit(BENCH.read_text(), ROOT)
    nodes, model = dut_nets(circuit)
    if disabled:
        dut_nets(circuit, ENABLE_SOURCE)
    subcircuits = parse_netlist(netlist.read_text())
    devices = flatten(subcircuits, model, nodes, "xdut", resistors=disabled)
    supplies = supply_nets(subcircuits[model].ports, nodes) if disabled else ()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OppointError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner, vdd, circuit, netlist, devices, supplies, disabled))

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise OppointError(f"cannot start ngspice: {error.strerror}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise OppointError(f"ngspice failed at {corner.name}; see {folder / 'run.log'}")

    return devices, supplies, parse_output(result.stdout, printed(devices, supplies))


def run(corner, vdd, folder):
    devices, supplies, values = simulate(corner, vdd, folder)
    return values["-i(vdd)"], values["i(vchoke)"], judge(devices, values)


def leak(corner, folder):
    devices, (supply, choke), values = simulate(corner, corner.vdd, folder, disabled=True)
    active = [device for device in devices if device.kind != "resistor"]
    return values["-i(vdd)"], shares(devices, values, supply, choke), judge(active, values, DISABLED_INTENT)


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


def tables(title, icc, iq1, rows):
    lines = [
        f"### {title}",
        "",
        f"VCC current {icc * 1e3:.4f} mA, of which {iq1 * 1e3:.4f} mA enters Q1 through the choke.",
        "",
    ]
    return "\n".join(lines + region_tables(rows))


def leakage_tables(title, ileak, bench, branches, rows):
    total = sum(row["current"] for row in branches)
    deviation = total / bench - 1 if bench else float("inf")
    verdict = "within" if matches(total, bench) else "**outside**"
    lines = [
        f"### {title}",
        "",
        f"The operating point draws {ileak * 1e6:.6f} uA from the supply. The shares add up to {total * 1e6:.6f} uA, "
        f"against {bench * 1e6:.6f} uA from the dc bench ({LEAKAGE_FIGURE}), {deviation:+.2%} and {verdict} {SUM_TOLERANCE:.0%}.",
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
    return "\n".join(lines + [""] + region_tables(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gigdrive.oppoint")
    parser.add_argument("corners", nargs="+", metavar="CORNER")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--config", action="append", type=Path, help="signoff configuration naming the corners")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "bench" / "oppoint")
    parser.add_argument("--disabled", action="store_true", help="EN low: leakage shares against the dc bench and the regions intended with EN low")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="values.csv left by signoff sim on the dc bench")
    arguments = parser.parse_args(argv)

    try:
        configs = arguments.config or CONFIGS
        corners = read_corners(configs)
        if arguments.disabled and arguments.vdd is not None:
            raise OppointError("--vdd does not apply with --disabled, as the dc bench runs at the corner's supply")
        judged = leakage_rows(configs) if arguments.disabled else set()
        sections = []
        failures = []
        for name in arguments.corners:
            if name not in corners:
                raise OppointError(f"no corner {name}")
            corner = corners[name]
            vdd = corner.vdd if arguments.vdd is None else arguments.vdd
            title = f"{name}: MOS {corner.process}, HBT {corner.hbt}, RES {corner.res}, CAP {corner.cap}, {vdd:g} V, {corner.temp:g} °C"

            if arguments.disabled:
                bench = bench_leakage(arguments.figures, name, judged)
                ileak, branches, rows = leak(corner, arguments.runs / f"{name}_disabled")
                sections.append(leakage_tables(f"{title}, EN low", ileak, bench, branches, rows))
                total = sum(row["current"] for row in branches)
                if not matches(total, bench):
                    failures.append(f"{name}: the shares add up to {total * 1e6:.6f} uA against {bench * 1e6:.6f} uA from the dc bench")
                for heading_name, current, limit, held in budgets(branches):
                    if not held:
                        failures.append(f"{name}: {heading_name} draw {current * 1e6:.6f} uA, over the budget of {limit * 1e6:g} uA")
            else:
                icc, iq1, rows = run(corner, vdd, arguments.runs / name)
                sections.append(tables(title, icc, iq1, rows))

            missed = sum(row["region"] != row["intent"] for row in rows)
            if missed:
                failures.append(f"{name}: {missed} device(s) outside the intended region")
    except OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 2
    print("\n\n".join(sections))
    if failures:
        print("\n" + "\n".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
