# ============================================================================
# netlist.py: device models named by a written netlist
# ============================================================================


class NetlistError(ValueError):
    pass


def _statements(text):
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
    for statement in _statements(text):
        tokens = statement.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {statement}")
            defined.add(tokens[1])
        elif head.startswith("x"):
            plain = [t for t in tokens[1:] if "=" not in t and not t.startswith("'")]
            if len(plain) < 2:
                raise NetlistError(f"instance without a subcircuit: {statement[:80]}")
            called.add(plain[-1])
        elif head.startswith("m"):
            if len(tokens) < 6:
                raise NetlistError(f"transistor without a model: {statement[:80]}")
            called.add(tokens[5])
    return called - defined


def check_models(text, allowed, source="netlist"):
    used = models_used(text)
    if not used:
        raise NetlistError(f"{source} names no device model")
    unexpected = sorted(used - set(allowed))
    if unexpected:
        raise NetlistError(f"{source} uses models it should not: {', '.join(unexpected)}")
    return used
