"""Loop breaks in a copy of a cell netlist"""

import re


class NetlistError(ValueError):
    """The netlist can't be broken as asked."""


def logical_lines(text):
    """The netlist's lines with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, cell, new_net):
    """First and .ends line of `cell`, which must not have a net new_net yet."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"the subcircuit {cell} has no .ends")
    if any(new_net in lines[index].split() for index in range(start, end)):
        raise NetlistError(f"{cell} already has a net {new_net}")
    return start, end


def device_nodes(tokens):
    """Index of the model and the nodes of a kit device instance (X name nodes... model params)."""
    for index, token in enumerate(tokens[1:], start=1):
        if token.lower().startswith("sky130_fd_pr__"):
            return index, tokens[1:index]
    return None, []


def split_net(text, cell, net, new_net, devices):
    """Move some device terminals on `net` in `cell` onto a new net.

    devices lists node patterns, one per device to move, such as
    ("rail", "og", None, None): a device matches when it has exactly that many
    nodes and each named one agrees (None matches any). A four-node pattern is
    a MOS device, whose drain and source may be listed in either order, as an
    extracted netlist may list them. Every terminal of a
    matched device that is on `net` moves to new_net, and everything else stays,
    so a source between the two nets breaks the loop there and nowhere else.
    Each pattern must match exactly one device.
    """
    lines = logical_lines(text)
    start, end = subcircuit(lines, cell, new_net)

    # Find each device by its nodes
    for pattern in devices:
        found = []
        for index in range(start + 1, end):
            tokens = lines[index].split()
            if not tokens or not tokens[0].lower().startswith("x"):
                continue
            model, nodes = device_nodes(tokens)
            if model is None or len(nodes) != len(pattern) or net not in nodes:
                continue
            orders = [pattern]
            if len(pattern) == 4:
                orders.append((pattern[2], pattern[1], pattern[0], pattern[3]))
            if any(all(want is None or want == node for want, node in zip(order, nodes)) for order in orders):
                found.append(index)
        if len(found) != 1:
            raise NetlistError(f"{len(found)} devices in {cell} have the nodes {pattern}, not one")

        # Move its terminals on net
        tokens = lines[found[0]].split()
        model, nodes = device_nodes(tokens)
        for position in range(1, model):
            if tokens[position] == net:
                tokens[position] = new_net
        lines[found[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def move_instance_terminal(text, cell, instance, net, new_net):
    """Move the terminal of one subcircuit instance in `cell` from `net` onto new_net.

    A zero-volt source that a bench places between the two nets then reads the
    current that the instance takes from that net. The instance must have
    exactly one terminal on `net`.
    """
    lines = logical_lines(text)
    start, end = subcircuit(lines, cell, new_net)
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [instance]]
    if len(found) != 1:
        raise NetlistError(f"{cell} has {len(found)} instances named {instance}, not one")

    # Terminals run from the second token to the subcircuit name, the last token without '='
    tokens = lines[found[0]].split()
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    terminals = [index for index in plain[1:-1] if tokens[index] == net]
    if len(terminals) != 1:
        raise NetlistError(f"{instance} has {len(terminals)} terminals on {net}, not one")
    tokens[terminals[0]] = new_net
    lines[found[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def without_instance(text, cell, instance):
    """A copy of the netlist with one subcircuit instance of `cell` left out."""
    lines = logical_lines(text)
    start, end = subcircuit(lines, cell, "__unused__")
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [instance]]
    if len(found) != 1:
        raise NetlistError(f"{cell} has {len(found)} instances named {instance}, not one")
    del lines[found[0]]
    return "\n".join(lines) + "\n"
