# Doolim bit column layout

import os
import sys

import pya

# Layers (GDS layer, datatype), from the kit's KLayout layer table
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)

# Bitcell grid, in um: device columns, gate rows, height and width
CELL_HEIGHT = 4.4
CELL_WIDTH = 7.1
COLUMN_READ = 0.75
COLUMN_NMOS = 1.75
COLUMN_PMOS = 2.75
MIDDLE = CELL_WIDTH / 2
ROW_WL = 0.55
ROW_WWL = 1.12
ROW_STORE = 2.2
ROW_CUTOFF = 3.65
RAIL_VSS = 4.12
ROWS = 16

# Column foot, below row 0 (negative y): precharge, SA latch, output gates
BITLINE = COLUMN_READ
BITLINE_B = CELL_WIDTH - COLUMN_READ
VSS_LEFT = COLUMN_NMOS
VSS_RIGHT = CELL_WIDTH - COLUMN_NMOS
PRECHARGE_GATE = -1.1
PRECHARGE_LINES = -1.54
PRECHARGE_SUPPLY = -0.66
FOOT_STACK = -3.0
LATCH_N = -4.4
LATCH_P = -5.9
HEAD = -7.1
OUTPUT_P = -8.3
OUTPUT_N = -9.6
OUTPUT_JOG = -8.75
SAE_N_BAR = -9.0
SAE_N_DROP = 2.74
RAIL_BOTTOM = -10.2
COLUMN_BOTTOM = -10.7


class Canvas:
    """Shapes of one cell, in um, with the kit's contact and via stacks."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, half):
        self.rect(spec, x - half, y - half, x + half, y + half)

    def wire(self, spec, points, width):
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(spec)).insert(path.polygon())

    def label(self, spec, pin_spec, text, x1, y1, x2, y2):
        self.rect(spec, x1, y1, x2, y2)
        self.rect(pin_spec, x1, y1, x2, y2)
        self.cell.shapes(self.layer(pin_spec)).insert(
            pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def via1(self, x, y, m1="y", m2="y"):
        """Via1 with its end-of-line enclosures along the wires on either side.

        On a lone contact pad (m1="pad") the Metal1 grows to the kit's minimum area.
        """
        end = 0.145
        m1 = {"y": (0.105, end), "x": (end, 0.105), "pad": (0.13, 0.18), "tall": (0.105, 0.215)}[m1]
        m2 = (0.1, end) if m2 == "y" else (end, 0.1)
        self.rect(METAL1, x - m1[0], y - m1[1], x + m1[0], y + m1[1])
        self.square(VIA1, x, y, 0.095)
        self.rect(METAL2, x - m2[0], y - m2[1], x + m2[0], y + m2[1])

    def via2(self, x, y):
        self.square(METAL2, x, y, 0.19)
        self.square(VIA2, x, y, 0.095)
        self.square(METAL3, x, y, 0.15)

    def poly_contact(self, x, y, metal="y"):
        self.square(GATPOLY, x, y, 0.15)
        self.square(CONT, x, y, 0.08)
        if metal == "y":
            self.rect(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        else:
            self.rect(METAL1, x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def well_tie(self, x, y):
        """N+ tie in an NWell; the well itself is drawn by the caller."""
        self.square(ACTIV, x, y, 0.2)
        self.square(CONT, x, y, 0.08)
        self.square(METAL1, x, y, 0.15)

    def place(self, device, x, y, rotation=0):
        """Place a device so that its gate centre lies at (x, y); rotation 1 turns the gate horizontal."""
        centre = pya.DCplxTrans(1.0, 90.0 * rotation, False, 0.0, 0.0) * device_gate(device)
        self.cell.insert(pya.DCellInstArray(
            device.cell_index(), pya.DCplxTrans(1.0, 90.0 * rotation, False, x - centre.x, y - centre.y)))

    def insert(self, other, x, y):
        self.cell.insert(pya.DCellInstArray(other.cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def device_gate(device):
    """Centre of the channel (GatPoly over Activ), or of a tie's Activ."""
    layout = device.layout()
    activ = pya.Region(device.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = pya.Region(device.begin_shapes_rec(layout.layer(*GATPOLY)))
    channel = activ & poly
    return (channel if not channel.is_empty() else activ).bbox().to_dtype(layout.dbu).center()


def make_device(layout, name, **params):
    """One IHP PCell variant; each is made on its own, as the kit needs."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        sys.exit(f"doolim_column: the kit has no PCell {name}")
    return cell


def draw_bitcell(layout, devices):
    """12T cell: read stacks at both edges, latch with cut-off PMOS in the middle."""
    canvas = Canvas(layout, "doolim_bitcell")
    pad_n = pad_pitch(devices["cell_n"]) / 2
    pad_p = pad_pitch(devices["cell_p"]) / 2

    # Draw each half; the right half mirrors the left with Q and QB exchanged
    for side in (0, 1):
        def x(value):
            return value if side == 0 else CELL_WIDTH - value

        read, nmos, pmos = x(COLUMN_READ), x(COLUMN_NMOS), x(COLUMN_PMOS)
        inward = 1 if side == 0 else -1

        # Read stack: WL and WWL access devices share the X (or Y) diffusion
        canvas.place(devices["cell_n"], read, ROW_WL, rotation=1)
        canvas.place(devices["cell_n"], read, ROW_WWL, rotation=1)
        canvas.place(devices["cell_n"], read, ROW_STORE, rotation=1)

        # Latch half: pull-down, pull-up, and the cut-off PMOS in the pull-down path
        canvas.place(devices["cell_n"], nmos, ROW_STORE, rotation=1)
        canvas.place(devices["cell_p"], pmos, ROW_STORE, rotation=1)
        canvas.place(devices["cell_p"], pmos, ROW_CUTOFF, rotation=1)

        # Bitline: via on the bottom pad of the WL device
        canvas.via1(read, ROW_WL - pad_n, m1="pad")

        # Read node: shared pad up to the read buffer through Metal2
        read_node = read + inward * 0.45
        canvas.wire(METAL1, [(read, ROW_WL + pad_n), (read_node, ROW_WL + pad_n)], 0.21)
        canvas.via1(read_node, ROW_WL + pad_n, m1="x")
        canvas.wire(METAL2, [(read_node, ROW_WL + pad_n), (read_node, ROW_STORE - pad_n)], 0.2)
        canvas.via1(read_node, ROW_STORE - pad_n, m1="x")
        canvas.wire(METAL1, [(read, ROW_STORE - pad_n), (read_node, ROW_STORE - pad_n)], 0.21)

        # Storage node bus under the latch, with drops to both devices
        store_up = pmos - inward * 0.5
        canvas.wire(METAL1, [(read, ROW_WWL + pad_n), (pmos, ROW_WWL + pad_n)], 0.16)
        canvas.wire(METAL1, [(nmos, ROW_WWL + pad_n), (nmos, ROW_STORE - pad_n)], 0.16)
        canvas.rect(METAL1, pmos - 0.13, ROW_WWL + pad_n, pmos + 0.13, ROW_STORE - pad_p)
        canvas.wire(METAL1, [(store_up, ROW_WWL + pad_n), (store_up, ROW_CUTOFF)], 0.21)

        # Cut-off PMOS gate from the storage node, on the outer side
        canvas.poly_contact(store_up, ROW_CUTOFF)
        canvas.rect(GATPOLY, store_up, ROW_CUTOFF - 0.15, pmos, ROW_CUTOFF + 0.15)

        # Stacked node between pull-down and cut-off PMOS, through Metal2
        canvas.via1(nmos, ROW_STORE + pad_n, m1="pad")
        canvas.via1(pmos, ROW_CUTOFF - pad_p, m1="pad", m2="x")
        canvas.wire(METAL2, [(nmos, ROW_STORE + pad_n), (nmos, ROW_CUTOFF - pad_p), (pmos, ROW_CUTOFF - pad_p)], 0.2)

        # Read buffer source up to the VSS rail
        canvas.wire(METAL1, [(read, ROW_STORE + pad_n), (read, RAIL_VSS)], 0.16)

        # Storage gate row: read buffer, pull-down and pull-up on one poly line
        canvas.rect(GATPOLY, read, ROW_STORE - 0.065, pmos + inward * 0.6, ROW_STORE + 0.065)
        canvas.rect(GATPOLY, pmos, ROW_STORE - 0.15, pmos + inward * 0.45, ROW_STORE + 0.15)
        canvas.poly_contact(pmos + inward * 0.45, ROW_STORE)

        # Substrate tie under the VSS rail, then the rail's Metal3 drop
        canvas.place(devices["ptap"], nmos, RAIL_VSS)
        canvas.via1(nmos, RAIL_VSS)
        canvas.via2(nmos, RAIL_VSS)
        canvas.rect(METAL3, nmos - 0.15, 0.0, nmos + 0.15, CELL_HEIGHT)

    # Wordline rows across the whole cell, contacted at the left edge
    for row in (ROW_WL, ROW_WWL):
        canvas.rect(GATPOLY, COLUMN_READ - 0.57, row - 0.065, CELL_WIDTH - COLUMN_READ + 0.255, row + 0.065)
        canvas.poly_contact(COLUMN_READ - 0.42, row)
        canvas.rect(METAL1, 0.0, row - 0.11, COLUMN_READ - 0.42, row + 0.11)

    # Cross-coupling: Q to the right storage row on Metal2 at the row itself,
    # QB to the left storage row on Metal2 half a micron lower
    left_contact = COLUMN_PMOS + 0.45
    right_contact = CELL_WIDTH - COLUMN_PMOS - 0.45
    q_up = COLUMN_PMOS - 0.5
    qb_up = CELL_WIDTH - COLUMN_PMOS + 0.5
    canvas.via1(q_up, ROW_STORE, m2="x")
    canvas.via1(right_contact, ROW_STORE, m1="pad", m2="x")
    canvas.wire(METAL2, [(q_up, ROW_STORE), (right_contact, ROW_STORE)], 0.2)
    canvas.rect(METAL1, left_contact - 0.105, ROW_STORE - 0.5, left_contact + 0.105, ROW_STORE)
    canvas.via1(left_contact, ROW_STORE - 0.5, m2="x")
    canvas.via1(qb_up, ROW_STORE - 0.5, m2="x")
    canvas.wire(METAL2, [(left_contact, ROW_STORE - 0.5), (qb_up, ROW_STORE - 0.5)], 0.2)

    # Pull-up sources joined, well tie, and the VDDA rail on Metal3
    pmos_right = CELL_WIDTH - COLUMN_PMOS
    canvas.wire(METAL1, [(COLUMN_PMOS, ROW_STORE + pad_p), (pmos_right, ROW_STORE + pad_p)], 0.16)
    canvas.well_tie(MIDDLE, ROW_CUTOFF)
    canvas.rect(METAL1, MIDDLE - 0.105, ROW_STORE + pad_p, MIDDLE + 0.105, ROW_CUTOFF + 0.13)
    canvas.via1(MIDDLE, ROW_CUTOFF - 0.3)
    canvas.via2(MIDDLE, ROW_CUTOFF - 0.3)
    canvas.rect(METAL3, MIDDLE - 0.15, 0.0, MIDDLE + 0.15, CELL_HEIGHT)

    # Wells and rails
    canvas.rect(NWELL, COLUMN_PMOS - 0.46, 0.0, pmos_right + 0.46, CELL_HEIGHT)
    canvas.rect(METAL1, 0.0, RAIL_VSS - 0.13, CELL_WIDTH, RAIL_VSS + 0.13)
    canvas.rect(METAL2, COLUMN_READ - 0.1, 0.0, COLUMN_READ + 0.1, CELL_HEIGHT)
    canvas.rect(METAL2, CELL_WIDTH - COLUMN_READ - 0.1, 0.0, CELL_WIDTH - COLUMN_READ + 0.1, CELL_HEIGHT)
    return canvas


def pad_pitch(device):
    """Distance between the source and drain contact columns of a one-gate PCell."""
    layout = device.layout()
    contacts = pya.Region(device.begin_shapes_rec(layout.layer(*CONT)))
    centres = sorted({polygon.bbox().center().x for polygon in contacts.each()})
    return (centres[-1] - centres[0]) * layout.dbu


def chain(canvas, device, count, x, y, rotation=0):
    """Devices in a row sharing their source and drain pads, centred on (x, y).

    Returns the pad centres and gate centres along the row (x for rotation 0,
    y for rotation 1), first to last.
    """
    pitch = pad_pitch(device)
    first = -pitch * count / 2
    pads = [first + index * pitch for index in range(count + 1)]
    gates = [first + (index + 0.5) * pitch for index in range(count)]
    origin = x if rotation == 0 else y
    for gate in gates:
        if rotation == 0:
            canvas.place(device, x + gate, y)
        else:
            canvas.place(device, x, y + gate, rotation=1)
    return [origin + pad for pad in pads], [origin + gate for gate in gates]


def draw_precharge(layout, devices):
    """Two bitline pull-ups and the equaliser, gated by PRE_N, on VDDA."""
    canvas = Canvas(layout, "doolim_precharge")
    device = devices["precharge"]
    left, right = VSS_LEFT, VSS_RIGHT

    # Pull-ups with horizontal gates on one PRE_N line, equaliser below it
    canvas.place(device, left, PRECHARGE_GATE, rotation=1)
    canvas.place(device, right, PRECHARGE_GATE, rotation=1)
    canvas.place(device, MIDDLE, PRECHARGE_LINES)
    offset = pad_pitch(device) / 2
    canvas.rect(GATPOLY, COLUMN_READ - 0.57, PRECHARGE_GATE - 0.065, right + 0.255, PRECHARGE_GATE + 0.065)
    canvas.rect(GATPOLY, MIDDLE - 0.25, PRECHARGE_LINES + 0.3, MIDDLE + 0.25, PRECHARGE_GATE)
    canvas.poly_contact(COLUMN_READ - 0.42, PRECHARGE_GATE)
    canvas.rect(METAL1, 0.0, PRECHARGE_GATE - 0.11, COLUMN_READ - 0.42, PRECHARGE_GATE + 0.11)

    # Bitlines to the lower pads, each from its Metal2 bitline
    canvas.rect(METAL1, BITLINE, PRECHARGE_LINES - 0.105, MIDDLE - offset + 0.08, PRECHARGE_LINES + 0.105)
    canvas.via1(BITLINE, PRECHARGE_LINES, m1="x")
    canvas.rect(METAL1, MIDDLE + offset - 0.08, PRECHARGE_LINES - 0.105, BITLINE_B, PRECHARGE_LINES + 0.105)
    canvas.via1(BITLINE_B, PRECHARGE_LINES, m1="x")

    # VDDA to the upper pads, the well tie and the VDDA rail
    canvas.rect(METAL1, left - 0.15, PRECHARGE_SUPPLY - 0.105, right + 0.15, PRECHARGE_SUPPLY + 0.105)
    canvas.well_tie(2.6, PRECHARGE_SUPPLY)
    canvas.via1(MIDDLE, PRECHARGE_SUPPLY, m1="x")
    canvas.via2(MIDDLE, PRECHARGE_SUPPLY)
    canvas.rect(NWELL, 1.25, -2.0, 5.85, 0.0)
    return canvas


def draw_sense_amp(layout, devices):
    """Write-back SA: latch pairs common-centroid, SAE foot, SAE_N head, output gates.

    Each latch device is drawn as two halves of half its width, and the four
    halves of a pair sit in one diffusion in the order A B B A (MPA MPB MPB MPA,
    and MNA MNB MNB MNA), so both devices of a pair share one centroid.
    """
    canvas = Canvas(layout, "doolim_sa")

    # Foot: MNF1 and MNF2 stacked, TAIL_N pad at the bottom, VSS pad on top
    foot_pads, foot_gates = chain(canvas, devices["sa_foot"], 2, MIDDLE, FOOT_STACK, rotation=1)
    tail_n, vss_pad = foot_pads[0], foot_pads[-1]
    canvas.rect(GATPOLY, 2.13, foot_gates[0] - 0.065, 2.43, foot_gates[-1] + 0.065)
    canvas.poly_contact(2.28, FOOT_STACK)
    canvas.rect(METAL1, 0.0, FOOT_STACK - 0.11, 2.28, FOOT_STACK + 0.11)

    # Foot VSS rail through the top pad, with substrate ties, down from the array's VSS rails
    canvas.rect(METAL1, VSS_LEFT - 0.23, vss_pad - 0.105, VSS_RIGHT + 0.23, vss_pad + 0.105)
    for x in (VSS_LEFT, VSS_RIGHT):
        canvas.place(devices["ptap"], x, vss_pad)
        canvas.via1(x, vss_pad, m1="x")
        canvas.via2(x, vss_pad)

    # Latch rows, NMOS then PMOS: BL bus above (ends and B gates), BLB bus below (middle and A gates)
    for row, tail in ((LATCH_N, tail_n), (LATCH_P, None)):
        device = devices["latch_n"] if row == LATCH_N else devices["latch_p"]
        pads, gates = chain(canvas, device, 4, MIDDLE, row)
        upper, lower = row + 0.51, row - 0.51
        canvas.rect(METAL1, BITLINE, upper - 0.08, pads[4] + 0.08, upper + 0.08)
        canvas.via1(BITLINE, upper, m1="x")
        for pad in (pads[0], pads[4]):
            canvas.rect(METAL1, pad - 0.08, row, pad + 0.08, upper)
        for gate in (gates[1], gates[2]):
            canvas.poly_contact(gate, upper, metal="x")
        canvas.rect(METAL1, gates[0] - 0.13, lower - 0.08, BITLINE_B, lower + 0.08)
        canvas.via1(BITLINE_B, lower, m1="x")
        canvas.rect(METAL1, pads[2] - 0.08, lower, pads[2] + 0.08, row)
        for gate in (gates[0], gates[3]):
            canvas.poly_contact(gate, lower, metal="x")

        # Tail nodes on Metal2
        for pad in (pads[1], pads[3]):
            canvas.via1(pad, row)
            if tail is not None:
                canvas.via1(pad, tail, m1="x")
                canvas.rect(METAL2, pad - 0.1, row, pad + 0.1, tail)
        if tail is None:
            canvas.rect(METAL2, pads[1], row - 0.1, pads[3], row + 0.1)

    # Head: MPH from TAIL_P (top pad) to VDD (bottom pad), gate SAE_N on the left
    head_pads, _ = chain(canvas, devices["sa_head"], 1, MIDDLE, HEAD, rotation=1)
    canvas.via1(MIDDLE, head_pads[1], m1="x")
    canvas.rect(METAL2, MIDDLE - 0.1, head_pads[1], MIDDLE + 0.1, LATCH_P)
    canvas.rect(GATPOLY, 2.59, HEAD - 0.15, 2.92, HEAD + 0.15)
    canvas.poly_contact(SAE_N_DROP, HEAD)
    canvas.via1(SAE_N_DROP, HEAD, m1="tall")

    # Join the PMOS implants of the latch, head and output rows, which the PCells leave a few nm apart
    canvas.rect(PSD, 2.44, OUTPUT_P + 0.4, 4.66, LATCH_P - 0.5)

    # Output gates: OUTB = NOR(BL, SAE_N) on the left, OUT = NOR(BLB, SAE_N) on the right
    p_pads, p_gates = chain(canvas, devices["out_p"], 4, MIDDLE, OUTPUT_P)
    n_pads, n_gates = chain(canvas, devices["out_n"], 4, MIDDLE, OUTPUT_N)
    for upper_gate, lower_gate in zip(p_gates, n_gates):
        canvas.rect(GATPOLY, min(upper_gate, lower_gate) - 0.125, OUTPUT_N + 0.23,
                    max(upper_gate, lower_gate) + 0.125, OUTPUT_P - 0.3)
    canvas.rect(GATPOLY, n_gates[1] - 0.125, SAE_N_BAR - 0.15, n_gates[2] + 0.125, SAE_N_BAR + 0.15)
    canvas.poly_contact(MIDDLE, SAE_N_BAR)
    canvas.via1(MIDDLE, SAE_N_BAR, m1="pad", m2="x")
    canvas.wire(METAL2, [(MIDDLE, SAE_N_BAR), (SAE_N_DROP, SAE_N_BAR), (SAE_N_DROP, HEAD)], 0.2)

    # Internal nodes of the PMOS stacks, grown to the kit's minimum Metal1 area
    for pad in (p_pads[1], p_pads[3]):
        canvas.rect(METAL1, pad - 0.15, OUTPUT_P - 0.16, pad + 0.15, OUTPUT_P + 0.16)

    # Bitline gates contacted above the PMOS row, out to the Metal2 bitlines
    gate_row = OUTPUT_P + 0.45
    canvas.poly_contact(p_gates[0], gate_row, metal="x")
    canvas.rect(METAL1, BITLINE, gate_row - 0.08, p_gates[0] + 0.13, gate_row + 0.08)
    canvas.via1(BITLINE, gate_row, m1="x")
    canvas.poly_contact(p_gates[3], gate_row, metal="x")
    canvas.rect(METAL1, p_gates[3] - 0.13, gate_row - 0.08, BITLINE_B, gate_row + 0.08)
    canvas.via1(BITLINE_B, gate_row, m1="x")

    # Outputs: PMOS end pads jog to the NMOS output pads, then Metal2 to the foot's edge
    for upper, lower in ((p_pads[0], n_pads[1]), (p_pads[4], n_pads[3])):
        canvas.wire(METAL1, [(upper, OUTPUT_P), (upper, OUTPUT_JOG), (lower, OUTPUT_JOG), (lower, OUTPUT_N)], 0.16)
        canvas.via1(lower, OUTPUT_N, m1="pad")
        canvas.rect(METAL2, lower - 0.1, COLUMN_BOTTOM, lower + 0.1, OUTPUT_N)

    # VDD: head source down to the middle PMOS pad, across to the well tie
    canvas.rect(METAL1, MIDDLE - 0.08, OUTPUT_P, MIDDLE + 0.08, head_pads[0])
    canvas.rect(METAL1, MIDDLE, head_pads[0] - 0.08, 5.6, head_pads[0] + 0.08)
    canvas.well_tie(5.6, head_pads[0])
    canvas.rect(NWELL, 1.0, -8.9, 6.1, -5.2)

    # VSS: NMOS output pads down to the bottom rail with its substrate ties
    for pad in (n_pads[0], n_pads[2], n_pads[4]):
        canvas.rect(METAL1, pad - 0.08, RAIL_BOTTOM, pad + 0.08, OUTPUT_N)
    canvas.rect(METAL1, 1.07, RAIL_BOTTOM - 0.13, 6.03, RAIL_BOTTOM + 0.13)
    for x in (1.3, 5.8):
        canvas.place(devices["ptap"], x, RAIL_BOTTOM)
    for x in (VSS_LEFT, VSS_RIGHT):
        canvas.via1(x, RAIL_BOTTOM, m1="x")
        canvas.via2(x, RAIL_BOTTOM)
    return canvas


def draw_column(layout, devices, name):
    """Sixteen bitcells over the foot, the shared rails, and the labelled ports."""
    bitcell = draw_bitcell(layout, devices)
    precharge = draw_precharge(layout, devices)
    sense_amp = draw_sense_amp(layout, devices)
    top = Canvas(layout, name)
    for row in range(ROWS):
        top.insert(bitcell, 0.0, row * CELL_HEIGHT)
    top.insert(precharge, 0.0, 0.0)
    top.insert(sense_amp, 0.0, 0.0)
    height = ROWS * CELL_HEIGHT

    # Bitlines and supply rails through the foot
    for x in (BITLINE, BITLINE_B):
        top.rect(METAL2, x - 0.1, OUTPUT_P + 0.45, x + 0.1, 0.0)
    top.rect(METAL3, MIDDLE - 0.15, PRECHARGE_SUPPLY, MIDDLE + 0.15, 0.0)
    for x in (VSS_LEFT, VSS_RIGHT):
        top.rect(METAL3, x - 0.15, RAIL_BOTTOM, x + 0.15, 0.0)

    # Ports, each labelled on a shape of its own in this cell
    for row in range(ROWS):
        for port, offset in (("WL", ROW_WL), ("WWL", ROW_WWL)):
            y = row * CELL_HEIGHT + offset
            top.label(METAL1, METAL1_PIN, f"{port}{row}", 0.0, y - 0.11, 0.3, y + 0.11)
    top.label(METAL2, METAL2_PIN, "BL", BITLINE - 0.1, height - 0.6, BITLINE + 0.1, height - 0.2)
    top.label(METAL2, METAL2_PIN, "BLB", BITLINE_B - 0.1, height - 0.6, BITLINE_B + 0.1, height - 0.2)
    top.label(METAL3, METAL3_PIN, "VDDA", MIDDLE - 0.15, height - 0.6, MIDDLE + 0.15, height - 0.2)
    top.label(METAL3, METAL3_PIN, "VSS", VSS_LEFT - 0.15, height - 0.6, VSS_LEFT + 0.15, height - 0.2)
    top.label(METAL1, METAL1_PIN, "PRE_N", 0.0, PRECHARGE_GATE - 0.11, 0.3, PRECHARGE_GATE + 0.11)
    top.label(METAL1, METAL1_PIN, "SAE", 0.0, FOOT_STACK - 0.11, 0.3, FOOT_STACK + 0.11)
    top.label(METAL2, METAL2_PIN, "SAE_N", SAE_N_DROP - 0.1, HEAD - 1.0, SAE_N_DROP + 0.1, HEAD - 0.6)
    outb_x, out_x = MIDDLE - pad_pitch(devices["out_n"]), MIDDLE + pad_pitch(devices["out_n"])
    top.label(METAL2, METAL2_PIN, "OUTB", outb_x - 0.1, COLUMN_BOTTOM, outb_x + 0.1, COLUMN_BOTTOM + 0.4)
    top.label(METAL2, METAL2_PIN, "OUT", out_x - 0.1, COLUMN_BOTTOM, out_x + 0.1, COLUMN_BOTTOM + 0.4)
    top.label(METAL1, METAL1_PIN, "VDD", 4.6, HEAD - 0.315 - 0.08, 5.0, HEAD - 0.315 + 0.08)
    return top


def main():
    output = os.environ.get("COLUMN_GDS", "build/doolim_column.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
        sys.exit("doolim_column: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    # Make the PCell variants one at a time, at the schematics' sizes
    print("doolim_column: making PCells")
    devices = {
        "cell_n": make_device(layout, "nmos", w="0.15u", l="0.13u", ng=1),
        "cell_p": make_device(layout, "pmos", w="0.15u", l="0.5u", ng=1),
        "precharge": make_device(layout, "pmos", w="0.3u", l="0.5u", ng=1),
        "latch_n": make_device(layout, "nmos", w="0.5u", l="0.5u", ng=1),
        "latch_p": make_device(layout, "pmos", w="0.5u", l="0.5u", ng=1),
        "sa_head": make_device(layout, "pmos", w="1u", l="0.25u", ng=1),
        "sa_foot": make_device(layout, "nmos", w="2u", l="0.13u", ng=1),
        "out_p": make_device(layout, "pmos", w="0.3u", l="0.25u", ng=1),
        "out_n": make_device(layout, "nmos", w="0.15u", l="0.25u", ng=1),
        "ptap": make_device(layout, "ptap1", w="0.46u", l="0.46u"),
    }

    print("doolim_column: drawing the bitcell, precharge, sense amplifier and column")
    draw_column(layout, devices, "doolim_column")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"doolim_column: wrote {output}")


main()
