#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_frame_cell.py  test cell of the DDCCTA layout frame
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import ddccta as frame  # noqa: E402
from ddccta import Pin  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "frame_test.gds"
PORT_REACH = 1.0   # um from the guard ring to a port pad


def pad(x, y, size=1.0):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def main():
    layout = frame.new_layout()
    top = layout.create_cell("frame_test")

    # input device in its guarded well
    pfet = frame.mos(top, "pfet_01v8_lvt", 0, 0, w=5, l=5, fingers=4)
    guard = frame.guarded_nwell(top, pfet["extent"])
    left, bottom, right, upper = guard["extent"]

    # gate up, source left, drain right, all on met2
    gate = pfet["gate"].box
    centre = (gate[0] + gate[2]) / 2
    frame.via_stack(top, (centre - 0.3, gate[1], centre + 0.3, gate[3]), "met1", "met2")
    frame.rect(top, "met2.drawing", (centre - 0.15, gate[1], centre + 0.15, upper + PORT_REACH))
    frame.port(top, Pin("met2", frame.rect(top, "met2.drawing", pad(centre, upper + PORT_REACH))), "pfet_gate")

    source = pfet["source"].box
    frame.via_stack(top, (source[0], source[1], source[0] + 0.6, source[3]), "met1", "met2")
    frame.rect(top, "met2.drawing", (left - PORT_REACH, source[1], source[0] + 0.6, source[3]))
    middle = (source[1] + source[3]) / 2
    frame.port(top, Pin("met2", frame.rect(top, "met2.drawing", pad(left - PORT_REACH, middle))), "pfet_source")

    drain = pfet["drain"].box
    frame.rect(top, "met2.drawing", (drain[0], drain[1], right + PORT_REACH, drain[3]))
    middle = (drain[1] + drain[3]) / 2
    frame.port(top, Pin("met2", frame.rect(top, "met2.drawing", pad(right + PORT_REACH, middle))), "pfet_drain")

    # well and substrate taps
    for name, side in (("well", guard["well"][1]), ("vss", guard["substrate"][1])):
        middle = (side.box[0] + side.box[2]) / 2
        frame.port(top, side, name, (middle - 0.5, side.box[1], middle + 0.5, side.box[3]))

    # NMOS row under the guard ring, which serves as their substrate tap
    row = bottom - 0.6 - frame.mos_extent("nfet_01v8", 2, 20)[3]
    nfet = frame.mos(top, "nfet_01v8", 0, row, w=2, l=20)
    nlvt_x = nfet["extent"][2] + 1.0 - frame.mos_extent("nfet_01v8_lvt", 2, 1)[0]
    nlvt = frame.mos(top, "nfet_01v8_lvt", nlvt_x, row, w=2, l=1)
    for device, prefix in ((nfet, "nfet"), (nlvt, "nlvt")):
        for terminal in ("gate", "source", "drain"):
            frame.port(top, device[terminal], f"{prefix}_{terminal}")

    # bulk-input capacitor right of the well
    cap = frame.mim_cap(top, right + 4.0, 0, 15.66, 15.66)
    plate = cap["bottom"].box
    centre = (plate[0] + plate[2]) / 2
    frame.rect(top, "met3.drawing", (centre - 0.5, plate[1] - 2.0, centre + 0.5, plate[1]))
    stack = frame.via_stack(top, (centre - 0.5, plate[1] - 2.0, centre + 0.5, plate[1] - 1.0), "met2", "met3")
    frame.port(top, stack["met2"], "cap_bottom")

    plate_top = cap["top"].box
    middle = (plate_top[1] + plate_top[3]) / 2
    frame.rect(top, "met4.drawing", (plate_top[2] - 0.5, middle - 0.5, plate[2] + 3.0, middle + 0.5))
    stack = frame.via_stack(top, (plate[2] + 2.0, middle - 0.5, plate[2] + 3.0, middle + 0.5), "met2", "met4")
    frame.port(top, stack["met2"], "cap_top")

    print(frame.write_gds(layout, OUTPUT))


if __name__ == "__main__":
    main()
