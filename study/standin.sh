#!/bin/bash
# The steps bench on the extraction of cdac12 with the slot plate taken
# off each LTOP, at the three corners: make measure, then signoff sim
# with study/standin.toml. Prints the figures of each corner.
set -eu
cd "$(dirname "$0")/.."
make measure
for corner in tt ss_cold ff_hot; do
    signoff sim study/standin.toml standin --corner "$corner" --samples 0 | grep "^standin $corner:"
done
