"""Deck text checks shared by the bench tests"""


def elements(text):
    """(name, first node, second node) of every two-node element line of a deck."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "VvRrEe" and not line.startswith(("+", "*", ".")):
            found.append((words[0].lower(), words[1].lower(), words[2].lower()))
    return found


def undriven(text, nets):
    """Nets that a source drives directly, or that no resistor joins to a source or a rail."""
    items = elements(text)
    sources = {node for name, first, second in items if name[0] in "ve" for node in (first, second)} - {"0"}
    faults = []
    for net in nets:
        if net in sources:
            faults.append(f"{net} is a source node")
        resistors = [first if second == net else second for name, first, second in items
                     if name[0] == "r" and net in (first, second)]
        if not any(node in sources for node in resistors):
            faults.append(f"{net} has no source resistance")
    return faults
