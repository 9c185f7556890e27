"""The hand model's figures for a sizing at every corner, beside which the stage16 note sets the
schematic's. With --units and --side, the sizing's array is first set to that many units of
each side given, one table a side (the first look at stage16 from stage4's sizing).

    python runs/stage16/model.py designs/stage16.toml > runs/stage16/model.txt
    python runs/stage16/model.py designs/stage4.toml --units 16 --side 31 --side 12 --side 10
"""

import argparse
import dataclasses

from crisp import model, simulate, sizing


def table(design, label, data):
    print(f"hand model of {label}: supply current, pair transconductance, loop crossover, gate-bias corner")
    print("corner   supply_nA  gm_uS  crossover_kHz  fhp_Hz  element_pS")
    for corner in simulate.CORNERS:
        p = model.predict(design, corner, data)
        print(f"{corner:8s} {p['supply_current'] * 1e9:9.1f} {p['gm'] * 1e6:6.3f} {p['crossover'] / 1e3:14.2f} "
              f"{p['fhp']:7.1f} {p['element_conductance'] * 1e12:11.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("design")
    parser.add_argument("--units", type=int)
    parser.add_argument("--side", type=float, action="append", default=[])
    args = parser.parse_args(argv)
    design = sizing.load(args.design)
    data = model.load_fits()
    if not args.side:
        table(design, args.design, data)
        return
    units = args.units or design.capacitor.units
    for number, side in enumerate(args.side):
        if number:
            print()
        changed = dataclasses.replace(design, capacitor=dataclasses.replace(design.capacitor, units=units, w=side, l=side))
        table(changed, f"{args.design} with {units} units of {side:g} um", data)


if __name__ == "__main__":
    main()
