"""Device connectivity from a run's SPICE netlist, for finding devices by their nets."""

from pathlib import Path

from rhizo.measure import MeasurementError

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MOS_TERMINALS = ("d", "g", "s", "b")
# kit poly resistors, drawn (res_high_po) or extracted (res_high_po_5p73)
RESISTOR_PREFIX = "sky130_fd_pr__res_"
# ngspice names the model instance inside the kit's MOS subcircuit after the model
SHOW_SUFFIX = ".m{model}"


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing to continue: {stripped!r}")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def read_subcircuits(text):
    """{name: (ports, instance lines)} for every .subckt in text."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {fields[1:2]} inside .subckt {current}")
            if len(fields) < 2:
                raise MeasurementError("a .subckt without a name")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a .subckt")
            current = None
        elif current is not None and fields[0].startswith("x"):
            subcircuits[current][1].append(fields)
    if current is not None:
        raise MeasurementError(f".subckt {current} has no .ends")
    return subcircuits


def kit_devices(subcircuits, name, path, nets=None):
    """Kit devices under subcircuit name, flattened, each as {path, model, nets}.

    A kit device is an instance whose model is not a subcircuit of the netlist. path is the
    instance path of name, such as xdut.xcore. A net that is a port of name is given its
    outer name from nets (the port's own name where nets is None), and inner nets carry
    their instance path."""
    if name not in subcircuits:
        raise MeasurementError(f"no .subckt {name}")
    ports, instances = subcircuits[name]
    nets = dict(zip(ports, ports)) if nets is None else nets

    def outer(net):
        return nets.get(net, f"{path}.{net}")

    found = []
    for fields in instances:
        connections = [field for field in fields[1:] if "=" not in field]
        if not connections:
            raise MeasurementError(f"instance {fields[0]} in {name} has no subcircuit")
        *terminals, model = connections
        instance = f"{path}.{fields[0]}"
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(terminals) != len(inner_ports):
                raise MeasurementError(f"{instance}: {len(terminals)} nets for {len(inner_ports)} ports of {model}")
            found += kit_devices(subcircuits, model, instance,
                                 dict(zip(inner_ports, (outer(net) for net in terminals))))
        else:
            found.append({"path": instance, "model": model, "nets": tuple(outer(net) for net in terminals)})
    return found


def transistors(subcircuits, name, path, nets=None):
    """MOS devices under subcircuit name, flattened, each as {path, model, d, g, s, b}, with
    nets named as in kit_devices."""
    found = []
    for device in kit_devices(subcircuits, name, path, nets):
        if device["model"] in MOS_MODELS:
            if len(device["nets"]) != len(MOS_TERMINALS):
                raise MeasurementError(f"{device['path']}: {len(device['nets'])} terminals on a MOS")
            found.append({"path": device["path"], "model": device["model"],
                          **dict(zip(MOS_TERMINALS, device["nets"]))})
    return found


def is_resistor(device):
    return device["model"].startswith(RESISTOR_PREFIX)


def gated_by(devices, nets):
    """Devices whose gate is on one of nets."""
    return [device for device in devices if device["g"] in nets]


def show_name(device):
    """The name that ngspice's `show` gives the device, before it cuts the column."""
    return "m." + device["path"] + SHOW_SUFFIX.format(model=device["model"])


def match_show(devices, shown):
    """The entries of a `show` listing for devices, matched by name; `show` cuts long names
    short, so a listed name must be the start of exactly one device's full name."""
    full_names = [show_name(device) for device in devices]
    matched = []
    found = set()
    for entry in shown:
        owners = [name for name in full_names if name.startswith(entry["name"])]
        if len(owners) > 1:
            raise MeasurementError(f"show name {entry['name']!r} fits {len(owners)} devices")
        if owners:
            if owners[0] in found:
                raise MeasurementError(f"show lists {entry['name']!r} twice")
            found.add(owners[0])
            matched.append(entry)
    if len(found) != len(devices):
        raise MeasurementError(f"{len(found)} of {len(devices)} devices found in the show listing")
    return matched


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return read_subcircuits(path.read_text())


def core_transistors(folder, cell, path):
    """MOS devices of cell, at instance path, in the run folder's netlist."""
    return transistors(read_netlist(Path(folder) / "cells.spice"), cell, path)




# Hierarchical nets that a bench reaches into

# two-terminal elements, whose nets are their first two fields
TWO_TERMINAL = "rclvid"


def subcircuit_nets(text):
    """{name: (nets, instances)} for every .subckt in text: its ports and the nets of its
    elements, and its subcircuit instances as {instance: model}."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1] if len(fields) > 1 else ""
            if current in subcircuits:
                raise MeasurementError(f".subckt {current} defined twice")
            subcircuits[current] = (set(field for field in fields[2:] if "=" not in field), {})
            continue
        if fields[0] == ".ends":
            current = None
            continue
        if current is None or fields[0].startswith("."):
            continue
        nets, instances = subcircuits[current]
        if fields[0].startswith("x"):
            connections = [field for field in fields[1:] if "=" not in field]
            if len(connections) < 2:
                raise MeasurementError(f"instance {fields[0]} in {current} has no nets")
            *terminals, model = connections
            nets.update(terminals)
            instances[fields[0]] = model
        elif fields[0][0] in TWO_TERMINAL and len(fields) >= 3:
            nets.update(fields[1:3])
        else:
            raise MeasurementError(f"element {fields[0]} in {current}: its nets are not known")
    return subcircuits


def probe_nets(text, instance):
    """Nets below instance that the element lines of a bench file reach, such as
    xdut.xib.gp, in the order they appear."""
    found = []
    prefix = instance.lower() + "."
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].startswith("."):
            continue
        for field in fields[1:]:
            if field.startswith(prefix) and field not in found:
                found.append(field)
    return found


def missing_nets(probes, text, top, instance):
    """The probes, such as xdut.xib.gp with xdut an instance of top, that name no net of the
    netlist text: a wrong instance on the way or a net that the cell does not have."""
    subcircuits = subcircuit_nets(text)

    def nets_of(model):
        if model not in subcircuits:
            raise MeasurementError(f"no .subckt {model}")
        return subcircuits[model]

    missing = []
    for probe in probes:
        *path, net = probe.lower().split(".")
        if path[:1] != [instance.lower()]:
            raise MeasurementError(f"{probe} is not below {instance}")
        model = top
        for step in path[1:]:
            model = nets_of(model)[1].get(step)
            if model is None:
                break
        if model is None or net not in nets_of(model)[0]:
            missing.append(probe)
    return missing
