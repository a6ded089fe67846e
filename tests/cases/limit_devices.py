"""Devices at the generator's limits, as a scratch sign-off project: python tests/cases/limit_devices.py FOLDER

Run `signoff run signoff/primitives.toml --only drc,lvs` inside FOLDER. The folder needs a copy of
signoff/primitives.limits.toml beside it; the lock check is not part of this probe."""

import sys
from pathlib import Path

from aldlay import draw, mos
from aldlay.tech import technology

tech = technology()
CASES = {
    "n_min": ("sg13_hv_nmos", 0.3, 0.45, 1, "both"),
    "p_min": ("sg13_hv_pmos", 0.3, 0.4, 1, "both"),
    "n_top": ("sg13_hv_nmos", 0.6, 0.45, 2, "top"),
    "p_bottom": ("sg13_hv_pmos", 3.0, 0.4, 3, "bottom"),
    "n_wide": ("sg13_hv_nmos", mos.kit_range(tech, "sg13_hv_nmos")[0][1] / 1000, 0.45, 1, "both"),
    "p_wide": ("sg13_hv_pmos", mos.kit_range(tech, "sg13_hv_pmos")[0][1] / 1000, 0.4, 1, "top"),
    "n_long": ("sg13_hv_nmos", 2.0, mos.kit_range(tech, "sg13_hv_nmos")[1][1] / 1000, 2, "bottom"),
    "n_many": ("sg13_hv_nmos", 20.0, 2.0, 20, "both"),
    "p_odd": ("sg13_hv_pmos", 1.05, 0.65, 3, "both"),
}

folder = Path(sys.argv[1])
for name, (model, width, length, fingers, straps) in CASES.items():
    layout = draw.new_layout()
    mos.draw_mos(layout.create_cell(name), model, width, length, fingers, straps)
    draw.write(layout, folder / "build" / f"{name}.gds")
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "cells" / f"{name}.spice").write_text(
        f".subckt {name} D G S B\nXM1 D G S B {model} w={width:g}u l={length:g}u ng={fingers} m=1\n.ends\n")
(folder / "signoff").mkdir(parents=True, exist_ok=True)
names = ", ".join(f'"{name}"' for name in CASES)
(folder / "signoff" / "primitives.toml").write_text(
    f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{names}]\n'
    'layout = "build/{cell}.gds"\nschematic = "cells/{cell}.spice"\n')
