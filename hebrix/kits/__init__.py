# Kit registry

import importlib

KITS = {"sg13g2": "sg13g2", "ihp-sg13g2": "sg13g2", "sky130a": "sky130a", "sky130": "sky130a"}


def load(name):
    if not isinstance(name, str) or name not in KITS:
        raise ValueError(f"kit = {name!r} is not one of {', '.join(sorted(KITS))}")
    return importlib.import_module(f"{__name__}.{KITS[name]}").KIT
