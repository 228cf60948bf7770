"""The macro's devices and the nets on their terminals, read from the netlists as simulated.

The device-voltage figure asks for the largest voltage across any two terminals of any device of
some blocks over a transient. This module reads the subcircuits that a run simulates (the blocks'
schematics, or their extracted netlists once drawn), expands the analog top from the instance that
a deck places, and names each device's terminal nets the way ngspice names them after flattening
(xdut.xcore.g1 for an inner net, the parent's net for a port, 0 for ground).
"""
import re

# Kit devices and their terminal counts (the rest of an instance line is the model and parameters).
KIT_DEVICES = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "cap_rfcmim": 3,
}


class NetlistError(ValueError):
    """The netlist cannot be read as the subcircuits asked for."""


def _lines(text):
    text = re.sub(r"\n\s*\+", " ", text)
    out = []
    for ln in text.split("\n"):
        ln = ln.split(";")[0].strip()
        if ln and not ln.startswith("*"):
            out.append(ln.lower())
    return out


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in text (names and nets in lower case)."""
    subs, cur = {}, None
    for ln in _lines(text):
        w = ln.split()
        if w[0] == ".subckt":
            if cur is not None:
                raise NetlistError(f"nested .subckt {w[1]} inside {cur[0]}")
            ports = [p for p in w[2:] if "=" not in p]
            cur = (w[1], ports, [])
        elif w[0] == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(ln)
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return subs


def _instance(ln):
    """(name, nets, model) of an X line; parameters (with '=') dropped."""
    w = [t for t in ln.split() if "=" not in t]
    if len(w) < 3:
        raise NetlistError(f"instance line too short: {ln!r}")
    return w[0], w[1:-1], w[-1]


def devices(subs, top, top_nets, path, blocks=None):
    """Every kit device under subcircuit `top` placed as instance `path` (e.g. 'xdut') with its
    ports on top_nets: a list of (device path, model, [terminal nets]). `blocks` limits the walk to
    these instance names directly under the top (e.g. {'xcore'})."""
    if top not in subs:
        raise NetlistError(f"no .subckt {top}")
    ports, body = subs[top]
    if len(ports) != len(top_nets):
        raise NetlistError(f"{top} has {len(ports)} ports, {len(top_nets)} nets given")
    found = []

    def walk(name, nets_of_ports, inst_path, depth):
        ports, body = subs[name]
        net = dict(zip(ports, nets_of_ports))

        def resolve(n):
            if n in ("0", "gnd"):
                return "0"
            return net.get(n, f"{inst_path}.{n}")

        for ln in body:
            if not ln.startswith("x"):
                continue                    # R, C, L, V elements: wiring estimates and parasitics
            iname, nets, model = _instance(ln)
            if depth == 0 and blocks is not None and iname not in blocks:
                continue
            nets = [resolve(n) for n in nets]
            if model in KIT_DEVICES:
                if len(nets) != KIT_DEVICES[model]:
                    raise NetlistError(f"{inst_path}.{iname}: {model} with {len(nets)} terminals")
                found.append((f"{inst_path}.{iname}", model, nets))
            elif model in subs:
                walk(model, nets, f"{inst_path}.{iname}", depth + 1)
            else:
                raise NetlistError(f"{inst_path}.{iname}: unknown subcircuit or device {model}")

    walk(top, [n.lower() for n in top_nets], path, 0)
    return found


def terminal_pairs(devs):
    """Unordered pairs of distinct nets that share a device, sorted for a stable order."""
    pairs = set()
    for _, _, nets in devs:
        uniq = sorted(set(nets))
        for i, a in enumerate(uniq):
            for b in uniq[i + 1:]:
                pairs.add((a, b))
    return sorted(pairs)
