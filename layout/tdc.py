# TDC layout

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "shevrin_tdc.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
}

# kit rules behind the pitches, in um
GATE = 0.13
CONT = 0.16
CONT_PITCH = 0.34
CONT_IN_ACTIV = 0.07
VIA = 0.19
FINGER_PITCH = 0.51
SLOT_GRID = 0.8

# rows: the line above the shared ground rail, the samplers below it
LINE_SUPPLY_Y = 6.6
SAMPLER_SUPPLY_Y = -5.7
LINE_N_EDGE = 0.6
LINE_P_EDGE = 3.3
LINE_INPUT_Y = 2.25
LINE_TAP_Y = 2.75

# sampler channel: n devices stand on N_EDGE, p devices hang from P_EDGE, four tracks between
N_EDGE = -1.44
P_EDGE = -3.84
TRACK_D = -1.89
TRACK_AQB = -2.39
TRACK_CLOCK = -2.89
TRACK_B = -3.39

# The line runs at half the sampler pitch, so every tap lands at the same offset over its
# sampler and every tap wire is one straight Metal3 drop of the same length.
STAGE_PITCH = 4.0
SLOT_PITCH = 2 * STAGE_PITCH
LINE_X = 15.0
DRAIN_X = 0.66
SAMPLER_INPUT_X = 2.5 * SLOT_GRID
SLOT_X = LINE_X + STAGE_PITCH + DRAIN_X - SAMPLER_INPUT_X
DRIVER_X = 4.2
TAPS = 12

# decoupling: 56.8 x 11 um of MIM, the 625 um2 of the first plan folded to the block's height
DECAP_X = 117.1
DECAP_Y = -5.2
DECAP_W = 56.8
DECAP_L = 11.0
ISLAND_X = DECAP_X + DECAP_W + 1.2
RIGHT_X = ISLAND_X + 2.0


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, name, x, y):
        self.centred("Metal1.pin", x, y, 0.16, 0.16)
        index = self.layout.layer(*LAYERS["Metal1.text"])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(um(x), um(y))))

    def place(self, other, x, y=0.0):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(um(x), um(y))))

    def contacts(self, x, y1, y2):
        """Contact column over diffusion from y1 to y2, under a Metal1 strip; returns the strip's ends."""
        count = int((y2 - y1 - 2 * CONT_IN_ACTIV - CONT) // CONT_PITCH) + 1
        first = (y1 + y2) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            self.centred("Cont", x, first + index * CONT_PITCH, CONT, CONT)
        low = first - CONT / 2 - 0.05
        high = first + (count - 1) * CONT_PITCH + CONT / 2 + 0.05
        self.strip(x, low, high)
        return low, high

    def strip(self, x, y1, y2):
        self.box("Metal1", x - CONT / 2, y1, x + CONT / 2, y2)

    def gate(self, x, y1, y2):
        self.box("GatPoly", x - GATE / 2, y1, x + GATE / 2, y2)

    def poly_contact(self, x, y):
        self.centred("GatPoly", x, y, 0.30, 0.30)
        self.centred("Cont", x, y, CONT, CONT)
        self.centred("Metal1", x, y, 0.21, 0.43)

    def via1(self, x, y):
        self.centred("Metal1", x, y, 0.21, 0.29)
        self.centred("Via1", x, y, VIA, VIA)
        self.centred("Metal2", x, y, 0.29, 0.20)

    def via_stack(self, x, y, top):
        """Vias from Metal1 up to the named metal, on pads of legal area."""
        self.centred("Metal1", x, y, 0.29, 0.35)
        for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            self.centred(via, x, y, VIA, VIA)
            self.centred(metal, x, y, 0.40, 0.40)
            if metal == top:
                return


def finger_row(drawing, x0, fingers, width, edge, downward):
    """Shared-diffusion fingers on the compact pitch, slot 0 a source; returns slots, gates, strip ends."""
    y1, y2 = (edge - width, edge) if downward else (edge, edge + width)
    drawing.box("Activ", x0, y1, x0 + 0.68 + fingers * GATE + (fingers - 1) * 0.38, y2)
    slots = [x0 + 0.15 + index * FINGER_PITCH for index in range(fingers + 1)]
    gates = [x0 + 0.405 + index * FINGER_PITCH for index in range(fingers)]
    ends = [drawing.contacts(x, y1, y2) for x in slots]
    return slots, gates, ends


# line stage: 5.4/2.4 um as two fingers each, drain shared in the middle
def line_stage(layout):
    stage = Drawing(layout, "shevrin_tdc_stage")
    slots, gates, n_ends = finger_row(stage, 0.0, 2, 1.2, LINE_N_EDGE, False)
    _, _, p_ends = finger_row(stage, 0.0, 2, 2.7, LINE_P_EDGE, False)
    for x in gates:
        stage.gate(x, LINE_N_EDGE - 0.18, LINE_P_EDGE + 2.7 + 0.18)

    # join the fingers and take the input from the left, clear of the drain
    stage.box("GatPoly", -0.5, LINE_INPUT_Y - 0.15, gates[-1] + GATE / 2, LINE_INPUT_Y + 0.15)
    stage.poly_contact(-0.35, LINE_INPUT_Y)

    for x, (_, n_high), (p_low, _) in ((slots[0], n_ends[0], p_ends[0]), (slots[2], n_ends[2], p_ends[2])):
        stage.strip(x, 0.0, n_high)
        stage.strip(x, p_low, LINE_SUPPLY_Y)
    stage.strip(slots[1], n_ends[1][0], p_ends[1][1])

    # drive the next stage's input pad
    stage.box("Metal1", slots[1] - CONT / 2, LINE_INPUT_Y - 0.08, STAGE_PITCH - 0.3, LINE_INPUT_Y + 0.08)
    return stage


# TSPC sampler on a 0.8 um grid: slot j at 0.8 j, gate k between slots k and k + 1
N_DEVICES = {0: 0.84, 1: 0.84, 2: 0.42, 4: 0.84, 5: 0.84, 6: 0.64}
P_DEVICES = {1: 0.84, 2: 0.84, 3: 0.84, 5: 1.26, 6: 1.26}


def sampler(layout):
    flop = Drawing(layout, "shevrin_tspc")
    for gate, width in N_DEVICES.items():
        flop.box("Activ", SLOT_GRID * gate - 0.15, N_EDGE, SLOT_GRID * (gate + 1) + 0.15, N_EDGE + width)
    for gate, width in P_DEVICES.items():
        flop.box("Activ", SLOT_GRID * gate - 0.15, P_EDGE - width, SLOT_GRID * (gate + 1) + 0.15, P_EDGE)

    # contact the slots; x1, x2 and x3 inside the series stacks stay bare
    def n_slot(slot):
        width = max(N_DEVICES.get(slot - 1, 0), N_DEVICES.get(slot, 0))
        return flop.contacts(SLOT_GRID * slot, N_EDGE, N_EDGE + width)

    def p_slot(slot):
        width = max(P_DEVICES.get(slot - 1, 0), P_DEVICES.get(slot, 0))
        return flop.contacts(SLOT_GRID * slot, P_EDGE - width, P_EDGE)

    for slot in (2, 6):
        flop.strip(SLOT_GRID * slot, n_slot(slot)[1], 0.0)
    for slot in (3, 6):
        flop.strip(SLOT_GRID * slot, SAMPLER_SUPPLY_Y, p_slot(slot)[0])
    for slot, track in ((0, TRACK_B), (3, TRACK_AQB), (4, TRACK_AQB)):
        flop.strip(SLOT_GRID * slot, track, n_slot(slot)[0])
        flop.via1(SLOT_GRID * slot, track)
    for slot, track in ((1, TRACK_AQB), (4, TRACK_B), (5, TRACK_AQB)):
        flop.strip(SLOT_GRID * slot, p_slot(slot)[1], track)
        flop.via1(SLOT_GRID * slot, track)
    flop.strip(SLOT_GRID * 7, p_slot(7)[1], n_slot(7)[0])

    # gates: shared where n and p take the same signal, each with its pad on its net's track
    def n_top(gate):
        return N_EDGE + N_DEVICES[gate] + 0.18

    def p_bottom(gate):
        return P_EDGE - P_DEVICES[gate] - 0.18

    gates = {
        0: (n_top(0), TRACK_AQB - 0.15, TRACK_AQB),
        1: (n_top(1), p_bottom(1), TRACK_CLOCK),
        2: (n_top(2), p_bottom(2), TRACK_D),
        3: (TRACK_CLOCK + 0.15, p_bottom(3), TRACK_CLOCK),
        4: (n_top(4), TRACK_CLOCK - 0.15, TRACK_CLOCK),
        5: (n_top(5), p_bottom(5), TRACK_B),
        6: (n_top(6), p_bottom(6), TRACK_AQB),
    }
    for gate, (top, bottom, track) in gates.items():
        x = SLOT_GRID * gate + 0.4
        flop.gate(x, bottom, top)
        flop.poly_contact(x, track)
        if gate != 0:
            flop.via1(x, track)

    # a's gate pad sits too near the via of slot 1 for a second via, so Metal1 joins them
    flop.box("Metal1", 0.4, TRACK_AQB - 0.08, SLOT_GRID, TRACK_AQB + 0.08)

    # a, qb and b on their tracks; the clock track is the spine drawn along the row
    flop.box("Metal2", 0.4 - 0.145, TRACK_AQB - 0.1, 2.4 + 0.145, TRACK_AQB + 0.1)
    flop.box("Metal2", 3.2 - 0.145, TRACK_AQB - 0.1, 5.2 + 0.145, TRACK_AQB + 0.1)
    flop.box("Metal2", -0.145, TRACK_B - 0.1, 4.4 + 0.145, TRACK_B + 0.1)

    # land the tap on d
    flop.centred("Metal2", SAMPLER_INPUT_X, TRACK_D, 0.5, 0.3)
    flop.centred("Via2", SAMPLER_INPUT_X, TRACK_D, VIA, VIA)
    flop.centred("Metal3", SAMPLER_INPUT_X, TRACK_D, 0.2, 0.3)
    return flop


# output inverter of the taps the loop reads inverted, fed from q by a jog on the clock track's height
def output_inverter(layout):
    inverter = Drawing(layout, "shevrin_tdc_invert")
    x = SLOT_GRID * 8 + 0.4
    inverter.box("Activ", x - 0.55, N_EDGE, x + 0.55, N_EDGE + 0.64)
    inverter.box("Activ", x - 0.55, P_EDGE - 1.26, x + 0.55, P_EDGE)
    _, n_high = inverter.contacts(x - 0.4, N_EDGE, N_EDGE + 0.64)
    inverter.strip(x - 0.4, n_high, 0.0)
    p_low, _ = inverter.contacts(x - 0.4, P_EDGE - 1.26, P_EDGE)
    inverter.strip(x - 0.4, SAMPLER_SUPPLY_Y, p_low)
    n_low, _ = inverter.contacts(x + 0.4, N_EDGE, N_EDGE + 0.64)
    _, p_high = inverter.contacts(x + 0.4, P_EDGE - 1.26, P_EDGE)
    inverter.strip(x + 0.4, p_high, n_low)
    inverter.gate(x, P_EDGE - 1.26 - 0.18, N_EDGE + 0.64 + 0.18)
    inverter.poly_contact(x, TRACK_CLOCK)
    inverter.box("Metal1", SLOT_GRID * 7 - CONT / 2, TRACK_CLOCK - 0.08, x, TRACK_CLOCK + 0.08)
    return inverter


# sampling clock driver: 6/3 um then 16/8 um, in 1.0/0.5 um fingers to fit the sampler row
def clock_driver(layout):
    driver = Drawing(layout, "shevrin_tdc_clock")
    stages = []
    x0 = 0.0
    for fingers, input_track, output_track in ((6, TRACK_B, TRACK_AQB), (16, TRACK_AQB, TRACK_CLOCK)):
        slots, gates, n_ends = finger_row(driver, x0, fingers, 0.5, N_EDGE, False)
        _, _, p_ends = finger_row(driver, x0, fingers, 1.0, P_EDGE, True)
        for x in gates:
            driver.gate(x, P_EDGE - 1.0 - 0.18, N_EDGE + 0.5 + 0.18)
        driver.box("GatPoly", x0 - 0.5, input_track - 0.15, gates[-1] + GATE / 2, input_track + 0.15)
        driver.poly_contact(x0 - 0.35, input_track)
        for index, x in enumerate(slots):
            if index % 2 == 0:
                driver.strip(x, n_ends[index][1], 0.0)
                driver.strip(x, SAMPLER_SUPPLY_Y, p_ends[index][0])
            else:
                driver.strip(x, output_track, n_ends[index][0])
                driver.strip(x, p_ends[index][1], output_track)
        stages.append((x0, slots))
        x0 += 0.68 + fingers * GATE + (fingers - 1) * 0.38 + 1.0

    # clk_b to the second stage's pad, clk along the drains and up to the spine
    first, second = stages
    driver.box("Metal1", first[1][1] - 0.105, TRACK_AQB - 0.1, second[0] - 0.35, TRACK_AQB + 0.1)
    driver.box("Metal1", second[1][1] - 0.105, TRACK_CLOCK - 0.1, second[1][-2] + 0.105, TRACK_CLOCK + 0.1)
    for x in second[1][1::2]:
        driver.via1(x, TRACK_CLOCK)
    return driver, second[1][1]


def decoupling(layout):
    """MIM from the kit's own cell, top plate to avdd, bottom plate to avss."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401, registers the kit's SG13_dev library

    return layout.create_cell("cmim", "SG13_dev", {"w": f"{DECAP_W}u", "l": f"{DECAP_L}u"})


def rails(top, right):
    # supply rails over their taps, the ground rail shared by both rows
    # taps stop short of the block's ends, inside their well and implant
    for y, ptap in ((0.0, True), (LINE_SUPPLY_Y, False), (SAMPLER_SUPPLY_Y, False)):
        top.box("Metal1", 0.0, y - 0.22, right, y + 0.22)
        top.box("Activ", 0.3, y - 0.15, right - 0.3, y + 0.15)
        if ptap:
            top.box("pSD", 0.0, y - 0.18, right, y + 0.18)
        x = 0.5
        while x < right - 0.5:
            top.centred("Cont", x, y, CONT, CONT)
            x += 0.68

    # wells and p implant of both rows
    top.box("NWell", 0.0, LINE_P_EDGE - 0.31, right, LINE_SUPPLY_Y + 0.39)
    top.box("pSD", 0.0, LINE_P_EDGE - 0.3, right, LINE_SUPPLY_Y - 0.18)
    top.box("NWell", 0.0, SAMPLER_SUPPLY_Y - 0.39, right, P_EDGE + 0.31)
    top.box("pSD", 0.0, SAMPLER_SUPPLY_Y + 0.18, right, P_EDGE + 0.3)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, "shevrin_tdc")
    stage = line_stage(layout)
    flop = sampler(layout)
    inverter = output_inverter(layout)
    driver, first_drain = clock_driver(layout)
    rails(top, RIGHT_X)

    # the divided clock through two shaping stages, the 24-stage line and a dummy load
    line = [LINE_X + STAGE_PITCH * index for index in range(-2, 25)]
    for x in line:
        top.place(stage, x)
    top.box("Metal1", 0.0, LINE_INPUT_Y - 0.08, line[0] - 0.35, LINE_INPUT_Y + 0.08)
    top.label("div", 0.3, LINE_INPUT_Y)

    # samplers under every second stage, each tap dropped straight onto its d pad
    for tap in range(TAPS):
        slot = SLOT_X + SLOT_PITCH * tap
        top.place(flop, slot)
        drain = line[2 + 2 * tap + 1] + DRAIN_X
        top.via_stack(drain, LINE_TAP_Y, "Metal3")
        top.box("Metal3", drain - 0.1, TRACK_D - 0.15, drain + 0.1, LINE_TAP_Y + 0.2)
        if tap % 2 == 0:
            top.place(inverter, slot)
            top.label(f"q{tap}", slot + SLOT_GRID * 9, (TRACK_AQB + TRACK_CLOCK) / 2)
        else:
            top.label(f"q{tap}", slot + SLOT_GRID * 7, (TRACK_AQB + TRACK_CLOCK) / 2)

    # one clock spine on the samplers' clock track, driven from the left end
    top.place(driver, DRIVER_X)
    spine_end = SLOT_X + SLOT_PITCH * (TAPS - 1) + SLOT_GRID * 4 + 0.4 + 0.145
    top.box("Metal2", DRIVER_X + first_drain - 0.145, TRACK_CLOCK - 0.1, spine_end, TRACK_CLOCK + 0.1)
    top.box("Metal1", 0.0, TRACK_B - 0.08, DRIVER_X - 0.35, TRACK_B + 0.08)
    top.label("ref", 0.3, TRACK_B)

    # decoupling beside the line, bottom plate stacked onto the ground rail
    decap = decoupling(layout)
    top.cell.insert(db.CellInstArray(decap.cell_index(), db.Trans(um(DECAP_X), um(DECAP_Y))))
    x = DECAP_X + 1.0
    while x < DECAP_X + DECAP_W - 0.5:
        top.via_stack(x, 0.0, "Metal5")
        x += 4.0

    # top plate out on TopMetal1 to an island, down to a strap that joins both supply rails
    top.box("TopMetal1", DECAP_X + DECAP_W - 2.0, 2.0, RIGHT_X, 4.0)
    top.box("Metal5", ISLAND_X, 2.0, RIGHT_X, 4.0)
    top.centred("TopVia1", ISLAND_X + 1.0, 3.0, 0.42, 0.42)
    top.via_stack(ISLAND_X + 1.0, 3.0, "Metal5")
    top.box("Metal2", ISLAND_X + 0.7, SAMPLER_SUPPLY_Y - 0.22, ISLAND_X + 1.3, LINE_SUPPLY_Y + 0.22)
    for y in (SAMPLER_SUPPLY_Y, LINE_SUPPLY_Y):
        top.via1(ISLAND_X + 1.0, y)

    top.label("avdd", 0.3, LINE_SUPPLY_Y)
    top.label("avdd", 0.3, SAMPLER_SUPPLY_Y)
    top.label("avss", 0.3, 0.0)
    return layout, top.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the TDC and write its GDS.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    layout, cell = build()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.output))
    box = cell.dbbox()
    print(f"wrote {arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
