"""appraise-rc route capacitance from the whole IP's extraction."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "top", "appraise_rc.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RouteError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise RouteError(f"'{text}' is not a capacitance")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def subckt(path, name):
    """The ports and {net: capacitance} of one extracted subcircuit."""
    if not os.path.isfile(path):
        raise RouteError(f"missing {os.path.relpath(path, ROOT)}: run 'make views'")
    ports, cap, inside = None, {}, False
    with open(path) as f:
        for line in f:
            w = line.split()
            if w[:2] == [".subckt", name]:
                ports, inside = w[2:], True
            elif inside and w[:1] == [".ends"]:
                break
            elif inside and w and w[0][0] in "cC":
                a, b, c = w[1], w[2], value(w[3])
                if a != b:
                    cap[a] = cap.get(a, 0.0) + c
                    cap[b] = cap.get(b, 0.0) + c
    if ports is None:
        raise RouteError(f"{os.path.relpath(path, ROOT)} holds no subcircuit {name}")
    return ports, cap


def top_netlist():
    """The top's instances [(name, [nets], cell)] and its capacitors {name: (net, farads)}."""
    inst, caps, inside = [], {}, False
    with open(TOP) as f:
        for line in f:
            w = line.split()
            if w[:2] == [".subckt", "appraise_rc"]:
                inside = True
            elif w[:1] == [".ends"]:
                inside = False
            elif inside and w and w[0][0] in "xX":
                inst.append((w[0], w[1:-1], w[-1]))
            elif inside and w and w[0][0] in "cC":
                caps[w[0]] = (w[1], value(w[3]))
    return inst, caps


def routes():
    """{net: route capacitance in F} for every net that joins a leaf's port: all the
    capacitance on it in the whole IP's extraction (build/extracted/appraise_rc.spice) less
    what the leaves' own extractions (build/extracted/CELL.spice) put on the ports that it
    joins; a coupling capacitor counts whole on each of its nets."""
    _ports, ip = subckt(os.path.join(EXTRACTED, "appraise_rc.spice"), "appraise_rc")
    inst, _caps = top_netlist()
    leaves = {}
    out = {}
    for name, nets, cell in inst:
        if cell not in leaves:
            leaves[cell] = subckt(os.path.join(EXTRACTED, f"{cell}.spice"), cell)
        ports, cap = leaves[cell]
        if len(ports) != len(nets):
            raise RouteError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        for port, net in zip(ports, nets):
            out[net] = out.get(net, 0.0) - cap.get(port, 0.0)
    for net in list(out):
        if net not in ip:
            raise RouteError(f"net {net} is not in the whole IP's extraction")
        out[net] += ip[net]
    return out


def main():
    try:
        r = routes()
        _inst, caps = top_netlist()
    except RouteError as e:
        sys.exit(f"routes: {e}")
    given = {}
    for name, (net, c) in caps.items():
        given[net] = given.get(net, 0.0) + c
    print(f"{'net':6s} {'extracted (fF)':>15s} {'top netlist (fF)':>17s}")
    for net in sorted(r, key=lambda n: -r[n]):
        g = f"{given[net] * 1e15:17.2f}" if net in given else f"{'-':>17s}"
        print(f"{net:6s} {r[net] * 1e15:15.2f} {g}")


if __name__ == "__main__":
    main()
