import sys

import pya


class CheckError(Exception):
    pass


def to_units(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise CheckError("%s of %g um is not a whole number of the database unit %g um" % (what, value, dbu))
    return int(round(count))


def number(value, digits):
    text = "%.*f" % (digits, value)
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def corners(box, dbu, digits):
    return " ".join(number(value * dbu, digits) for value in (box.left, box.bottom, box.right, box.top))


def read_top(path, name):
    # KLayout reads any layout format it recognises, so the first
    # record must be the GDS header, or the file compressed by gzip
    try:
        with open(path, "rb") as channel:
            start = channel.read(4)
    except OSError as error:
        raise CheckError("cannot read %s: %s" % (path, error.strerror))
    if start != b"\x00\x06\x00\x02" and start[:2] != b"\x1f\x8b":
        raise CheckError("%s is not a GDS file, it does not start with a GDS header record" % path)

    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s as GDS: %s" % (path, str(error).strip()))
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError("no cell %s in %s" % (name, path))
        return layout, cell
    tops = layout.top_cells()
    if len(tops) == 0:
        raise CheckError("no cell in %s" % path)
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CheckError("%d top cells in %s (%s) and none is named" % (len(tops), path, names))
    return layout, tops[0]


# the report on stdout, or in the file given
def write_report(lines, report):
    text = "\n".join(lines) + "\n"
    if report is None:
        sys.stdout.write(text)
    else:
        with open(report, "w") as channel:
            channel.write(text)


# exit 0 without violations, 1 with any, 2 when the check cannot run
def run(name, main):
    try:
        status = main()
    except CheckError as error:
        sys.stderr.write("%s: %s\n" % (name, error))
        status = 2
    except Exception as error:
        sys.stderr.write("%s: the check stopped: %s: %s\n" % (name, type(error).__name__, error))
        status = 2
    sys.stdout.flush()
    sys.exit(status)
