# gledac

gledac sizes redundant split-capacitor DACs for SAR converters on IHP SG13G2 and draws the array in Magic. It evaluates the unified description of redundant SAR conversion in the thesis on SAR ADCs with digital redundancy (sections 3 and 5) and is run from tclsh. The first design is `cdac12`, a 12-bit, 15-cycle differential array with merged-capacitor switching, built from 1.2 V sg13_lv devices and unit `cap_cmim` capacitors.

The whole differential array (doc/array.rst) is planned by `gledac build` and drawn from the capacitor leaf cells (doc/cells.rst) and the bottom-plate switch (doc/switch.rst). It passes DRC, LVS, extraction and the project's own rule checks, and the switch is characterised at three corners. The behavioural SAR loop (doc/sar.rst) is written. The MSB block deals the sides that face its dummy ring to C2, C3 and C4 in proportion to their units and keeps its taps between spare sites, so the three capacitors agree per MIM within 0.003 percent in the extraction. The arrays carry the kit's NoMetFiller marker, under which Magic extracts the metal as drawn. The LTOP trim of -13 units is drawn for Cp of 13.1 units, which leaves out the 22.9 units that Magic's extraction books through the 0.24 um gaps of Metal5 and that a field solve of those slots does not find (doc/array.rst). The steps bench (doc/steps.rst) gives DNL, INL and the missing codes at three corners, on signoff's netlist and with the slot plate taken off. The settle, excursion and noise benches are not written yet. Every item that is still open is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | draws the leaf cells from cells/*.tcl with Magic and writes build/mag/*.mag and build/gds/*.gds, writes the switch schematics to build/spice, and builds the array: `gledac build`, then the Magic script that it writes, into build/gds/cdac12.gds and build/lef/cdac12.lef |
| `make measure` | extracts the array with `signoff extract`, measures the slots under each LTOP sheet with rules/array.py, and prints the capacitance per MIM of both arrays and of each capacitor, the spread of C2 to C4 per MIM, the couplings to TOP, Cp of LTOP and the trim that follows, in build/cdac12.trim (doc/array.rst) |
| `make trim` | as `make measure`, and fails unless Cp lies within the trim range, so that build/cdac12.trim holds the trim |
| `make test` | builds, runs `make rules` and `make measure`, the tcltest suite (tests/all.tcl) and then `bin/gledac check`, which ends with `signoff run signoff/cdac12.toml` |
| `bin/gledac weights -n N -m M -p "p_1 ... p_M"` | prints W, z0, OR and q of a redundant array (sections 3.1 and 3.2 of the thesis) |
| `bin/gledac split -p "p_1 ... p_M" -msb 3 -k 4 -cx auto` | sizes the split array, its LSB excursion, Cx, the switching energy and the LTOP trim (sections 5.1 to 5.3, doc/sizing.rst) |
| `bin/gledac noise -vref 1.2 -ktc 0.3lsb` | sizes the unit capacitor, estimates the area of the array and sizes the comparator noise of the benches (doc/sizing.rst) |
| `bin/gledac build ?-trim FILE? ?-extracted FILE -slots FILE?` | plans the differential array (doc/array.rst), prints its sizes, the Cx ring, the centroid error of each capacitor and the area, refuses a floorplan past 100,000 um2, and writes build/spice/cdac12.spice and build/cdac12/tile.tcl; with -extracted and the report of rules/array.py it measures the extracted array and writes the trim |
| `bin/gledac sar -n N -m M -p "p_1 ... p_M"` | runs the behavioural SAR loop on a ramp and a sine with optional analog weights, comparator offsets and noise, and prints DNL, INL, missing codes and ENOB (doc/sar.rst) |
| `bin/gledac rules FILE.gds ?-top CELL?` | measures the wide-metal space rules of the specification (rules/metal_space.py) and LU.b, the distance of every N+ area outside a well from a substrate tie (rules/latchup.py), on a layout with KLayout, prints each violation with its place and the farthest N+ distance, and exits 1 on any |
| `bin/gledac check` | runs `gledac rules` on the array and the switch cells and the array's own checks (rules/array.py: dummy ring and Cx rings, shield, lines under plates, VSS TopMetal1 keep-out, the NoMetFiller marker and the LEF's obstruction), then `signoff run signoff/cdac12.toml`; `-only rules` leaves signoff out |
| `make rules` | runs `gledac rules` on every leaf cell and on the array; `make test` runs it before the tcltest suite |

`bin/gledac COMMAND -help` lists the options of a command and their ranges. A list such as `-p` is one argument, so it is quoted in a shell. Each command prints `NAME = VALUE` lines. Bad input is refused with a one-line message on stderr and exit code 1, before any figure is printed.

The examples below run as typed from the root of the repository. Each shows some of the lines that it prints.

```
$ bin/gledac weights -n 12 -m 15 -p "2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1"
W = {1744 1002 576 330 190 108 62 36 20 12 6 4 2 2 1}
OR = 0
q = {304 174 99 57 32 19 11 6 4 2 2 1 1 0 0}

$ bin/gledac split -p "2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1" -msb 3 -k 4 -cx auto
C = {872 501 288 660 380 216 124 72 40 24 12 8 4 4}
px = 39
Cs = 568.00
VLSB_MAX = 1.3966
VLSB_WITHIN_LIMITS = yes
E_CR2 = 583.84

$ bin/gledac noise -vref 1.2 -ktc 0.3lsb
UNIT_SIDE = 1.15
KTC_LSB = 0.0887
AREA = 80747

$ bin/gledac build -trim cells/cdac12.trim
RING_SITES = 245
Cx = 276
Cs = 608.00
TRIM_APPLIED = -13
AREA_UM2 = 98638
```

## Tools

The build needs tclsh 8.6 with tcllib, GNU make, Magic and the IHP SG13G2 kit. It reads the kit from `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` at /opt/pdk unless it is set, and stops with an error naming the path when the kit is missing there. The tcltest suite also runs Magic and ngspice, so it needs both on the path. `make test` takes about 25 minutes on two cores, most of it in the benches (651 s, of which the 23 runs of the steps bench take 460 s of run time), the planted faults (326 s), the DRC of the array (229 s) and the tcltest suite (24.7 minutes in a `.ci/run` of commit c868eca on a fresh clone held to two cores, with an empty HOME). Sign-off needs `signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck, Magic extraction, netgen and ngspice. `signoff` is a tool this project needs and does not contain.

Only `SIGNOFF PASS`, the last line of `signoff run signoff/cdac12.toml`, means that the design is signed off. While items are open the last line reads `SIGNOFF OPEN`, and each open item stands in signoff/pending with its reason. The specification is signoff/cdac12.limits.toml, copied unchanged from the project's lock.

## Layout of the repository

| path | contents |
|---|---|
| bin/gledac | command-line entry |
| lib/gledac/ | the Tcl package |
| cells/ | leaf cells as Magic Tcl scripts, with a SPICE schematic for each (the switch schematics are written by cells/switch_netlist.tcl) |
| benches/ | ngspice testbenches run by `signoff`, and the command of the steps bench (benches/steps.tcl) |
| rules/ | the project's own layout rule checks, KLayout Python run by `gledac rules` |
| signoff/ | cdac12.toml, the locked limits and the pending list |
| tests/ | tcltest files, run by tests/all.tcl; tests/misses lists the known failing cases, which are printed and do not fail the run |
| doc/ | the array, cell, switch and steps bench descriptions, the sizing, per-corner results, the design review, and two scripts of checks made once (doc/slot_field.py, doc/slot_cut.py) |
| study/ | one-off studies that the documents cite, each run by the command its document names: the extraction with and without the NoMetFiller marker (study/nofill_marker.sh) and the steps bench with the slot plate taken off at three corners (study/standin.sh) |
| .ci/run | installs what is missing and runs `make test` |
