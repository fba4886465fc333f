# GDS input for the rule scripts

import argparse
import os
import sys
import traceback

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


class RuleLayout:
    def __init__(self, name, argv):
        self.name = name
        parser = argparse.ArgumentParser(prog=name)
        parser.add_argument("gds")
        parser.add_argument("--cell", help="top cell to check (default: the single top cell)")
        arguments = parser.parse_args(argv)
        self.path = arguments.gds

        # Read the file
        self.progress(f"reading {self.path}")
        if not os.path.isfile(self.path):
            raise RuleError(f"{self.path} is missing")
        try:
            with open(self.path, "rb") as stream:
                header = stream.read(4)
        except OSError as error:
            raise RuleError(f"{self.path} can't be read: {error.strerror}")

        # KLayout also accepts OASIS, DXF, CIF and others, so the GDS header is checked first.
        if header != GDS_HEADER:
            raise RuleError(f"{self.path} is not a GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(self.path)
        except RuntimeError as error:
            raise RuleError(f"{self.path} is garbled: {error}")
        self.dbu = self.layout.dbu

        # Pick the top cell
        tops = self.layout.top_cells()
        if arguments.cell is not None:
            self.cell = self.layout.cell(arguments.cell)
            if self.cell is None:
                raise RuleError(f"{self.path} has no cell {arguments.cell}")
        elif len(tops) == 0:
            raise RuleError(f"{self.path} has no top cell")
        elif len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RuleError(f"{self.path} has {len(tops)} top cells ({names}), choose one with --cell")
        else:
            self.cell = tops[0]
        self.progress(f"top cell {self.cell.name}, database unit {self.dbu:g} um")

    def progress(self, text):
        print(f"{self.name}: {text}", file=sys.stderr, flush=True)

    def violation(self, text):
        self.progress(f"violation {text}")

    def region(self, layer):
        """Return the flattened, merged shapes of a (layer, datatype) pair."""
        index = self.layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, value_um):
        """Convert a length in um to database units, which must be exact."""
        units = round(value_um / self.dbu)
        if abs(units * self.dbu - value_um) > 1e-9:
            raise RuleError(f"the database unit {self.dbu:g} um can't express {value_um:g} um")
        return units

    def um(self, units):
        return units * self.dbu


def run(name, check):
    """Run a check, turning failures into a message and exit status 1."""
    try:
        check(sys.argv[1:])
    except RuleError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"{name}: internal error: {error}", file=sys.stderr)
        traceback.print_exc()
        sys.exit(1)
