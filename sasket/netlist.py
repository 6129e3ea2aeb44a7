# ----------------------------------------------------------------------------
# netlist.py    Loop-break probes in SPICE netlists
# ----------------------------------------------------------------------------

import re


class NetlistError(ValueError):
    """The netlist does not hold what the probe needs."""


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _nodes_of(words, subckts):
    """Node positions of an instance line: every word up to its model or subcircuit."""
    name = words[0].lower()
    if name.startswith("x"):
        for index in range(len(words) - 1, 0, -1):
            if "=" not in words[index]:
                return list(range(1, index))
        raise NetlistError(f"instance without a subcircuit: {' '.join(words)}")
    counts = {"m": 4, "q": 4, "r": 2, "c": 2, "v": 2, "i": 2, "d": 2}
    if name[0] in counts:
        return list(range(1, 1 + counts[name[0]]))
    raise NetlistError(f"cannot place the nodes of {words[0]}")


PROBE = "loopprobe"


def break_net(text, subckt, net, instances, inner, moved_side):
    """Break `net` in `subckt` and place a double-injection probe across the break.

    The terminals of the named instances move from `net` to `inner`.  With
    moved_side "forward" they are the input of the forward path, with
    "return" the output that closes the loop.  The probe is a voltage source
    (plus node on the forward side, AC amplitude {loop_v}) and a current
    source into the return node (AC amplitude {loop_i}), both zero at DC.
    Every named instance must touch the net, and the net must keep at least
    one other terminal, else the break is wrong.
    """
    if moved_side not in ("forward", "return"):
        raise NetlistError(f"moved_side is forward or return, not {moved_side!r}")
    forward, back = (inner, net) if moved_side == "forward" else (net, inner)
    probe = [f"V{PROBE} {forward} {back} dc 0 ac {{loop_v}}",
             f"I{PROBE} 0 {back} dc 0 ac {{loop_i}}"]
    lines = _logical_lines(text)
    wanted = {name.lower() for name in instances}
    moved = set()
    kept = 0
    inside = False
    found = False
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt.lower()
            found = found or inside
            out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if inside:
                out += probe
            inside = False
            out.append(line)
            continue
        if not inside or not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        nodes = _nodes_of(words, None)
        touches = [i for i in nodes if words[i].lower() == net.lower()]
        if words[0].lower() in wanted:
            if not touches:
                raise NetlistError(f"{words[0]} does not touch {net} in {subckt}")
            for i in touches:
                words[i] = inner
            moved.add(words[0].lower())
            out.append(" ".join(words))
            continue
        kept += len(touches)
        out.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {subckt}")
    missing = wanted - moved
    if missing:
        raise NetlistError(f"not in {subckt}: {', '.join(sorted(missing))}")
    if kept == 0 and not _is_port(lines, subckt, net):
        raise NetlistError(f"nothing is left on {net} after the break")
    return "\n".join(out) + "\n"


def _is_port(lines, subckt, net):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return net.lower() in (word.lower() for word in words[2:])
    return False


WIRE_LOADS = ("cparasitic",)


def drivers(text, subckt, net):
    """Instances in `subckt` that drive `net`: every terminal on it but MOS gates and wire loads.

    An extracted netlist renumbers its devices and splits them by finger, so
    the loop is broken by the role of each terminal rather than by name.
    Plain C elements and the kit's wire-load capacitor are left on the net.
    """
    found = []
    inside = False
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith(("*", ".", "c")):
            continue
        nodes = _nodes_of(words, None)
        model = words[nodes[-1] + 1].lower() if head.startswith("x") else ""
        if model in WIRE_LOADS:
            continue
        touches = [i for i in nodes if words[i].lower() == net.lower()]
        if "mos" in model:
            touches = [i for i in touches if i != nodes[1]]
        if touches:
            found.append(words[0])
    if not found:
        raise NetlistError(f"nothing drives {net} in {subckt}")
    return found


def subckt_names(text):
    return [m.group(1) for m in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)]


def node_name(text, chain, net):
    """ngspice's name of `net` seen from the top, inside the instance chain.

    chain lists (instance, subckt) pairs from the top down.  A port takes the
    name of the node it is joined to one level up.
    """
    lines = _logical_lines(text)
    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1].lower()] = words[2:]
    for depth in range(len(chain) - 1, -1, -1):
        instance, subckt = chain[depth]
        if subckt.lower() not in ports:
            raise NetlistError(f"no subcircuit {subckt}")
        if net not in ports[subckt.lower()]:
            path = ".".join(name.lower() for name, _ in chain[:depth + 1])
            return f"{path}.{net}".lower()
        position = ports[subckt.lower()].index(net)
        parent = chain[depth - 1][1] if depth else None
        net = _instance_nodes(lines, parent, instance)[position]
    return net.lower()


def _instance_nodes(lines, subckt, instance):
    inside = subckt is None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = subckt is not None and words[1].lower() == subckt.lower()
            continue
        if words[0].lower() == ".ends":
            inside = subckt is None
            continue
        if inside and words[0].lower() == instance.lower():
            return [words[i] for i in _nodes_of(words, None)]
    raise NetlistError(f"no instance {instance} in {subckt or 'the top level'}")
