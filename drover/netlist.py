# ============================================================================
# netlist.py: device models named by a written netlist
# ============================================================================

import re


class NetlistError(ValueError):
    pass


# parameter values may hold spaces inside quotes or braces
VALUE  = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")
ASSIGN = re.compile(r"\s*=\s*")


def tokens_of(statement):
    bare = VALUE.sub("0", statement)
    if any(mark in bare for mark in "'{}\""):
        raise NetlistError(f"unbalanced quote or brace: {statement[:80]}")
    return ASSIGN.sub("=", bare).lower().split()


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def models_used(text):
    """Models and subcircuits that instances call but the text does not define."""
    defined = set()
    called = set()
    for statement in statements(text):
        # SPICE names are case-insensitive
        tokens = tokens_of(statement)
        head = tokens[0]
        plain = [t for t in tokens[1:] if "=" not in t and not t.startswith("'")]
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {statement}")
            defined.add(tokens[1])
        elif head.startswith("x"):
            if len(plain) < 2:
                raise NetlistError(f"instance without a subcircuit: {statement[:80]}")
            called.add(plain[-1])
        elif head.startswith("m"):
            if len(plain) < 5:
                raise NetlistError(f"transistor without a model: {statement[:80]}")
            called.add(plain[-1])
    return called - defined


def subcircuits(text):
    """Each .subckt with its ports and its x instances as (name, nets, callee)."""
    found, current = {}, None
    for statement in statements(text):
        tokens = tokens_of(statement)
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {statement[:80]}")
            current = found.setdefault(tokens[1], {"ports": tokens[2:], "instances": []})
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("x") and current is not None:
            plain = [token for token in tokens[1:] if "=" not in token]
            if not plain:
                raise NetlistError(f"instance without a subcircuit: {statement[:80]}")
            current["instances"].append((tokens[0], plain[:-1], plain[-1]))
    return found


def check_models(text, allowed, source="netlist"):
    used = models_used(text)
    if not used:
        raise NetlistError(f"{source} names no device model")
    unexpected = sorted(used - {name.lower() for name in allowed})
    if unexpected:
        raise NetlistError(f"{source} uses models it should not: {', '.join(unexpected)}")
    return used
