import shutil
from functools import lru_cache
from pathlib import Path

from gonsa.csa import schematic as csa_schematic
from gonsa.xschem import HEADER, SchematicError


class Sheet:
    def __init__(self, symbol_dir):
        self.symbol_dir = Path(symbol_dir)
        self.lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
        self.count = 0
        self.labels = 0

    def place(self, symbol, properties, nets):
        """An instance whose pins, named as in its symbol, go to the given nets."""
        pins = csa_schematic.symbol_pins_at(self.symbol_path(symbol))
        if sorted(name for name, _ in pins) != sorted(nets):
            raise SchematicError(f"the symbol {symbol} has pins {' '.join(name for name, _ in pins)}")
        row, column = divmod(self.count, 8)
        x, y = 400 * column, 300 * row
        self.count += 1
        # xschem looks for symbols only on its library path, so the block's symbol is named by its full path
        reference = symbol if symbol.startswith("devices/") else self.symbol_path(symbol).resolve()
        self.lines.append(f"C {{{reference}}} {x} {y} 0 0 {{{properties}}}\n")
        for name, (dx, dy) in pins:
            self.labels += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={nets[name]}}}\n")

    def symbol_path(self, symbol):
        if symbol.startswith("devices/"):
            return xschem_devices() / symbol.removeprefix("devices/")
        return self.symbol_dir / symbol

    def element(self, kind, name, value, plus, minus):
        self.place(f"devices/{kind}.sym", f'name={name} value="{escape(value)}"', {"p": plus, "m": minus}
                   if kind != "res" else {"P": plus, "M": minus})

    def controlled(self, kind, name, value, plus, minus, control_plus, control_minus):
        self.place(f"devices/{kind}.sym", f'name={name} value="{escape(value)}"',
                   {"p": plus, "m": minus, "cp": control_plus, "cm": control_minus})

    def code(self, name, text):
        self.count += 1
        self.lines.append(f"C {{devices/code_shown.sym}} -800 {300 * self.count} 0 0 "
                          f'{{name={name} only_toplevel=false value="{escape(text)}"}}\n')

    def text(self):
        return "".join(self.lines)


def escape(text):
    return text.replace("\\", "\\\\").replace('"', '\\\\"').replace("{", "\\{").replace("}", "\\}")


@lru_cache(maxsize=None)
def xschem_devices():
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH")
    devices = Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    if not devices.is_dir():
        raise SchematicError(f"xschem has no symbol library at {devices}")
    return devices
