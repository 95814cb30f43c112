# Settle switches in the drawn DDCC

## Cause

The first drawn DDCC held the settle switches as transmission gates, with the low-Vt NMOS halves in a substrate row and the PMOS halves in a row at vdd. The schematic had meanwhile become PMOS only, each switch in its pair well with its bulk on the well. LVS reported 8 nfet_01v8_lvt in the layout against 2 in the schematic, with an extra NMOS source/drain on yp1, yp2, yn1, yn2 and xs.

## Fix

The NMOS halves were removed and the PMOS switches moved into the pair islands. Each island holds two switches. The third switch of a well takes one of them, and the other island holds a dummy PMOS with every terminal on the well, so the four islands stay equal in shape and the two wells equal in area and edge.

## Run

`signoff run signoff/ddccta.toml --only drc,lvs` passed: ddcc 71 devices and 16 ports match, ta 75 devices and 7 ports, both clean in DRC.
