#!/usr/bin/env python3
"""Unit mismatch of the devices that set the trip, from one fixed-seed ngspice run at tt, 27 C.

Run by hand (python3 benches/model/units.py FOLDER); the model bench's sigmas are typed in from it.
Every instance draws its own mismatch, so 200 copies of a device in one run give its sigma.
"""
import os
import pathlib
import subprocess
import sys

import numpy

COUNT = 200
SEED = 1
MODELS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
PMOS_UNIT = "w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
NMOS_FOLD = "w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
OTA_PAIR = "w=4u l=64u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
OTA_LOAD = "w=4u l=32u ad=1.36p as=1.36p pd=8.68u ps=8.68u"


def deck(count=COUNT, seed=SEED):
    lines = [
        "scitrip unit mismatch, one fixed seed",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".option seed={seed}",
        ".temp 27",
        "vdd vdd 0 1.2",
        "vdp dp 0 0.6",
        "vdn dn 0 0.4",
        "vdl dl 0 0.6",
        # gates from diodes at the reference's currents: a flat unit, a collector, half a flat unit
        "iref_p gp 0 0.365u",
        f"xrefp gp gp vdd vdd sg13_lv_pmos {PMOS_UNIT}",
        "iref_n vdd gn 0.34u",
        f"xrefn gn gn 0 0 sg13_lv_nmos {NMOS_FOLD}",
        "iref_l gl 0 0.18u",
        f"xrefl gl gl vdd vdd sg13_lv_pmos {OTA_LOAD}",
    ]
    for index in range(count):
        lines += [
            f"ir{index} 0 r{index} 1u",
            f"xr{index} r{index} 0 0 rppd w=0.5u l=40u",
            f"vmp{index} dp{index} dp 0",
            f"xmp{index} dp{index} gp vdd vdd sg13_lv_pmos {PMOS_UNIT}",
            f"vmn{index} dn dn{index} 0",
            f"xmn{index} dn{index} gn 0 0 sg13_lv_nmos {NMOS_FOLD}",
            f"iq{index} 0 q{index} 40n",
            f"xq{index} vdd q{index} 0 0 npn13G2 Nx=1 selft=0",
            f"ion{index} vdd on{index} 0.18u",
            f"xon{index} on{index} on{index} 0 0 sg13_lv_nmos {OTA_PAIR}",
            f"ioh{index} vdd oh{index} 0.198u",
            f"xoh{index} oh{index} oh{index} 0 0 sg13_lv_nmos {OTA_PAIR}",
            f"vop{index} dl{index} dl 0",
            f"xop{index} dl{index} gl vdd vdd sg13_lv_pmos {OTA_LOAD}",
        ]
    lines += [".control", "set num_threads=1", "op", "set wr_vecnames", "wrdata units.txt all", ".endc", ".end", ""]
    return "\n".join(lines)


def sigmas(path, count=COUNT):
    names, values = pathlib.Path(path).read_text().splitlines()[:2]
    readings = dict(zip(names.split(), (float(value) for value in values.split())))
    column = lambda pattern: numpy.array([readings[pattern.format(index)] for index in range(count)])  # noqa: E731
    relative = lambda values: float(numpy.std(values, ddof=1) / abs(numpy.mean(values)))  # noqa: E731
    pair, raised = column("on{}"), column("oh{}")
    gm_id = numpy.log(1.1) / float(numpy.mean(raised) - numpy.mean(pair))
    return {
        "rppd_unit_pct": 100 * relative(column("r{}")),
        "pmos_unit_pct": 100 * relative(column("vmp{}#branch")),
        "nmos_fold_pct": 100 * relative(column("vmn{}#branch")),
        "npn_vbe_mv": 1e3 * float(numpy.std(column("q{}"), ddof=1)),
        "ota_pair_vgs_mv": 1e3 * float(numpy.std(pair, ddof=1)),
        "ota_pair_gm_id": gm_id,
        "ota_load_pct": 100 * relative(column("vop{}#branch")),
    }


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "units.sp").write_text(deck())
    env = dict(os.environ, PDK="ihp-sg13g2",
               SPICE_USERINIT_DIR=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"))
    result = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "units.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "units.txt").is_file():
        print("units: ngspice failed, see units.log", file=sys.stderr)
        return 1
    for name, value in sigmas(folder / "units.txt").items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/model/units"))
