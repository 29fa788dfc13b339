"""Subcircuits and nets of the SPICE netlists that the benches read."""

import re


def subcircuit(text, name):
    """Ports and element lines (as word lists, continuations joined) of .subckt NAME in TEXT."""
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\b(.*?)$(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise SystemExit(f"expected one .subckt {name}, found {len(found)}")
    ports, body = found[0]
    lines = []
    for line in body.splitlines():
        stripped = line.split("$")[0].strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if not lines:
                raise SystemExit(f".subckt {name} begins with a continuation line")
            lines[-1] += stripped[1:].split()
        else:
            lines.append(stripped.split())
    return [port.lower() for port in ports.split()], lines


def nets_of(words):
    """The nets of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        named = [word for word in words[1:] if "=" not in word]
        return [net.lower() for net in named[:-1]]
    if kind == "m":
        return [net.lower() for net in words[1:5]]
    return [net.lower() for net in words[1:3]]
