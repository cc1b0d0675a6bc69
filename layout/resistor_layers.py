"""Add the implant layers that Magic leaves out of rppd and rhigh resistors in an SG13G2 GDS."""

import argparse

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
ACTIV = (1, 0)
SALBLOCK = (28, 0)
RES = (24, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses the resistor poly by 0.18 um (Rppd.d, Rhi.e); gaps under 0.31 um
# between neighbours are closed (EXTB.b)
EXTBLOCK_ENCLOSURE = 0.18
EXTBLOCK_SPACE = 0.31


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def add_layers(layout, kind):
    top = layout.top_cell()
    dbu = layout.dbu

    # rsil carries RES and needs nothing
    bodies = region(layout, top, POLYRES).merged() - region(layout, top, RES)
    if bodies.is_empty():
        raise SystemExit(f"no {kind} bodies (PolyRes {POLYRES[0]}/{POLYRES[1]}) in the top cell")

    poly = (region(layout, top, GATPOLY) + bodies).merged().interacting(bodies)
    salblock = region(layout, top, SALBLOCK).interacting(bodies)
    grow = round(EXTBLOCK_ENCLOSURE / dbu)
    close = round(EXTBLOCK_SPACE / 2 / dbu)
    extblock = (poly.sized(grow) + salblock).merged().sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)

    # rhigh takes nSD identical to its pSD (Rhi.b), so that pSD must hold no diffusion
    if kind == "rhigh":
        psd = region(layout, top, PSD).merged().interacting(bodies)
        shared = psd.interacting(region(layout, top, ACTIV))
        if not shared.is_empty():
            box = shared.bbox()
            raise SystemExit(f"pSD over rhigh also covers Activ near {box}: move the diffusion away")
        top.shapes(layout.layer(*NSD)).insert(psd)

    return bodies.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file, rewritten in place")
    parser.add_argument("--kind", choices=["rhigh", "rppd"], required=True,
                        help="resistor type of every PolyRes body in the top cell")
    parser.add_argument("--output", help="write here instead of in place")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    count = add_layers(layout, args.kind)
    layout.write(args.output or args.gds)
    print(f"{args.gds}: layers added over {count} {args.kind} bodies")


if __name__ == "__main__":
    main()
