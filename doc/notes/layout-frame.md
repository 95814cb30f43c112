# Layout frame of the DDCCTA

## 1. Design

layout/ddccta.py is the frame on which the drawn DDCCTA is to be built. It draws plain rectangles with klayout.db on the kit's layers. The layer numbers are read at run time from the kit's KLayout layer properties (sky130A/libs.tech/klayout/tech/sky130A.lyp under $PDK_ROOT), and a layer name missing there stops the script. Every dimension is in um. rect() is the only place where geometry is snapped to the 0.005 um grid, and it snaps the corner and the size of a rectangle separately, so a 0.17 um cut stays 0.17 um wherever it lands. Output is written only below build/.

The frame contains the functions listed in Table 1.

| Function | Draws | Returns |
|---|---|---|
| mos(cell, kind, x, y, w, l, fingers) | pfet_01v8, pfet_01v8_lvt, nfet_01v8 or nfet_01v8_lvt with shared diffusions, nsdm or psdm, lvtn on the low-Vt kinds | gate (met1), source (met1), drain (met2), extent |
| mos_extent(kind, w, l, fingers) | nothing, the unit is drawn into a scratch layout | extent of a unit at the origin |
| tap_ring(cell, inner, implant) | tap ring of 0.5 um, contacted through licon, li1 and mcon to met1 | the four met1 sides |
| guarded_nwell(cell, box) | n-well with an n-tap ring inside its edge and a p-tap guard ring 0.5 um outside it | well and substrate sides (met1), extent |
| mim_cap(cell, x, y, w, l) | cap_mim_m3_1: capm w x l, met3 bottom plate 0.2 um larger, via3 array to a met4 top plate | top (met4), bottom (met3) |
| via_stack(cell, box, bottom, top) | one box on every metal from li1 up to met4, with cut arrays | a pin on each metal |
| port(cell, pin, name) | pin rectangle on the metal's pin purpose (68/16 on met1) and the name as text on its label purpose (68/5) | the pin box |
| write_gds(layout, path) | GDS file, refused outside build/ | the path |

In a MOS unit the gates run up the page into a poly contact bar 0.25 um above the diffusion. Every source and drain diffusion is 0.29 um long with one licon column. Sources and drains alternate from a source at the left end. The sources meet on a met1 bus below the unit and the drains on a met2 bar across its middle, so an even finger count has a source at both ends. A met2 route leaves a guarded well over its met1 rings.

## 2. Test cell

tests/cases/layout_frame_cell.py draws the cell frame_test into build/layout/frame_test.gds, and tests/cases/layout_frame_cell.spice is its netlist. The cell contains one guarded n-well holding a 4-finger pfet_01v8_lvt (W = 5 um, L = 5 um a finger) with its bulk on the n-tap ring, an nfet_01v8 (W = 2 um, L = 20 um), an nfet_01v8_lvt (W = 2 um, L = 1 um) and a cap_mim_m3_1 of 15.66 x 15.66 um. The NMOS row lies 0.6 um below the guard ring, which is its substrate tap. The ports are listed in Table 2.

| Port | Metal | Terminal |
|---|---|---|
| pfet_gate, pfet_source, pfet_drain | met2, outside the guard ring | pfet_01v8_lvt |
| well | met1, n-tap ring | pfet_01v8_lvt bulk |
| vss | met1, p-tap guard ring | substrate, NMOS bulk |
| nfet_gate, nfet_source | met1 | nfet_01v8 |
| nfet_drain | met2 | nfet_01v8 |
| nlvt_gate, nlvt_source | met1 | nfet_01v8_lvt |
| nlvt_drain | met2 | nfet_01v8_lvt |
| cap_top | met2, through via3 and via2 | MIM top plate (met4) |
| cap_bottom | met2, through via2 | MIM bottom plate (met3) |

The extracted junction areas of the input device add up to 2.9 um2 of drain and 4.35 um2 of source, which are the ad and as values of the DDCC netlist summed over its four fingers (0.725 and 1.0875 um2 a finger).

## 3. Commands

The tools were Magic 8.3.629, netgen 1.5.321 and KLayout 0.30.8, with the klayout module 0.30.12 in $PYTHON_EXE. All commands are run from the repository root unless a folder is named. None of them is a project check.

The Magic commands read two Tcl files kept in build/layout. magic_drc.tcl contains:

```
gds read $::env(GDS)
load $::env(TOP)
select top cell
puts "bbox: [box values]"
drc style drc(full)
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach {text boxes} [drc listall why] { puts "RULE [llength $boxes] :: $text" }
quit -noprompt
```

magic_extract.tcl contains:

```
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract all
ext2spice lvs
ext2spice -o $::env(TOP).ext.spice
quit -noprompt
```

The commands of the final run and their results are listed in Table 3.

| Step | Command | Result |
|---|---|---|
| GDS | `$PYTHON_EXE tests/cases/layout_frame_cell.py` | build/layout/frame_test.gds |
| Magic DRC | in build/layout: `GDS=frame_test.gds TOP=frame_test magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl` | style drc(full), DRC count 0, "No errors found." |
| KLayout DRC | `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$PWD/build/layout/frame_test.gds -rd top_cell=frame_test -rd report=$PWD/build/layout/frame_test.lyrdb -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1` | 236 rule categories, 0 items |
| Extraction | in build/layout/extract: `GDS=../frame_test.gds TOP=frame_test magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../magic_extract.tcl` | 4 pfet_01v8_lvt w=5 l=5, nfet_01v8 w=2 l=20, nfet_01v8_lvt w=2 l=1, cap_mim_m3_1 w=15.66 l=15.66, 13 ports |
| LVS | `netgen -batch lvs "build/layout/extract/frame_test.ext.spice frame_test" "tests/cases/layout_frame_cell.spice frame_test" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/layout/frame_test.lvs.out` | "Circuits match uniquely.", no property errors, 4 devices and 13 nets on each side |

Magic, KLayout and netgen each exit with status 0 when their check fails, or when no report or netlist is written. A result is therefore read from the output: the DRC count line, the number of items in the report database (klayout.rdb), and the "Final result" line of the LVS report with no "Property errors" line.

To show that each flow sees faults, copies were checked that carry one planted error each. The results are listed in Table 4.

| Planted fault | Flow | Result |
|---|---|---|
| 0.1 x 0.1 um met1 square added to the GDS | Magic DRC | 2 errors (met1.1, met1.6) |
| the same | KLayout DRC | 3 items (m1.1 twice, m1.6) |
| netlist with L = 10 um on the nfet_01v8 | LVS | match, with property errors |
| netlist with the nfet_01v8_lvt as nfet_01v8 | LVS | pin matching failed |
| netlist with the MIM at w = 15.0 um | LVS | match, with property errors |

A scratch cell in build/layout (variants.gds) covered units that the test cell does not reach: pfet_01v8 at W = 0.42 um with one and two fingers, pfet_01v8_lvt at W = 1 um, L = 0.35 um with three fingers, pfet_01v8 at W = 24 um, L = 1.5 um, nfet_01v8 and nfet_01v8_lvt at W = 0.42 um, L = 0.15 um, W = 1 um, L = 4 um with three fingers and W = 16 um, L = 4 um, a via stack from li1 to met4 and a 2 x 2 um MIM. It gave a DRC count of 0 in Magic and 0 items in KLayout with the commands of Table 3.

## 4. Failures met and mended

mos_extent() first stopped with "Object has been destroyed already in Cell.layout". The scratch layout was created inline and released by Python while its cell was still in use. The function now holds the layout in a local name.

The first KLayout run wrote no report although it exited with status 0. The deck opens a relative report path from the folder of the GDS file, so build/layout/frame_test.lyrdb became build/layout/build/layout/frame_test.lyrdb, which does not exist. Absolute paths are now given for the input and the report.

The first extraction wrote no netlist, again with status 0. With `extract path extract` the .ext file went into a subfolder, where ext2spice did not look. Magic is now started in the extraction folder.

The scratch cell first gave 358 Magic errors and 1107 KLayout items. Its placement script had laid the guarded wells on top of one another and drawn the NMOS tap ring across the device row. With the placement corrected, 4 psdm.1 items remained, because the NMOS ring implant stood 0.05 um from the guard rings' implant. The NMOS row was moved down by 1 um and both DRC flows were clean. The frame itself was not changed for either finding.

## 5. Result

frame_test is clean in Magic's full DRC (`drc style drc(full)`, count 0) and in the kit's KLayout deck on one thread (sky130A_mr.drc with FEOL, BEOL and off-grid checks, 0 items). Netgen with the kit's setup matches it uniquely to tests/cases/layout_frame_cell.spice, with no property errors. The lvt marker and the MIM are recognised, and every W and L is as in the netlist.
