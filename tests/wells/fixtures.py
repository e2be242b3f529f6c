# Well junction test layouts

import os

import klayout.db as db

OUT = "build/tests/wells"

ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL1_TEXT = (8, 25)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


class Fixture:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def draw(self, spec, shape):
        self.top.shapes(self.layout.layer(*spec)).insert(shape)

    def well(self, x1, y1, x2, y2):
        self.draw(NWELL, box(x1, y1, x2, y2))

    def tap(self, x, y, net=None, kind="n", contacted=True):
        """A 2 um square tap at (x, y), contacted to Metal1 and labelled with net."""
        self.draw(ACTIV, box(x - 1, y - 1, x + 1, y + 1))
        if kind == "p":
            self.draw(PSD, box(x - 1.2, y - 1.2, x + 1.2, y + 1.2))
        if contacted:
            self.draw(CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
            self.draw(METAL1, box(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        if net:
            self.draw(METAL1_TEXT, db.DText(net, db.DTrans(db.DVector(x, y))))

    def save(self):
        self.layout.write(os.path.join(OUT, self.name + ".gds"))
        print(f"fixture {self.name}", flush=True)


def one_well(name="wj_one", ptap=True, label="W"):
    cell = Fixture(name)
    cell.well(0, 0, 10, 20)
    cell.tap(5, 10, label)
    if ptap:
        cell.tap(14, 10, "B", kind="p")
    cell.save()


def two_wells():
    cell = Fixture("wj_two")
    cell.well(0, 0, 10, 20)
    cell.tap(5, 10, "W1")
    cell.well(14, 0, 20, 8)
    cell.tap(17, 4, "W2")
    cell.tap(24, 10, "B", kind="p")
    cell.save()


def floating_well():
    cell = Fixture("wj_floating")
    cell.well(0, 0, 10, 20)
    cell.tap(5, 10, "W")
    cell.well(14, 0, 20, 8)
    cell.tap(24, 10, "B", kind="p")
    cell.save()


def no_well():
    cell = Fixture("wj_no_well")
    cell.tap(14, 10, "B", kind="p")
    cell.save()


def garbled():
    with open(os.path.join(OUT, "wj_garbled.gds"), "w") as handle:
        handle.write("this is no GDS stream\n")
    print("fixture wj_garbled", flush=True)


def main():
    os.makedirs(OUT, exist_ok=True)
    one_well()
    one_well("wj_no_ptap", ptap=False)
    one_well("wj_unlabelled", label=None)
    two_wells()
    floating_well()
    no_well()
    garbled()


if __name__ == "__main__":
    main()
