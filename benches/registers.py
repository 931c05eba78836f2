"""Register outputs for the bench decks: static code bits from the 1.8 V logic."""


def code_sources(name, width, code, suffix=""):
    """Static code bits, each through 1 kohm as a register output would drive them."""
    lines = []
    for bit in range(width):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"V{name}{bit}{suffix} {name}{bit}{suffix}_drv 0 {level}")
        lines.append(f"R{name}{bit}{suffix} {name}{bit}{suffix}_drv {name}{bit}{suffix} 1k")
    return lines
