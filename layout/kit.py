"""KLayout side of the layout flow: the kit's device cells, and a picture of a drawn cell.

Runs under the PDK's KLayout Python ($PYTHON_EXE), outside the KLayout program.

    kit.py devices OUT.gds
    kit.py picture IN.gds OUT.png
"""
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
PYCELLS = os.path.join(TECH, "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# cell name, PCell, parameters; sizes as in analog/ladder.sp and analog/tap_tree.sp
DEVICES = [
    ("rppd_unit", "rppd", {"w": "0.5u", "l": "40u"}),
    ("nmos_switch", "nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    ("pmos_switch", "pmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    ("pmos_inverter", "pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    ("ptap_strip", "ptap1", {"w": "1u", "l": "20u"}),
    ("ptap_pad", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap_pad", "ntap1", {"w": "1u", "l": "1u"}),
]


def devices(path):
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    for name, pcell, parameters in DEVICES:
        proxy = layout.create_cell(pcell, "SG13_dev", parameters)
        if proxy is None or proxy.bbox().empty():
            sys.exit(f"kit: the {pcell} PCell drew nothing for {parameters}")
        static = layout.convert_cell_to_static(proxy.cell_index())
        layout.rename_cell(static, name)
        layout.delete_cell(proxy.cell_index())
    layout.write(path)


def picture(gds, png, pixels=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    commands = {"devices": (devices, 1), "picture": (picture, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != commands[sys.argv[1]][1] + 2:
        sys.exit(__doc__)
    function, _ = commands[sys.argv[1]]
    function(*sys.argv[2:])
