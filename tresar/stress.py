"""Largest terminal-to-terminal voltage over every MOSFET of one subcircuit instance in a transient.

Each MOSFET of the cell is read from its netlist, its drain, gate and source are mapped to the nets of the
instance, and the largest |Vgs|, |Vgd| and |Vds| over the whole run is reported with the device and time.
"""

import argparse
import re
import sys

import numpy as np

from tresar.rawfile import RawError, read_raw

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
THICK_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5", re.IGNORECASE)


class StressError(Exception):
    pass


def logical_lines(text):
    merged = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and merged:
            merged[-1] += " " + stripped[1:]
        else:
            merged.append(stripped)
    return merged


def read_subckt(text, cell):
    """Ports and MOSFETs (name, drain, gate, source, thick oxide) of one .subckt."""
    ports = None
    devices = []
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == cell.lower():
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            continue
        if ports is None:
            continue
        if head.startswith(".ends"):
            break
        if head.startswith("x") and len(fields) >= 6 and MOS_MODEL.fullmatch(fields[5]):
            devices.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3].lower(),
                            bool(THICK_OXIDE.fullmatch(fields[5]))))
    if ports is None:
        raise StressError(f"no .subckt {cell} in the netlist")
    if not devices:
        raise StressError(f".subckt {cell} holds no MOSFET")
    return ports, devices


def instance_nets(deck_text, instance, cell, ports):
    for line in logical_lines(deck_text):
        fields = line.split()
        if fields[0].lower() == instance.lower() and fields[-1].lower() == cell.lower():
            nets = [f.lower() for f in fields[1:-1]]
            if len(nets) != len(ports):
                raise StressError(f"{instance} has {len(nets)} nets, {cell} {len(ports)} ports")
            return dict(zip(ports, nets))
    raise StressError(f"no instance {instance} of {cell} in the deck")


def node_voltage(vectors, name):
    if name in ("0", "gnd"):
        return 0.0
    key = f"v({name})"
    if key not in vectors:
        raise StressError(f"the raw file has no {key}")
    return vectors[key]


def worst_stress(vectors, instance, ports_to_nets, devices):
    """(volts, device, pair, time) of the largest |V| between two terminals of one device."""
    time = vectors.get("time")
    if time is None:
        raise StressError("the raw file has no time vector")

    def net(terminal):
        if terminal in ports_to_nets:
            return node_voltage(vectors, ports_to_nets[terminal])
        return node_voltage(vectors, f"{instance}.{terminal}")

    worst = (-1.0, None, None, None)
    for name, drain, gate, source, _ in devices:
        volts = {"d": net(drain), "g": net(gate), "s": net(source)}
        for pair in ("gs", "gd", "ds"):
            difference = np.abs(np.broadcast_to(volts[pair[0]] - volts[pair[1]], time.shape))
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), name, "v" + pair, float(time[index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True)
    parser.add_argument("--netlist", required=True, help="the file that holds the .subckt")
    parser.add_argument("--deck", required=True, help="the deck that instantiates it")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--figure", default="vstress_max_v", help="worst over the 1.8 V devices")
    parser.add_argument("--thick-figure", default="vstress_thick_max_v", help="worst over the 5 V devices")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            ports, devices = read_subckt(handle.read(), args.cell)
        with open(args.deck) as handle:
            mapping = instance_nets(handle.read(), args.instance, args.cell, ports)
        vectors = read_raw(args.raw)
        core = [device for device in devices if not device[4]]
        thick = [device for device in devices if device[4]]
        results = [(args.figure, worst_stress(vectors, args.instance.lower(), mapping, core))]
        if thick:
            results.append((args.thick_figure, worst_stress(vectors, args.instance.lower(), mapping, thick)))
    except (OSError, RawError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for figure, (volts, device, pair, when) in results:
        print(f"worst device for {figure}: {args.instance}.{device} {pair} at {when * 1e9:.2f} ns")
        print(f"{figure} = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
