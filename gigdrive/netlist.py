import argparse
import io
import os
import sys
import tempfile
from collections import namedtuple
from decimal import Decimal
from pathlib import Path

from gigdrive import sizes as sizes_file
from gigdrive import spice
from gigdrive.sizes import SizesError
from gigdrive.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_FILE = ROOT / "cells" / "driver.spice"

Subckt = namedtuple("Subckt", "name ports devices")
Device = namedtuple("Device", "name model nets params")
Netlist = namedtuple("Netlist", "ports rows")

DRIVER_PORTS = ("VCC", "VSS", "RFIN", "RFOUT", "EN")
REFERENCE_PORTS = ("VCC", "VSS", "ENI", "ENB", "IREF")

# Hdl21 writes every field of the ihp-hdl21 parameter classes. The design
# sets neither of these, so they are dropped when they hold the kit default.
HDL21_DEFAULTS = {"m": "1", "Ny": "1"}


class NetlistError(Exception):
    pass


def bipolar(name, model, nets, entry):
    # repeated instances, never m=
    return [
        Device(f"{name}_{index + 1}", model, nets, (("Nx", entry["nx"], ""),))
        for index in range(entry["instances"])
    ]


def plate(name, model, nets, entry):
    return Device(name, model, nets, (("w", entry["w"], "u"), ("l", entry["l"], "u")))


def gate(name, model, nets, entry):
    return Device(name, model, nets, (("w", entry["w"], "u"), ("l", entry["l"], "u"), ("ng", entry["ng"], "")))


def reference_cell(sizes):
    devices = bipolar("q_diode", "npn13G2", ("VBE", "VBE", "VSS", "VSS"), sizes["q_diode"])
    devices += bipolar("q_ptat", "npn13G2", ("PG", "VBE", "EMB", "VSS"), sizes["q_ptat"])

    # ptat resistor as a chain of equal rsil segments
    segments = sizes["r_ptat"]["segments"]
    chain = ["EMB"] + [f"EMB_{index}" for index in range(1, segments)] + ["VSS"]
    for index in range(segments):
        devices.append(plate(f"r_ptat_{index + 1}", "rsil", (chain[index], chain[index + 1], "VSS"), sizes["r_ptat"]))

    devices += [
        gate("m_source", "sg13_lv_pmos", ("VBE", "PG", "VCC", "VCC"), sizes["m_source"]),
        gate("m_diode", "sg13_lv_pmos", ("PG", "PG", "VCC", "VCC"), sizes["m_diode"]),
        gate("m_mirror", "sg13_lv_pmos", ("IREF", "PG", "VCC", "VCC"), sizes["m_mirror"]),
        gate("m_sense_source", "sg13_lv_pmos", ("SENSE", "PG", "VCC", "VCC"), sizes["m_sense_source"]),
        gate("m_sense_diode", "sg13_lv_nmos", ("SENSE", "SENSE", "VSS", "VSS"), sizes["m_sense_diode"]),
        gate("m_sense", "sg13_lv_nmos", ("START", "SENSE", "VSS", "VSS"), sizes["m_sense"]),
        gate("m_pullup", "sg13_lv_pmos", ("START", "ENB", "VCC", "VCC"), sizes["m_pullup"]),
        gate("m_clear", "sg13_lv_nmos", ("START", "ENB", "VSS", "VSS"), sizes["m_clear"]),
        gate("m_start", "sg13_lv_nmos", ("PG", "START", "VSS", "VSS"), sizes["m_start"]),
        gate("m_reference_off", "sg13_lv_pmos", ("PG", "ENI", "VCC", "VCC"), sizes["m_reference_off"]),
        gate("m_vbe_off", "sg13_lv_nmos", ("VBE", "ENB", "VSS", "VSS"), sizes["m_vbe_off"]),
    ]
    return Subckt("driver_reference", REFERENCE_PORTS, devices)


def input_stage(sizes):
    # The pull-down is a stack of minimal 0.13 um devices, so that EN at 0.3 VCC
    # draws almost nothing at fast_hot, and the long pull-up bounds what it draws.
    stack = sizes["m_input_stack"]
    chain = ["EN_INPUT"] + [f"EN_STACK_{index}" for index in range(1, stack["devices"])] + ["VSS"]
    devices = [gate("m_input_p", "sg13_lv_pmos", ("EN_INPUT", "EN", "VCC", "VCC"), sizes["m_input_p"])]
    for index in range(stack["devices"]):
        size = {"w": stack["w"], "l": stack["l"], "ng": 1}
        devices.append(gate(f"m_input_stack_{index + 1}", "sg13_lv_nmos", (chain[index], "EN", chain[index + 1], "VSS"), size))

    # restored enable, true and inverted, for every switch
    devices += [
        gate("m_enable_p", "sg13_lv_pmos", ("ENI", "EN_INPUT", "VCC", "VCC"), sizes["m_enable_p"]),
        gate("m_enable_n", "sg13_lv_nmos", ("ENI", "EN_INPUT", "VSS", "VSS"), sizes["m_enable_n"]),
        gate("m_inverter_p", "sg13_lv_pmos", ("ENB", "ENI", "VCC", "VCC"), sizes["m_inverter_p"]),
        gate("m_inverter_n", "sg13_lv_nmos", ("ENB", "ENI", "VSS", "VSS"), sizes["m_inverter_n"]),
    ]
    return devices


def driver_cell(sizes):
    devices = bipolar("q1", "npn13G2", ("RFOUT", "QB", "VSS", "VSS"), sizes["q1"])
    devices += bipolar("q_ref", "npn13G2", ("REF", "QREF", "VSS", "VSS"), sizes["q_ref"])

    # the kit allows at most 5625 um2 in one MIM, so the feedback capacitor is repeated
    devices += [
        plate(f"c_feedback_{index + 1}", "cap_cmim", ("FB", "BASE"), sizes["c_feedback"])
        for index in range(sizes["c_feedback"]["instances"])
    ]
    devices += [
        plate("r_series", "rppd", ("BASE", "QB", "VSS"), sizes["r_series"]),
        plate("c_in", "cap_cmim", ("RFIN", "BASE"), sizes["c_in"]),

        # input port loss below the band, where c_in cuts the base off
        plate("r_input_shunt", "rppd", ("RFIN", "VSS", "VSS"), sizes["r_input_shunt"]),

        plate("r_feedback", "rppd", ("RFOUT", "FB", "VSS"), sizes["r_feedback"]),
        plate("r_ballast", "rppd", ("REF", "BASE", "VSS"), sizes["r_ballast"]),
        plate("r_ref_base", "rppd", ("REF", "QREF", "VSS"), sizes["r_ref_base"]),
        plate("c_ref", "cap_cmim", ("REF", "VSS"), sizes["c_ref"]),
        Device("reference", "driver_reference", ("VCC", "VSS", "ENI", "ENB", "REF"), ()),
        gate("m_base_off", "sg13_lv_nmos", ("BASE", "ENB", "VSS", "VSS"), sizes["m_base_off"]),
    ]
    devices += input_stage(sizes)
    return Subckt("driver", DRIVER_PORTS, devices)


def cells(sizes):
    return [reference_cell(sizes), driver_cell(sizes)]


def number_text(number):
    text = repr(number) if isinstance(number, float) else str(number)
    return text[:-2] if text.endswith(".0") else text


def header(source):
    source = Path(source).resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    return f"* generated by gigdrive.netlist from {shown.as_posix()}, not to be edited by hand\n"


def plain_text(subckts, source):
    lines = [header(source).rstrip("\n")]
    for subckt in subckts:
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        for device in subckt.devices:
            params = [f"{key}={number_text(number)}{unit}" for key, number, unit in device.params]
            lines.append(" ".join([f"x{device.name}", *device.nets, device.model, *params]))
        lines.append(f".ends {subckt.name}")
        lines.append("")
    return "\n".join(lines[:-1]) + "\n"


def hdl21_missing():
    try:
        import hdl21  # noqa: F401
        import ihp_hdl21  # noqa: F401
    except Exception as error:
        return f"{type(error).__name__}: {error}"
    return None


def hdl21_modules(subckts):
    import hdl21 as h
    from ihp_hdl21 import pdk_data
    from ihp_hdl21.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, NPN13G2, RPPD, RSIL

    kit = {
        "npn13G2": (NPN13G2, pdk_data.IhpHbtParams),
        "rppd": (RPPD, pdk_data.IhpResParams),
        "rsil": (RSIL, pdk_data.IhpResParams),
        "cap_cmim": (CAP_CMIM, pdk_data.IhpCapParams),
        "sg13_lv_nmos": (LV_NMOS, pdk_data.IhpMosParams),
        "sg13_lv_pmos": (LV_PMOS, pdk_data.IhpMosParams),
    }

    def value(number, unit):
        if unit == "u":
            return h.Prefixed(number=Decimal(number_text(number)), prefix=h.Prefix.MICRO)
        return number

    modules = {}
    for subckt in subckts:
        module = h.Module(name=subckt.name)
        for port in subckt.ports:
            module.add(h.Port(name=port))
        for device in subckt.devices:
            for net in device.nets:
                if net not in subckt.ports and net not in module.signals:
                    module.add(h.Signal(name=net))
        nets = {**module.ports, **module.signals}

        # Hdl21 puts x before every subckt instance name, so the names go in without it
        for device in subckt.devices:
            if device.model in modules:
                target = modules[device.model]
                pins = [port.name for port in target.ports.values()]
            else:
                external, params = kit[device.model]
                target = external(params(**{key: value(number, unit) for key, number, unit in device.params}))
                pins = [port.name for port in external.port_list]
            connections = {pin: nets[net] for pin, net in zip(pins, device.nets, strict=True)}
            module.add(target(**connections), name=device.name)
        modules[subckt.name] = module
    return modules[subckts[-1].name]


def hdl21_text(subckts, source):
    import hdl21 as h

    stream = io.StringIO()
    h.netlist(hdl21_modules(subckts), stream, fmt="spice")
    lines = stream.getvalue().splitlines()

    # vlsirtools opens with its own three comment lines
    start = next(index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT"))
    body = []
    for line in lines[start:]:
        if line.startswith("+") and "=" in line:
            line = drop_defaults(line)
            if line is None:
                continue
        body.append(line)
    return header(source) + "\n" + "\n".join(body).rstrip("\n") + "\n"


def drop_defaults(line):
    # unquoted values, as in a plain SPICE netlist
    kept = []
    for token in line[1:].split():
        key, _, text = token.partition("=")
        text = text.strip("'")
        if key in HDL21_DEFAULTS:
            if text != HDL21_DEFAULTS[key]:
                raise NetlistError(f"Hdl21 wrote {key}={text}, where only the kit default {HDL21_DEFAULTS[key]} is allowed")
            continue
        kept.append(f"{key}={text}")
    return "+ " + " ".join(kept) if kept else None


def parse(text):
    try:
        read = spice.netlist(text)
    except SpiceError as error:
        raise NetlistError(str(error)) from None
    ports = {}
    rows = set()
    for subckt in read.subcircuits.values():
        if subckt.others:
            raise NetlistError(unexpected(subckt.others[0]))
        ports[subckt.name] = subckt.ports
        for device in subckt.instances:
            try:
                sizes = tuple(sorted((key, spice.number(value.strip("'"))) for key, value in device.params))
            except SpiceError as error:
                raise NetlistError(f"line {device.line}: {error}") from None
            rows.add((subckt.name, device.name, device.model, device.nets, sizes))
    if read.top:
        raise NetlistError(unexpected(read.top[0]))
    return Netlist(ports, rows)


def unexpected(card):
    return f"line {card.line}: unexpected {' '.join(card.words)!r}"


def expected(subckts):
    ports = {subckt.name: subckt.ports for subckt in subckts}
    rows = set()
    for subckt in subckts:
        for device in subckt.devices:
            sizes = tuple(sorted((key, float(f"{number * (1e-6 if unit == 'u' else 1.0):.12g}")) for key, number, unit in device.params))
            rows.add((subckt.name, f"x{device.name}", device.model, device.nets, sizes))
    return Netlist(ports, rows)


def render(sizes_path, plain=False):
    subckts = cells(sizes_file.load(sizes_path))
    if not plain:
        missing = hdl21_missing()
        if missing:
            print(f"netlist: hdl21 cannot be imported ({missing}), the plain SPICE writer is used", file=sys.stderr)
            plain = True
    if plain:
        return plain_text(subckts, sizes_path)

    # the Hdl21 netlist must hold the device table exactly
    text = hdl21_text(subckts, sizes_path)
    written, meant = parse(text), expected(subckts)
    if written.ports != meant.ports:
        raise NetlistError(f"Hdl21 wrote the subckt ports {written.ports}, not {meant.ports}")
    if written.rows != meant.rows:
        first = sorted(written.rows ^ meant.rows)[0]
        raise NetlistError(f"Hdl21 netlist differs from the device table at {first}")
    return text


def write(output, text):
    output = Path(output)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{output.name}.", dir=output.parent)
    try:
        with os.fdopen(descriptor, "w") as stream:
            stream.write(text)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gigdrive.netlist")
    parser.add_argument("--plain", action="store_true", help="use the plain SPICE writer even where Hdl21 imports")
    parser.add_argument("--output", default=OUTPUT_FILE, type=Path, help="netlist to write (default cells/driver.spice)")
    parser.add_argument("--sizes", default=sizes_file.SIZES_FILE, type=Path, help="sizes to read (default design/driver.toml)")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output, render(arguments.sizes, plain=arguments.plain))
    except (SizesError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"netlist: cannot write {arguments.output} ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
