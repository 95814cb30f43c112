# Wire estimates in the drawn schematics

## Cause

The first LVS of the drawn DDCC and TA stopped before netgen with "the schematic holds ideal elements, which can't be drawn". The wire-load estimates of cells/ddcc.spice (CWA to CPGP) and cells/ta.spice (CWSP to CWC) are plain capacitors with no layout counterpart.

## Fix

Both groups were removed from the schematics. Extraction now gives the wiring and bottom-plate capacitance, and no device changed.

## Run

`signoff run signoff/ddccta.toml --only lvs` then matched the TA and went on to compare the DDCC.
