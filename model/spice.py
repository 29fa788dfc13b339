"""Values and element lines read from the project's SPICE text."""

import ast
import math
import operator
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class SpiceError(ValueError):
    pass


def number(word):
    """A SPICE number such as 3.45p, 30k, 1meg or 1e-9, with any unit letters after the suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not found:
        raise SpiceError(f"{word!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def evaluate(text, parameters):
    """A value as written on an element line: a number, or {expression} of parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise SpiceError(f"{text}: parameter {node.id} is not defined")
            return parameters[node.id.lower()]
        raise SpiceError(f"{text}: only + - * / of numbers and parameters are read")

    # SPICE suffixes inside an expression (3.45p) become plain numbers first
    body = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                  lambda found: repr(number(found[0])), text[1:-1])
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise SpiceError(f"{text} is not an expression") from None
    value = walk(tree.body)
    if not math.isfinite(value):
        raise SpiceError(f"{text} is not finite")
    return value


def parameters(text, known=None):
    """The .param assignments of a deck, in order, each evaluated with those before it."""
    found = dict(known or {})
    for line in text.splitlines():
        if not re.match(r"(?i)\s*\.param\b", line):
            continue
        assignments = line.strip()[len(".param"):]
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", assignments):
            found[name.lower()] = evaluate(value, found)
    return found


def elements(text):
    """Element lines of a deck by their lower-case name, comments and dot lines left out."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+$":
            continue
        name = words[0].lower()
        if name in found:
            raise SpiceError(f"element {words[0]} appears twice")
        found[name] = line.strip()
    return found


def two_terminal(line, parameters_):
    """(node, node, value) of a resistor or capacitor line NAME A B VALUE."""
    words = line.split()
    if len(words) != 4:
        raise SpiceError(f"{line!r} is not NAME NODE NODE VALUE")
    return words[1], words[2], evaluate(words[3], parameters_)


def subcircuit(text, name):
    """(ports, body lines) of .subckt NAME in a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise SpiceError(f"no .subckt {name}")
    return found[1].split(), [line for line in found[2].splitlines() if line.strip()]
