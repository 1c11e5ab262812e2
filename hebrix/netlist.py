# SPICE netlists of generated cells


def subcircuits(block, seen=None):
    """The .subckt of block, after those of the cells it places, each once."""
    seen = set() if seen is None else seen
    text = []
    for instance in block.instances:
        if instance.block.name not in seen:
            text += subcircuits(instance.block, seen)
    if block.name in seen:
        return text
    seen.add(block.name)
    lines = [f".subckt {block.name} {' '.join(block.ports)}", *block.devices]
    for instance in block.instances:
        if len(instance.nets) != len(instance.block.ports):
            raise ValueError(f"{block.name}: {instance.name} joins {len(instance.nets)} nets to the {len(instance.block.ports)} ports of {instance.block.name}")
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.block.name}")
    lines.append(f".ends {block.name}")
    return text + ["\n".join(lines)]


def write(block):
    return f"* {block.name}, written by hebrix from its parameter set\n" + "\n\n".join(subcircuits(block)) + "\n"
