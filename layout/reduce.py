#!/usr/bin/env python3
# Reduced extraction of the first integrator
#
# Magic's netlist of the drawn block keeps every resistor segment as its own rppd instance (256 segments
# against 16 resistors in the schematic), and with its fingers it doubles the CPU time of a modulator
# period. This script joins series rppd segments into sections of about 400 um and drops dummies whose
# terminals are all on one net. It keeps the wiring capacitance: the coupling of a removed inner node
# is shared between its section's two ends in proportion to its position. Parallel fingers become one
# device of multiplicity m, because the kit's multi-finger device (ng) gives other junction charge.

import argparse
import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read(path):
    """Header, ports, devices, capacitors and other lines of one flat subcircuit."""
    devices, capacitors, others = [], [], []
    ports = None
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"{path}: continuation lines are not read: {line}")
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[1:]
        elif head == ".ends":
            break
        elif head.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices.append({"name": fields[0], "nets": words[:-1], "model": words[-1], "values": values})
        elif head.startswith("c") and len(fields) == 4:
            capacitors.append((fields[1], fields[2], number(fields[3])))
        else:
            others.append(line)
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, devices, capacitors, others


def drop_dummies(devices):
    """Drop dummies whose terminals are all on one net."""
    def shorted(device):
        nets = device["nets"] if device["model"] in MOS else device["nets"][:2]
        return len(set(nets)) == 1

    kept = [device for device in devices if not shorted(device)]
    return kept, len(devices) - len(kept)


def merge_fingers(devices):
    """Merge parallel fingers of one width and length into one device of multiplicity m.

    The merged device keeps the finger's width and length and takes the mean junction area and perimeter
    of its fingers, which gives the same currents and junction charge as the fingers apart. A device of
    the kit with ng fingers and the summed junctions does not: its drain capacitance read 19% low. The
    kit scales the threshold and mobility mismatch by 1/sqrt(m w l), as for the fingers' mean. Drain and
    source are swapped on fingers drawn the other way round, with their junctions.
    """
    groups, order = {}, []
    for device in devices:
        if device["model"] not in MOS:
            order.append(device)
            continue
        drain, gate, source, bulk = device["nets"]
        values = dict(device["values"])
        if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
            raise ValueError(f"{device['name']}: a finger with ng or m is not merged")
        key = (device["model"], tuple(sorted((drain, source))), gate, bulk, values["w"], values["l"], values.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": device["name"], "nets": [drain, gate, source, bulk], "model": device["model"], "fingers": []}
            order.append(groups[key])
        if drain != groups[key]["nets"][0]:
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        groups[key]["fingers"].append(values)

    merged = []
    for item in order:
        if "fingers" not in item:
            merged.append(item)
            continue
        fingers = item.pop("fingers")
        values = dict(fingers[0])
        count = len(fingers)
        for key in ("as", "ad"):
            values[key] = f"{sum(number(finger[key]) for finger in fingers) / count * 1e12:.6g}p"
        for key in ("ps", "pd"):
            values[key] = f"{sum(number(finger[key]) for finger in fingers) / count * 1e6:.6g}u"
        values["m"] = str(count)
        merged.append(dict(item, values=values))
    return merged


def join_resistors(devices, ports, section):
    """Join series rppd segments into sections near the given length; returns devices and node shares."""
    resistors = [device for device in devices if device["model"] == "rppd"]
    others = [device for device in devices if device["model"] != "rppd"]
    touching = set(net for device in others for net in device["nets"])
    ends = defaultdict(list)
    for index, device in enumerate(resistors):
        for net in device["nets"][:2]:
            ends[net].append(index)

    # an inner node joins exactly two segments of one width and bulk, and nothing else
    def inner(net):
        if net in ports or net in touching or len(ends[net]) != 2:
            return False
        first, second = (resistors[index] for index in ends[net])
        return first["values"].get("w") == second["values"].get("w") and first["nets"][2] == second["nets"][2]

    # group segments into chains through inner nodes
    parent = list(range(len(resistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for net, members in ends.items():
        if inner(net):
            parent[root(members[0])] = root(members[1])
    chains = defaultdict(list)
    for index in range(len(resistors)):
        chains[root(index)].append(index)

    joined, share = [], {}
    for members in chains.values():
        outer = [net for index in members for net in resistors[index]["nets"][:2] if not inner(net)]
        if len(outer) != 2:
            raise ValueError(f"resistor chain of {len(members)} segments has {len(outer)} ends")

        # walk the chain from its first end
        first_end, last_end = outer
        current = [index for index in members if first_end in resistors[index]["nets"][:2]][0]
        net, total, path = first_end, 0.0, []
        while True:
            total += number(resistors[current]["values"]["l"])
            net = [other for other in resistors[current]["nets"][:2] if other != net][0] if resistors[current]["nets"][0] != resistors[current]["nets"][1] else net
            if net == last_end and not inner(net):
                break
            path.append((net, total))
            current = [index for index in ends[net] if index != current][0]

        # keep the inner nodes nearest to equal sections, and share the others' coupling between them
        sections = max(1, round(total / section))
        kept = [(first_end, 0.0)]
        for part in range(1, sections):
            target = total * part / sections
            nearest = min(path, key=lambda item: abs(item[1] - target))
            if nearest[1] > kept[-1][1]:
                kept.append(nearest)
        kept.append((last_end, total))
        for node, position in path:
            if any(node == name for name, _ in kept):
                continue
            upper = next(index for index, item in enumerate(kept) if item[1] > position)
            (low, start), (high, stop) = kept[upper - 1], kept[upper]
            share[node] = ((low, (stop - position) / (stop - start)), (high, (position - start) / (stop - start)))
        for (low, start), (high, stop) in zip(kept, kept[1:]):
            piece = dict(resistors[members[0]])
            piece["nets"] = [low, high, resistors[members[0]]["nets"][2]]
            piece["values"] = dict(piece["values"], l=f"{(stop - start) * 1e6:.4f}u")
            joined.append(piece)
    return others + joined, share


def share_capacitors(capacitors, share):
    totals = defaultdict(float)
    for first, second, value in capacitors:
        for one, weight_one in share.get(first, ((first, 1.0),)):
            for two, weight_two in share.get(second, ((second, 1.0),)):
                if one != two:
                    totals[tuple(sorted((one, two)))] += value * weight_one * weight_two
    return totals


def remove_floating(capacitors, floating):
    """Eliminate nets that only capacitors reach, by the star-mesh transform, which is exact for them."""
    links = defaultdict(dict)
    for (first, second), value in capacitors.items():
        links[first][second] = links[first].get(second, 0.0) + value
        links[second][first] = links[second].get(first, 0.0) + value
    for net in floating:
        neighbours = links.pop(net, {})
        total = sum(neighbours.values())
        for other in neighbours:
            del links[other][net]
        names = sorted(neighbours)
        for index, one in enumerate(names):
            for two in names[index + 1:]:
                value = neighbours[one] * neighbours[two] / total
                links[one][two] = links[one].get(two, 0.0) + value
                links[two][one] = links[two].get(one, 0.0) + value
    return {(one, two): value for one in links for two, value in links[one].items() if one < two}


def write(path, ports, devices, capacitors, note):
    with open(path, "w") as handle:
        handle.write(f"* integrator1, reduced from Magic's extraction by layout/reduce.py\n* {note}\n")
        handle.write(".subckt " + " ".join(ports) + "\n")
        for index, device in enumerate(devices):
            values = " ".join(f"{key}={value}" for key, value in device["values"].items())
            handle.write(f"X{index} " + " ".join(device["nets"]) + f" {device['model']} {values}\n")
        for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
            handle.write(f"Cw{index} {first} {second} {value:.6g}\n")
        handle.write(f".ends {ports[0]}\n")


def main():
    parser = argparse.ArgumentParser(description="Join the resistor segments, merge the fingers and drop the floating nets and dummies of an extracted netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--section", type=float, default=400.0, help="length of a joined resistor section in um")
    arguments = parser.parse_args()

    ports, devices, capacitors, others = read(arguments.source)
    count = {model: sum(device["model"] == model for device in devices) for model in (*MOS, "rppd", "cap_cmim")}
    print(f"reduce: read {len(devices)} devices {count} and {len(capacitors)} capacitors")

    # drop shorted dummies, then join the resistors
    devices, dropped = drop_dummies(devices)
    devices = merge_fingers(devices)
    devices, share = join_resistors(devices, set(ports[1:]), arguments.section * 1e-6)
    reduced = share_capacitors(capacitors, share)

    # eliminate the floating nets that Magic ties to ground through 1e15 Ohm
    # Those resistors left the matrix so ill-conditioned that KLU gave false common-mode loop gains.
    floating = [line.split()[1] for line in others if line.startswith("Rfloat")]
    others = [line for line in others if not line.startswith("Rfloat")]
    if others:
        raise ValueError(f"unread lines in the extraction: {others[:3]}")
    reduced = remove_floating(reduced, floating)

    before = sum(value for _, _, value in capacitors)
    after = sum(reduced.values())
    count = {model: sum(device["model"] == model for device in devices) for model in (*MOS, "rppd", "cap_cmim")}
    note = f"{len(devices)} devices {count}, {dropped} shorted dummies dropped, {len(share)} inner resistor nodes and {len(floating)} floating nets removed, wiring {after * 1e15:.1f} of {before * 1e15:.1f} fF"
    print(f"reduce: wrote {arguments.target}: {note}")
    if after < 0.5 * before:
        sys.exit("reduce: under half of the extracted capacitance is kept")
    write(arguments.target, ports, devices, reduced, note)


if __name__ == "__main__":
    main()
