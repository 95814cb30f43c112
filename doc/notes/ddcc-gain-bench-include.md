# DDCCTA definition in the DDCC fixture

## Cause

`signoff sim signoff/ddccta.toml ddcc_gain` stopped with "bench ddcc_gain instantiates none of the cells ddcc, ta". The DDCC fixture instantiates ddccta but did not include cells/ddccta.spice, so signoff found no path from the deck to the listed cells.

## Fix

benches/ddcc_fixture.sp now includes cells/ddccta.spice after the instance, as the biquad benches include their levels. The xoffset bench uses the same fixture.

## Run

The bench then ran on the extracted cells at all three corners.
