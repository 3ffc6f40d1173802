"""Ring, divide and gap codes, as the levels of the block's control inputs."""

RATIOS = (2, 4, 8, 16)
CODES = range(64)
GAP_CODES = range(8)


def thermometer(code):
    """sel1..sel15 and trim1..trim3 of a 6-bit ring code: four trim steps to each coarse element."""
    if code not in CODES:
        raise ValueError(f"ring code {code} is outside 0..63")
    coarse, fine = divmod(code, 4)
    return [int(k <= coarse) for k in range(1, 16)], [int(k <= fine) for k in range(1, 4)]


def divide_bits(ratio):
    """div1, div0 of a ratio: 00 /2, 01 /4, 10 /8, 11 /16."""
    if ratio not in RATIOS:
        raise ValueError(f"divide ratio {ratio} is not one of {RATIOS}")
    index = RATIOS.index(ratio)
    return index >> 1, index & 1


def gap_bits(code):
    """gap2, gap1, gap0 of a gap code."""
    if code not in GAP_CODES:
        raise ValueError(f"gap code {code} is outside 0..7")
    return code >> 2 & 1, code >> 1 & 1, code & 1


def sources(levels, resistance=100):
    """A source through a resistor for each control node, held at 0 or vdd from the start."""
    lines = []
    for node, level in levels.items():
        lines.append(f"v{node} {node}_src 0 {{{level}*vdd}}")
        lines.append(f"r{node} {node}_src {node} {resistance}")
    return "\n".join(lines)


def ring_levels(code):
    sel, trim = thermometer(code)
    return {**{f"sel{k}": bit for k, bit in enumerate(sel, 1)}, **{f"trim{k}": bit for k, bit in enumerate(trim, 1)}}
