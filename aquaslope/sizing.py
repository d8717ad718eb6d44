"""Device sizes of each block from the gm/ID tables; the SPICE files are written by hand from this."""

import sys
from pathlib import Path

from aquaslope.gmid import Table

# block: (device, kind, L in um, gm/ID in 1/V, ID in A, W drawn in the netlist in um)
BLOCKS = {
    "ota": [
        ("input pair", "pmos", 1.0, 12.5, 625e-6, 800),
        ("tail", "pmos", 0.5, 12, 1.25e-3, 750),
        ("load cascode", "nmos", 0.3, 16, 625e-6, 160),
        ("load", "nmos", 0.5, 14, 625e-6, 150),
        ("second stage", "nmos", 1.0, 10.5, 600e-6, 120),
        ("second-stage load", "pmos", 0.5, 12, 600e-6, 360),
        ("CMFB pair", "pmos", 0.5, 9.5, 100e-6, 36),
        ("CMFB diode", "nmos", 0.5, 14, 100e-6, 24),
    ],
    "ota_shaper": [
        ("input pair", "pmos", 0.5, 15.5, 67e-6, 80),
        ("tail", "pmos", 0.5, 12, 133e-6, 80),
        ("load", "nmos", 0.5, 16, 67e-6, 24),
        ("second stage", "nmos", 0.5, 10, 300e-6, 30),
        ("second-stage load", "pmos", 0.5, 12, 300e-6, 180),
    ],
    "comparator": [
        ("preamplifier pair", "pmos", 0.3, 13, 40e-6, 20),
        ("second preamplifier pair", "pmos", 0.3, 12, 30e-6, 12),
        ("gain-stage pair", "pmos", 0.3, 10.5, 30e-6, 8),
    ],
    "bias": [
        ("core diode", "nmos", 4.0, 26, 2.5e-6, 20),
        ("output mirror", "pmos", 4.0, 10.5, 10e-6, 16),
    ],
}


def rows(table_folder, corner="tt"):
    tables = {kind: Table(Path(table_folder) / f"{kind}_{corner}.csv") for kind in ("nmos", "pmos")}
    for block, devices in BLOCKS.items():
        for name, kind, length, gm_id, current, drawn in devices:
            point = tables[kind].at(length, gm_id)
            width = current / point["id_per_um"]
            yield block, name, kind, length, gm_id, current, current * gm_id, width, drawn, point["vgs"]


def main(argv):
    folder = argv[0] if argv else "build/gmid"
    corner = argv[1] if len(argv) > 1 else "tt"
    print(f"{'block':<11} {'device':<34} {'L um':>5} {'gm/ID':>6} {'ID uA':>7} {'gm mS':>6} "
          f"{'W um':>7} {'drawn':>6} {'|Vgs|':>6}")
    for block, name, kind, length, gm_id, current, gm, width, drawn, vgs in rows(folder, corner):
        print(f"{block:<11} {name + ' (' + kind + ')':<34} {length:5.2f} {gm_id:6.1f} {current * 1e6:7.1f} "
              f"{gm * 1e3:6.2f} {width:7.1f} {drawn:6.1f} {vgs:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
