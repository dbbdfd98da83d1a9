#!/usr/bin/env python3
"""Model and condition cards for running a deck by hand, as signoff writes them for a corner."""
import argparse
import os
import sys

CORNERS = {
    "tt": {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 3.3, "temp": 27, "vddd": 1.2},
    "slow": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.7, "temp": -40, "vddd": 1.08},
    "fast": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 3.6, "temp": 125, "vddd": 1.32},
}


def header(corner, temp=None, vdd=None, seed=None, **override):
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner}: {', '.join(CORNERS)}")
    setting = dict(CORNERS[corner])
    if temp is not None:
        setting["temp"] = temp
    if vdd is not None:
        setting["vdd"] = vdd
    setting.update({key: value for key, value in override.items() if value is not None})
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = setting["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{setting['res']}{end}",
                "CAP": f"cap_{setting['cap']}{end}", "HBT": f"hbt_{setting['hbt']}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {setting['temp']}",
              f".param vdd={setting['vdd']}", f".param vddd={setting['vddd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {folder}/{name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--spiceinit", help="also write .spiceinit into this folder")
    arguments = parser.parse_args()
    if arguments.spiceinit:
        with open(os.path.join(arguments.spiceinit, ".spiceinit"), "w") as file:
            file.write(spiceinit())
    sys.stdout.write(header(arguments.corner, arguments.temp, arguments.vdd, arguments.seed))


if __name__ == "__main__":
    main()
