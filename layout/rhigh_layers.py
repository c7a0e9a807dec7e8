# rhigh marker layers for Magic's GDS

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # Magic writes rhigh without nSD and EXTBlock, which its own GDS reader
    # and the kit's deck both need. Copy pSD to nSD, and pSD with SalBlock
    # to EXTBlock, in every rhigh cell.
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        block = db.Region(cell.shapes(salblock))
        if implant.is_empty() or block.is_empty():
            sys.exit(f"rhigh_layers: {cell.name} has no pSD or SalBlock")
        cell.shapes(nsd).insert(implant.merged())
        cell.shapes(extblock).insert((implant + block).merged())
        count += 1
        print(f"rhigh_layers: marked {cell.name}")

    if count == 0:
        sys.exit("rhigh_layers: no rhigh cell found")
    layout.write(target)
    print(f"rhigh_layers: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rhigh_layers.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
