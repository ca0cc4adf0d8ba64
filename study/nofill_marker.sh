#!/bin/bash
# The extraction of cdac12 with and without the NoMetFiller marker:
# signoff extract on build/gds/cdac12.gds and on a copy without 160/0,
# compared net pair by net pair (doc/array.rst). Leaves the extraction
# with the marker in build/extracted/cdac12.spice, as make measure does.
set -eu
cd "$(dirname "$0")/.."
make build/gds/cdac12.gds
mkdir -p build/nomarker
klayout -b -r study/drop_marker.py -rd src=build/gds/cdac12.gds -rd dst=build/nomarker/cdac12.gds
signoff extract -D array=nomarker signoff/cdac12.toml cdac12
mv build/extracted/cdac12.spice build/nomarker/cdac12.spice
signoff extract signoff/cdac12.toml cdac12
tclsh study/compare_extractions.tcl build/extracted/cdac12.spice build/nomarker/cdac12.spice
