"""ASAP7 LVT cell netlists read, and copied capacitance-only and renamed for ngspice."""
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def read_subckts(path):
    blocks, name, lines = {}, None, []
    with open(path) as handle:
        for line in handle:
            head = line.split()
            if head and head[0].lower() == ".subckt":
                name, lines = head[1], [line]
            elif name is not None:
                lines.append(line)
                if head and head[0].lower() == ".ends":
                    blocks[name] = lines
                    name = None
    return blocks


def statements(lines):
    """Logical lines: continuations joined, comments and $ annotations dropped."""
    joined = []
    for line in lines:
        text = line.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError("continuation line before any statement")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    return joined


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text)
    if not match:
        sys.exit(f"kitcells: can't read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_capacitance(lines):
    """Total capacitance to ground of one extracted PM_ net."""
    total = 0.0
    for words in (line.split() for line in statements(lines)[1:-1]):
        if words[0][:1] in "cC":
            total += value(words[3])
        elif words[0][:1] not in "rR":
            sys.exit(f"kitcells: unexpected element {words[0]} in an extracted net")
    return total


def needed(blocks, top):
    order, stack = [], [top]
    while stack:
        cell = stack.pop()
        if cell in order:
            continue
        if cell not in blocks:
            sys.exit(f"kitcells: no subcircuit {cell} in the kit netlist")
        order.append(cell)
        for line in statements(blocks[cell]):
            words = line.split()
            if line[:1] in "xX" and len(words) > 1:
                stack.append([w for w in words[1:] if "=" not in w][-1])
    return order


# ngspice's OSDI devices start with N; W is implied by nfin
def rename(line):
    if line[:1] in "mM":
        line = "N" + line[1:]
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


def capacitance_only(blocks, cell):
    """The cell with every PM_ net merged into one node carrying its total capacitance.

    Coupling capacitors between nets are kept; those inside one net vanish.
    """
    body = statements(blocks[cell])
    pins = body[0].split()[2:]
    merged, caps = {}, []
    for line in body[1:-1]:
        words = line.split()
        if line[:1] in "xX" and words[-1].startswith("PM_"):
            nodes = words[2:-1]
            named = [node for node in nodes if node in pins]
            if len(set(named)) > 1:
                sys.exit(f"kitcells: {words[0]} in {cell} joins pins {named}")
            node = named[0] if named else nodes[0]
            for other in nodes:
                merged[other] = node
            caps.append((node, net_capacitance(blocks[words[-1]])))

    out = [f".subckt {cell} {' '.join(pins)}\n"]
    for line in body[1:-1]:
        words = line.split()
        if line[:1] in "xX" and words[-1].startswith("PM_"):
            continue
        if line[:1] in "mM":
            terminals = [merged.get(node, node) for node in words[1:5]]
            out.append(rename(" ".join([words[0], *terminals, *words[5:]])) + "\n")
        elif line[:1] in "cC":
            ends = [merged.get(node, node) for node in words[1:3]]
            if ends[0] != ends[1]:
                out.append(" ".join([words[0], *ends, words[3]]) + "\n")
        else:
            sys.exit(f"kitcells: unexpected line in {cell}: {line}")
    for index, (node, farads) in enumerate(caps):
        out.append(f"cn{index} {node} VSS {farads:.6g}\n")
    out.append(".ends\n")
    return out
