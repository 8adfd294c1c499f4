import argparse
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

HBT_MODELS = {"npn13g2": "qnpn13g2"}
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
PASSIVE_MODELS = {"rppd", "rsil", "rhigh", "cap_cmim"}
HBT_PARAMETERS = ("ic", "ib")
MOS_PARAMETERS = ("ids", "vgs", "vds", "vth", "vdss")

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
    "xm_inverter_p": "off",
    "xm_inverter_n": "triode",
    "xm_base_off": "off",
}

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


def flatten(subcircuits, top, top_nets, path):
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
            devices += flatten(subcircuits, instance.model, nets, where)
        elif instance.model in HBT_MODELS:
            devices.append(Device(where, "hbt", instance.model, dict(zip(("c", "b", "e", "bn"), nets))))
        elif instance.model in MOS_MODELS:
            devices.append(Device(where, "mos", instance.model, dict(zip(("d", "g", "s", "b"), nets))))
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


def read_corners(paths):
    corners = {}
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
        for entry in data.get("corner", []):
            try:
                corner = Corner(
                    entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ"),
                )
            except KeyError as error:
                raise OppointError(f"{path}: corner {entry.get('name', '?')} lacks {error.args[0]}") from None
            corners[corner.name] = corner

    for path in paths:
        read(path)
    return corners


def deck(corner, vdd, circuit, netlist, devices):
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
        "op",
        "print -i(vdd)",
        "print i(vchoke)",
    ]
    nets = sorted({net for device in devices for net in device.nets.values() if net != "0"})
    lines += [f"print v({net})" for net in nets]
    for device in devices:
        parameters = HBT_PARAMETERS if device.kind == "hbt" else MOS_PARAMETERS
        lines += [f"print {device.probe(parameter)}" for parameter in parameters]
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
    if ic <= 0 or vbe <= 0:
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


def intended(local):
    for name in (local, base_name(local)):
        if name in INTENT:
            return INTENT[name]
    raise OppointError(f"{local} has no intended region in gigdrive.oppoint.INTENT")


def judge(devices, values):
    rows = []
    for device in devices:
        local = device.path.split(".", 1)[1]
        intent = intended(local)

        def voltage(net):
            return 0.0 if net == "0" else values[f"v({net})"]

        if device.kind == "hbt":
            ic = values[device.probe("ic")]
            ib = values[device.probe("ib")]
            vbe = voltage(device.nets["b"]) - voltage(device.nets["e"])
            vce = voltage(device.nets["c"]) - voltage(device.nets["e"])
            region = hbt_region(vbe, vce, ic, device.nets["c"] == device.nets["b"])
            rows.append(dict(device=local, kind="hbt", nets=device.nets, intent=intent, region=region, ic=ic, ib=ib, vbe=vbe, vce=vce))
        else:
            names = {parameter: values[device.probe(parameter)] for parameter in MOS_PARAMETERS}
            region = mos_region(names["vgs"], names["vds"], names["vth"], names["vdss"])
            rows.append(dict(device=local, kind="mos", nets=device.nets, model=device.model, intent=intent, region=region, **names))
    return rows


def run(corner, vdd, folder):
    netlist = NETLIST
    circuit = bench_circuit(BENCH.read_text(), ROOT)
    nodes, model = dut_nets(circuit)
    devices = flatten(parse_netlist(netlist.read_text()), model, nodes, "xdut")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OppointError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner, vdd, circuit, netlist, devices))

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise OppointError(f"cannot start ngspice: {error.strerror}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise OppointError(f"ngspice failed at {corner.name}; see {folder / 'run.log'}")

    names = ["-i(vdd)", "i(vchoke)"]
    names += sorted({f"v({net})" for device in devices for net in device.nets.values() if net != "0"})
    for device in devices:
        parameters = HBT_PARAMETERS if device.kind == "hbt" else MOS_PARAMETERS
        names += [device.probe(parameter) for parameter in parameters]
    values = parse_output(result.stdout, names)
    return values["-i(vdd)"], values["i(vchoke)"], judge(devices, values)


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


def tables(title, icc, iq1, rows):
    rows = parallel(rows)
    held = lambda row: "yes" if row["region"] == row["intent"] else "**no**"
    lines = [
        f"### {title}",
        "",
        f"VCC current {icc * 1e3:.4f} mA, of which {iq1 * 1e3:.4f} mA enters Q1 through the choke.",
        "",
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
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gigdrive.oppoint")
    parser.add_argument("corners", nargs="+", metavar="CORNER")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--config", action="append", type=Path, help="signoff configuration naming the corners")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "bench" / "oppoint")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.config or CONFIGS)
        sections = []
        missed = 0
        for name in arguments.corners:
            if name not in corners:
                raise OppointError(f"no corner {name}")
            corner = corners[name]
            vdd = corner.vdd if arguments.vdd is None else arguments.vdd
            icc, iq1, rows = run(corner, vdd, arguments.runs / name)
            title = f"{name}: MOS {corner.process}, HBT {corner.hbt}, RES {corner.res}, CAP {corner.cap}, {vdd:g} V, {corner.temp:g} °C"
            sections.append(tables(title, icc, iq1, rows))
            missed += sum(row["region"] != row["intent"] for row in rows)
    except OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 2
    print("\n\n".join(sections))
    if missed:
        print(f"\n{missed} device(s) outside the intended region", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
