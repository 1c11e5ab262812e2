# xschem symbols

PIN_STEP = 20


def write(block):
    """A box symbol whose pins keep the port order of the netlist, inputs on the left and the rest on the right."""
    ports = block.ports
    left = [port for port in ports if port.upper().startswith("G")]
    right = [port for port in ports if port not in left]
    rows = max(len(left), len(right), 1)
    height = rows * PIN_STEP
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}",
        "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
        "V {}", "S {}", "E {}",
        f"L 4 -40 -10 40 -10 {{}}", f"L 4 -40 {height - 10} 40 {height - 10} {{}}",
        f"L 4 -40 -10 -40 {height - 10} {{}}", f"L 4 40 -10 40 {height - 10} {{}}",
    ]
    for port in ports:
        side, row = (-1, left.index(port)) if port in left else (1, right.index(port))
        x, y = side * 60, row * PIN_STEP
        lines.append(f"L 7 {x} {y} {side * 40} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} {side * 35} {y - 4} 0 {0 if side < 0 else 1} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {height - 5} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} 0 -25 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"
