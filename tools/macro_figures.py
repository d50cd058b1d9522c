"""Prints the macro's outline area from its GDS and the extracted wiring capacitance on its sensitive nets."""

import argparse
import pathlib
import resource
import sys

import gdstk

import net_capacitance

# Figure name and the net's name in the flat extraction
NETS = [("sum_wiring_ff", "sum"), ("ota_out_wiring_ff", "ota_out"), ("ain_wiring_ff", "xbody_ain")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--cell", default="pyro_channel")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.netlist):
        if not path.is_file():
            sys.exit(f"Error: no file at {path}")

    cell = next((cell for cell in gdstk.read_gds(arguments.gds).top_level() if cell.name == arguments.cell), None)
    if cell is None:
        sys.exit(f"Error: {arguments.gds} has no top cell {arguments.cell}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")
    print(f"area_mm2 = {(x1 - x0) * (y1 - y0) * 1e-6:.4f}")

    total = net_capacitance.capacitance(arguments.netlist)
    missing = [net for _, net in NETS if net not in total]
    if missing:
        sys.exit(f"Error: no capacitor on {', '.join(missing)} in {arguments.netlist}")
    for name, net in NETS:
        print(f"{name} = {total[net] * 1e15:.1f}")

    # COST OF THE RUN
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {own.ru_utime + own.ru_stime:.2f}")


if __name__ == "__main__":
    main()
