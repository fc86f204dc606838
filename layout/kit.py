"""Device cells from the kit's PCells, and pictures of drawn cells, under the kit's KLayout Python."""
import argparse
import os
import pathlib
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
PYCELLS = os.path.join(TECH, "python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sizing"))

import capacitors  # noqa: E402
import klayout.db as db  # noqa: E402
import ladder as sizing  # noqa: E402

# switch and inverter sizes as in analog/tap_tree.sp
DEVICES = [
    ("rppd_unit", "rppd", {"w": sizing.UNIT_W, "l": sizing.UNIT_L}),
    ("nmos_switch", "nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    ("pmos_switch", "pmosHV", {"w": "0.3u", "l": "0.4u", "ng": "1"}),
    ("pmos_inverter", "pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    ("ptap_strip", "ptap1", {"w": "1u", "l": "20u"}),
    ("ptap_pad", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap_pad", "ntap1", {"w": "1u", "l": "1u"}),
]

# reference and its ota, sizes as in analog/reference.sp and analog/ota.sp
DEVICES += [
    ("pmos_unit", "pmos", {"w": "4u", "l": "16u", "ng": "1"}),
    ("pmos_load", "pmos", {"w": "4u", "l": "32u", "ng": "1"}),
    ("pmos_powerdown", "pmos", {"w": "0.3u", "l": "4u", "ng": "1"}),
    ("nmos_pair", "nmos", {"w": "4u", "l": "64u", "ng": "1"}),
    ("nmos_cascode", "nmos", {"w": "4u", "l": "16u", "ng": "1"}),
    ("nmos_fold", "nmos", {"w": "1u", "l": "16u", "ng": "1"}),
    ("ntap_strip", "ntap1", {"w": "1u", "l": "20u"}),
]
DEVICES += [(capacitors.unit_name(side), "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
            for side in sorted({side for *_, side, _ in capacitors.capacitors()})]

# start-up, sizes as in analog/startup.sp; startup.py names its transistors the same way
DEVICES += [(f"{kind}_{w}_{l}".replace(".", "p").replace("u", ""), kind, {"w": w, "l": l, "ng": "1"})
            for kind, w, l in [
                ("nmos", "0.15u", "0.13u"), ("nmos", "0.15u", "0.5u"), ("nmos", "0.3u", "0.13u"),
                ("nmos", "0.3u", "0.5u"), ("nmos", "0.3u", "4u"), ("nmos", "0.3u", "20u"),
                ("nmos", "0.5u", "4u"), ("nmos", "0.5u", "8u"), ("nmos", "1u", "8u"),
                ("nmos", "1u", "16u"), ("nmos", "2u", "8u"),
                ("pmos", "0.3u", "0.13u"), ("pmos", "0.3u", "0.5u"), ("pmos", "0.3u", "2u"),
                ("pmos", "0.3u", "4u"), ("pmos", "0.3u", "20u"), ("pmos", "1u", "16u"), ("pmos", "2u", "2u"),
                ("pmos", "2u", "16u"), ("pmos", "4u", "16u")]]
DEVICES += [
    ("rhigh_unit", "rhigh", {"w": "0.5u", "l": "150u"}),
    ("cmim_36", "cmim", {"w": "36u", "l": "36u"}),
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
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # longer side at the given size, with a margin for the scale bar
    extent = view.active_cellview().cell.dbbox()
    scale = pixels / max(extent.width(), extent.height())
    view.save_image(png, round(extent.width() * scale) + 40, round(extent.height() * scale) + 60)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("devices", help="write the device cells into one GDS")
    command.add_argument("out")
    command = commands.add_parser("picture", help="write a PNG of a GDS's top cell")
    command.add_argument("gds")
    command.add_argument("png")
    args = parser.parse_args(argv)

    if args.command == "devices":
        devices(args.out)
    else:
        picture(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
