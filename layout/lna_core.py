# ============================================================================
# lna_core.py  drawn LNA core from the kit's PCells
# ============================================================================

import os
import sys

import pya

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line a schematic instance: name, PCell, parameters, nets in terminal
# order (npn13G2 c b e, rppd and cmim top plate first, MOS d g s and a PMOS's
# well b) and band.
# Bands run bottom up: caps, parts, the matching row, top, supply, damped, and
# each band places its devices in table order, so a new or resized device needs
# only its line here. The varactor's fingers are counted below the table and
# drawn in one merged well.

NPN5 = {"Nx": 5}
NPN2 = {"Nx": 2}
MOS = ("nmos", "nmosHV", "pmosHV")
THICK = ("nmosHV", "pmosHV")
MIM50 = {"w": "50u", "l": "50u"}
MIM70 = {"w": "70u", "l": "70u"}


def rppd(w, l, b=0):
    return {"w": w, "l": l, "b": b} if b else {"w": w, "l": l}


DEVICES = [
    # band 1, plates tabbed up
    ("xcin",       "cmim",    {"w": "40u", "l": "40u"},    ("rfin", "lbin"),           "caps"),
    *[("xbia.xcc" + s, "cmim", MIM50,                      ("irefi", "vss"),           "caps")
      for s in "abcd"],
    ("xbia.xcg",   "cmim",    {"w": "18u", "l": "18u"},    ("cgate", "irefi"),         "caps"),
    ("xcas.xcsb",  "cmim",    {"w": "36u", "l": "36u"},    ("steer", "vdd"),           "caps"),
    ("xcas.xcjn",  "cmim",    {"w": "18u", "l": "18u"},    ("join", "vss"),            "caps"),
    ("xcas.xcbd",  "cmim",    {"w": "10u", "l": "10u"},    ("late", "vss"),            "caps"),
    ("xbia.xcfu",  "cmim",    {"w": "25u", "l": "25u"},    ("vdd", "fenb"),            "caps"),
    ("xbia.xcbr",  "cmim",    {"w": "25u", "l": "25u"},    ("bline", "rbase"),         "caps"),
    ("xfol.xcb4",  "cmim",    MIM50,                       ("sbase", "vss"),           "caps"),
    # band 2, pins down and up, the input's parts at the coil pins
    ("xcas.xcx",   "cmim",    {"w": "18u", "l": "18u"},    ("base", "emit"),           "parts"),
    ("xcas.xrb1",  "rppd",    rppd("0.5u", "4.7u"),        ("bline", "base"),          "parts"),
    ("xbia.xrbr",  "rppd",    rppd("0.5u", "24.6u"),       ("bline", "rbase"),         "parts"),
    ("xfol.xrb4",  "rppd",    rppd("0.5u", "2.59u"),       ("bline", "sbase"),         "parts"),
    ("xbia.xrer",  "rppd",    rppd("50u", "0.5u"),         ("vss", "remit"),           "parts"),
    ("xbia.xmr",   "nmos",    {"w": "40u", "l": "2u", "ng": "4"},
                                                           ("irefi", "irefi", "smr"),  "parts"),
    ("xbia.xrsr",  "rppd",    rppd("1u", "5.5u"),          ("smr", "rcol"),            "parts"),
    *[line for s in "abcdef" for line in (
        ("xbia.xmm" + s, "nmos", {"w": "40u", "l": "2u", "ng": "4"},
                                                           ("mdrain", "irefi", "smm"), "parts"),
        ("xbia.xrs" + s, "rppd", rppd("1u", "5.5u"),       ("smm", "rcol"),            "parts"))],
    ("xbia.xrmd",  "rppd",    rppd("2u", "3.5u"),          ("ftop", "mtop"),           "parts"),
    ("xbia.xmh",   "nmos",    {"w": "20u", "l": "0.5u", "ng": "8"},
                                                           ("hdrain", "irefi", "bline"), "parts"),
    ("xbia.xrbl",  "rppd",    rppd("0.5u", "15.9u"),       ("bline", "vss"),           "parts"),
    # power-down switches, the multiplier's cascode and the dividers
    ("xbia.xinp",  "pmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("bias_enb", "enable", "vdd", "vdd"), "parts"),
    ("xbia.xinn",  "nmosHV",  {"w": "0.5u", "l": "0.45u", "ng": "1"},
                                                           ("bias_enb", "enable", "vss"), "parts"),
    ("xbia.xsp",   "pmosHV",  {"w": "40u", "l": "0.45u", "ng": "4"},
                                                           ("irefi", "bias_enb", "iref", "vdd"), "parts"),
    ("xbia.xpd",   "nmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("irefi", "bias_enb", "vss"), "parts"),
    ("xbia.xmg",   "nmos",    {"w": "1u", "l": "8u", "ng": "1"},
                                                           ("cgate", "cgate", "irefi"), "parts"),
    ("xbia.xmk",   "nmos",    {"w": "75u", "l": "1u", "ng": "6"},
                                                           ("mtop", "cgate", "mdrain"), "parts"),
    ("xbia.xhk",   "nmos",    {"w": "20u", "l": "1u", "ng": "2"},
                                                           ("htop", "cgate", "hdrain"), "parts"),
    ("xbia.xrhd",  "rppd",    rppd("0.5u", "3.9u"),        ("ftop", "htop"),           "parts"),
    ("xbia.xsd",   "pmosHV",  {"w": "40u", "l": "0.45u", "ng": "4"},
                                                           ("ftop", "fenb", "vdd", "vdd"), "parts"),
    ("xbia.xnf",   "nmosHV",  {"w": "2u", "l": "1u", "ng": "1"},
                                                           ("fenb", "irefi", "fsen"),  "parts"),
    ("xbia.xnfe",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("fsen", "enable", "vss"),  "parts"),
    ("xbia.xpfe",  "pmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("fenb", "enable", "vdd", "vdd"), "parts"),
    ("xbia.xrfu",  "rppd",    rppd("0.5u", "48u", 9),      ("vdd", "fenb"),            "parts"),
    ("xbia.xsk",   "pmosHV",  {"w": "8u", "l": "0.45u", "ng": "1"},
                                                           ("ktop", "bias_enb", "vdd", "vdd"), "parts"),
    ("xbia.xst",   "pmosHV",  {"w": "16u", "l": "1u", "ng": "2"},
                                                           ("irefi", "ftop", "ktop", "vdd"), "parts"),
    ("xbia.xrk",   "rppd",    rppd("0.5u", "57u", 19),     ("ktop", "cgate"),          "parts"),
    # cascode's switches, bleed and power-down divider
    ("xcas.xsc2",  "pmosHV",  {"w": "40u", "l": "0.4u", "ng": "8"},
                                                           ("cfeed", "disable", "vdd", "vdd"), "parts"),
    ("xcas.xrlg",  "rppd",    rppd("0.5u", "3.43u"),       ("cfeed", "split"),         "parts"),
    ("xcas.xslg",  "pmosHV",  {"w": "40u", "l": "0.4u", "ng": "8"},
                                                           ("split", "low_gain", "cfeed", "vdd"), "parts"),
    ("xcas.xsst",  "pmosHV",  {"w": "40u", "l": "0.4u", "ng": "8"},
                                                           ("steer", "join", "cbase", "vdd"), "parts"),
    ("xcas.xrjn",  "rppd",    rppd("0.5u", "48u", 19),     ("high_gain", "join"),      "parts"),
    ("xcas.xsog",  "nmosHV",  {"w": "1u", "l": "5u", "ng": "1"},
                                                           ("steer", "high_gain", "vss"), "parts"),
    ("xcas.xsoe",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("steer", "disable", "vss"), "parts"),
    ("xcas.xsbl",  "nmosHV",  {"w": "10u", "l": "0.45u", "ng": "2"},
                                                           ("bleed", "late", "vss"),   "parts"),
    ("xcas.xrbd",  "rppd",    rppd("0.5u", "9.6u", 9),     ("enable", "late"),         "parts"),
    ("xcas.xsbf",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("late", "disable", "vss"), "parts"),
    ("xcas.xrht",  "rppd",    rppd("0.5u", "48u", 39),     ("vdd", "hold"),            "parts"),
    ("xcas.xrhb",  "rppd",    rppd("0.5u", "48u", 39),     ("hold", "vss"),            "parts"),
    ("xcas.xihp",  "pmosHV",  {"w": "2u", "l": "0.4u", "ng": "1"},
                                                           ("high_gain", "low_gain", "vdd", "vdd"), "parts"),
    ("xcas.xihn",  "nmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("high_gain", "low_gain", "vss"), "parts"),
    ("xcas.xidp",  "pmosHV",  {"w": "2u", "l": "0.4u", "ng": "1"},
                                                           ("disable", "enable", "vdd", "vdd"), "parts"),
    ("xcas.xidn",  "nmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("disable", "enable", "vss"), "parts"),
    # follower's switches and power-down divider
    ("xfol.xinp",  "pmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("fol_enb", "enable", "vdd", "vdd"), "parts"),
    ("xfol.xinn",  "nmosHV",  {"w": "0.5u", "l": "0.45u", "ng": "1"},
                                                           ("fol_enb", "enable", "vss"), "parts"),
    ("xfol.xnsk",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("skoff", "enable", "vss"), "parts"),
    ("xfol.xpsh",  "nmosHV",  {"w": "1u", "l": "0.45u", "ng": "1"},
                                                           ("pshd", "fol_enb", "vss"), "parts"),
    ("xfol.xpsb",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("sbase", "fol_enb", "vss"), "parts"),
    ("xfol.xnfb",  "nmosHV",  {"w": "2u", "l": "0.45u", "ng": "1"},
                                                           ("fboff", "enable", "vss"), "parts"),
    ("xfol.xrdu",  "rppd",    rppd("0.5u", "64u", 19),     ("vdd", "fhold"),           "parts"),
    ("xfol.xrdd",  "rppd",    rppd("0.5u", "71u", 19),     ("fhold", "vss"),           "parts"),
    # band 3, the matching row in this order
    *[("xcas.xq1" + s, "npn13G2", NPN5,                    ("cas", "base", "emit"),    "row")
      for s in "abcdefgh"],
    *[("xbia.xqr" + s, "npn13G2", {"Nx": 1},               ("rcol", "rbase", "remit"), "row")
      for s in "abcdefgh"],
    *[("xfol.xq4" + s, "npn13G2", NPN5,                    ("sink", "sbase", "vss"),   "row")
      for s in "abcdefghijklmn"],
    # band 4, after the varactor's merged well
    *[("xcas.xq2_" + s, "npn13G2", NPN2,                  ("tank", "cbase", "cas"),   "top")
      for s in "12"],
    *[("xcas.xq2b_" + s, "npn13G2", NPN2,                 ("vdd", "steer", "cas"),    "top")
      for s in ("1", "2", "3", "4", "5", "6", "7", "8", "9", "10")],
    ("xcas.xrcb",  "rppd",    rppd("0.5u", "26u"),         ("cas", "bleed"),           "top"),
    ("xcas.xrhc",  "rppd",    rppd("0.5u", "15.7u", 5),    ("cas", "hold"),            "top"),
    ("xcas.xshc",  "nmosHV",  {"w": "10u", "l": "0.45u", "ng": "2"},
                                                           ("cas", "disable", "hold"), "top"),
    ("xfol.xsl",   "pmosHV",  {"w": "4u", "l": "0.4u", "ng": "2"},
                                                           ("shift", "fol_enb", "tank", "vdd"), "top"),
    ("xfol.xclv",  "cmim",    {"w": "30u", "l": "30u"},    ("tank", "shift"),          "top"),
    ("xfol.xrsk",  "rppd",    rppd("0.5u", "18u", 2),      ("shift", "skoff"),         "top"),
    ("xfol.xrps",  "rppd",    rppd("0.5u", "15.7u", 5),    ("shift", "pshd"),          "top"),
    ("xfol.xrs3",  "rppd",    rppd("13u", "0.5u"),         ("shift", "fbase"),         "top"),
    ("xfol.xq3",   "npn13G2", {"Nx": 6},                   ("vdd", "fbase", "fout"),   "top"),
    ("xcas.xrc2",  "rppd",    rppd("0.5u", "3u"),          ("split", "cbase"),         "top"),
    ("xcas.xrd2",  "rppd",    rppd("0.5u", "15.7u", 5),    ("cbase", "vss"),           "top"),
    ("xcas.xcc2",  "cmim",    {"w": "25u", "l": "25u"},    ("cbase", "vdd"),           "top"),
    ("xfol.xrc4",  "rppd",    rppd("10u", "0.5u"),         ("sink", "fout"),           "top"),
    ("xfol.xrdt",  "rppd",    rppd("0.5u", "15.7u", 5),    ("fout", "fhold"),          "top"),
    ("xfol.xsdt",  "nmosHV",  {"w": "10u", "l": "0.45u", "ng": "2"},
                                                           ("fout", "fol_enb", "fhold"), "top"),
    ("xfol.xrfb",  "rppd",    rppd("0.5u", "27u"),         ("fboff", "fout"),          "top"),
    ("xfol.xrout", "rppd",    rppd("12u", "0.6u"),         ("fout", "ocap"),           "top"),
    ("xfol.xcout", "cmim",    {"w": "45u", "l": "45u"},    ("ocap", "rfout"),          "top"),
    ("xfol.xrbl",  "rppd",    rppd("0.5u", "2u"),          ("rfout", "vss"),           "top"),
    ("xvar.xrg",   "rppd",    rppd("0.5u", "19u"),         ("band", "gate"),           "top"),
    *[("xvar.xcg" + s, "cmim", MIM70,                      ("gate", "vss"),            "top")
      for s in "ab"],
    # power-down holds' capacitive dividers, at the band's end
    ("xcas.xcht",  "cmim",    {"w": "28u", "l": "28u"},    ("hold", "vdd"),            "top"),
    ("xcas.xchb",  "cmim",    {"w": "23u", "l": "23u"},    ("hold", "vss"),            "top"),
    ("xfol.xcdu",  "cmim",    {"w": "64u", "l": "64u"},    ("fhold", "vdd"),           "top"),
    ("xfol.xcdd",  "cmim",    {"w": "49u", "l": "49u"},    ("fhold", "vss"),           "top"),
    # band 5, undamped bypass, and band 6, the damped branch
    *[("xcb" + s,  "cmim",    MIM70,                       ("vdd", "vss"),             "supply")
      for s in "abcdi"],
    ("xrbd",       "rppd",    rppd("33u", "0.5u"),         ("bdmp", "vss"),            "damped"),
    *[("xcb" + s,  "cmim",    MIM70,                       ("vdd", "bdmp"),            "damped")
      for s in "efgh"],
]

SWITCHED = 103                  # xvar.xs001 .., gate on "gate"
FIXED = 114                     # xvar.xf001 .., gate on vss
FINGER = {"w": "2u", "l": "0.4u", "ng": "1"}


def band(name):
    return [row[0] for row in DEVICES if row[4] == name]


ROW_ORDER = ["tie", "dummy"]
for index, name in enumerate(band("row")):
    ROW_ORDER += [name, "tie"] if index % 2 == 0 else [name]
ROW_ORDER += ["dummy", "tie"]
KINDS = {row[0]: row[1] for row in DEVICES}
PARTS_ORDER = ["tie"]
for index, name in enumerate(band("parts")):
    # a transistor keeps its N+ within reach of a substrate tie on either
    # side; the input's parts and the first multiplier units keep their pitch
    mos = KINDS[name] in MOS
    if mos and PARTS_ORDER[-1] != "tie" and index > 12:
        PARTS_ORDER.append("tie")
    PARTS_ORDER += [name, "tie"] if index % 3 == 2 else [name]
    if mos and PARTS_ORDER[-1] != "tie" and index > 12:
        PARTS_ORDER.append("tie")
PARTS_ORDER += [] if PARTS_ORDER[-1] == "tie" else ["tie"]
CAPS_ORDER = band("caps")
# Q2's and Q2b's units come first, above Q1's collectors, so that the
# cascode node's track stays short.
CASCODE_FIRST = [row[0] for row in DEVICES if row[4] == "top" and row[1] == "npn13G2" and "cas" in row[3]]
TOP_ORDER = CASCODE_FIRST + ["varactor"] + [name for name in band("top") if name not in CASCODE_FIRST]

PORTS = ["rfin", "lbin", "base", "emit", "tank", "rfout", "band", "low_gain", "enable", "iref", "vdd", "vss"]
PORT_CHANNEL = {"rfin": "ch1", "lbin": "ch1", "rfout": "ch3", "iref": "ch1",
                "base": "ch2", "emit": "ch2", "band": "ch2",
                "tank": "ch3", "vdd": "ch4", "vss": "ch4", "low_gain": "ch1", "enable": "ch1"}
RIGHT_PORTS = {"rfout", "band"}  # on the far side from the coils

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

WIDE = {"vss": 3.0, "vdd": 3.0, "tank": 4.0, "emit": 3.0, "base": 2.0}

# RF tracks go to the channel edge nearest most of their pins (bottom, top),
# so the many drops from the matching row and the varactor stay short.
EDGE_TRACKS = {"ch2": (["rbase"], ["base", "emit"]),
               "ch3": ([], ["cas", "tank"])}
TRACK = 0.8             # Metal3 track width
GAP = 1.2               # track spacing
DROP = 0.6              # Metal2 drop width
WIDE_DROP = 2.0
TRUNK = 1.0             # Metal4 trunk width
TAB = 4.0               # capacitor plate tab length
BAND_GAP = 3.0          # devices to the channel
LEFT = 40.0             # pins at x = 0, left trunks, then devices

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0), "pSD": (14, 0), "label": (8, 25),
}

OUTPUT = os.environ.get("LNA_GDS", "build/gds/lna_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}
by_name = {row[0]: row for row in DEVICES}


def fail(message):
    # KLayout's batch mode exits with 0 after SystemExit, so leave hard.
    print(f"lna_core: {message}", file=sys.stderr, flush=True)
    os._exit(1)


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, params):
    key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"no PCell {name}; KLAYOUT_PATH must hold the kit's klayout folder")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
    return pya.DCplxTrans(1.0, rotation * 90, False, x, y)


def via(bottom, upper, x, y, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    place(pcell("via_stack", params), x, y)


def pin_boxes(cell, spec):
    index = layout.find_layer(*spec)
    boxes = []
    if index is None:
        return boxes
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            boxes.append(shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu))
        shapes.next()
    return boxes


def npn_pins(cell, trans):
    metal1 = sorted((trans * box for box in pin_boxes(cell, (8, 2))), key=lambda b: b.bottom)
    emitter = trans * pin_boxes(cell, (10, 2))[0]
    return {"c": metal1[-1], "b": metal1[0], "e": emitter} if trans.angle == 0 else \
        {"c": metal1[0], "b": metal1[-1], "e": emitter}


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Between two bands each net has one horizontal Metal3 track. A pin reaches
# its track by a Metal2 drop, and a net in more than one channel is joined by
# a Metal4 trunk right of the devices.

class Channel:
    def __init__(self, name):
        self.name = name
        self.drops = []
        self.tracks = {}
        self.bottom = self.top = 0.0

    def nets(self):
        nets = {drop["net"] for drop in self.drops}
        low, high = EDGE_TRACKS.get(self.name, ([], []))
        middle = sorted(nets - set(low) - set(high), key=lambda net: (net not in WIDE, net))
        return [net for net in low if net in nets] + middle + [net for net in high if net in nets]

    def plan(self, bottom):
        self.bottom = bottom
        y = bottom + GAP
        for net in self.nets():
            width = WIDE.get(net, TRACK)
            self.tracks[net] = y + width / 2
            y += width + GAP
        self.top = y
        return y


channels = {name: Channel(name) for name in ("ch1", "ch2", "ch3", "ch4", "ch5")}
deferred = {band: [] for band in ("caps", "parts", "row", "top", "supply", "damped")}


def want(channel, band, net, x, pin_y, via_y, lo=None, hi=None, width=None, metal1=True):
    """A drop from a pin at band-relative pin_y; via_y is where Metal2 starts."""
    channels[channel].drops.append({
        "band": band, "net": net, "x": x, "pin_y": pin_y, "via_y": via_y,
        "lo": x if lo is None else lo, "hi": x if hi is None else hi,
        "width": width or (WIDE_DROP if net in WIDE else DROP), "metal1": metal1})


def clear_of(channel, drop, x, placed):
    track = channel.tracks[drop["net"]]
    y1, y2 = sorted((drop["y"], track))
    for other in placed:
        if other["net"] == drop["net"]:
            if abs(other["x"] - x) < (other["width"] + drop["width"]) / 2 + 0.3:
                return False
            continue
        o1, o2 = sorted((other["y"], channel.tracks[other["net"]]))
        if o2 < y1 - 1.0 or o1 > y2 + 1.0:
            continue
        if abs(other["x"] - x) < (other["width"] + drop["width"]) / 2 + 0.6:
            return False
    return True


def jog_clear(drop, x, placed):
    """A Metal1 jog at the via level must keep clear of the other jogs there."""
    low, high = sorted((drop["pin_x"], x))
    for other in placed:
        if not other["metal1"] or other["net"] == drop["net"] or abs(other["y"] - drop["y"]) > 1.5:
            continue
        other_low, other_high = sorted((other["pin_x"], other["x"]))
        if other_low - 0.6 < high + 0.6 and low - 0.6 < other_high + 0.6:
            return False
    return True


def draw_channel(channel, band_y):
    placed = []
    spans = {}
    for drop in sorted(channel.drops, key=lambda d: d["hi"] - d["lo"]):
        base = band_y[drop["band"]]
        drop["y"] = base + drop["via_y"]
        drop["pin_x"] = drop["x"]
        steps = int(round((drop["hi"] - drop["lo"]) / 0.1))
        candidates = [drop["x"]] + [drop["lo"] + 0.1 * k for k in range(steps + 1)]
        if drop["metal1"]:
            candidates += [drop["x"] + sign * 0.5 * k for k in range(1, 25) for sign in (1, -1)]
        for x in candidates:
            if clear_of(channel, drop, x, placed) and (not drop["metal1"] or jog_clear(drop, x, placed)):
                break
        else:
            near = [f"{o['net']} at {o['x']:.2f}" for o in placed if abs(o["x"] - drop["x"]) < 4.0]
            fail(f"no room for the {drop['net']} drop at x {drop['x']:.2f} in {channel.name}"
                 f" (near {', '.join(near)})")
        placed.append(drop)
        drop["x"] = x
        half = drop["width"] / 2
        columns = max(2, int(drop["width"] / 0.5))
        track = channel.tracks[drop["net"]]
        if drop["metal1"]:
            stub = min(half, 0.23)
            pin_x = drop["pin_x"]
            if not drop["lo"] - 1e-6 <= x <= drop["hi"] + 1e-6:
                # as tall as the via's own pad, which leaves no notch beside it
                rect("Metal1", min(pin_x, x) - 0.3, drop["y"] - 0.32, max(pin_x, x) + 0.3, drop["y"] + 0.32)
                rect("Metal1", pin_x - stub, base + drop["pin_y"], pin_x + stub, drop["y"])
            else:
                drop["pin_x"] = x
                rect("Metal1", x - stub, base + drop["pin_y"], x + stub, drop["y"])
            via("Metal1", "Metal2", x, drop["y"], columns, 2)
            rect("Metal2", x - half, drop["y"], x + half, track)
        else:
            rect("Metal2", x - half, base + drop["pin_y"], x + half, track)
        via("Metal2", "Metal3", x, track, columns, 2)
        low, high = spans.get(drop["net"], (x, x))
        spans[drop["net"]] = (min(low, x - half - 0.5), max(high, x + half + 0.5))
    return spans


# ----------------------------------------------------------------------------
# Capacitors with both plates tabbed up into a channel
# ----------------------------------------------------------------------------
# The bottom plate (Metal5) and the top plate (TopMetal1) each get a tab and
# a via stack down to Metal2, a quarter of the width in from either side.

def capacitor_up(name, x, bottom, band, channel):
    _, kind, params, (upper_net, lower_net), _ = by_name[name]
    cell = pcell(kind, params)
    box = cell.dbbox()
    origin_x = x - box.left
    origin_y = bottom - box.bottom
    plate_top = bottom + box.height()
    lower_tab = x + 0.6 + (box.width() - 1.2) * 0.25
    upper_tab = x + 0.6 + (box.width() - 1.2) * 0.75
    tab_end = plate_top + TAB

    def draw(y0):
        place(cell, origin_x, y0 + origin_y)
        rect("Metal5", lower_tab - 1, y0 + plate_top - 1, lower_tab + 1, y0 + tab_end + 1)
        rect("TopMetal1", upper_tab - 1, y0 + plate_top - 1.5, upper_tab + 1, y0 + tab_end + 1)
        via("Metal2", "Metal5", lower_tab, y0 + tab_end)
        via("Metal2", "TopMetal1", upper_tab, y0 + tab_end)

    deferred[band].append(draw)
    want(channel, band, lower_net, lower_tab, tab_end, tab_end, metal1=False)
    want(channel, band, upper_net, upper_tab, tab_end, tab_end, metal1=False)
    return x + box.width(), tab_end + 1.0


# ----------------------------------------------------------------------------
# Band 1: capacitors
# ----------------------------------------------------------------------------

cap_height = max(pcell(*by_name[name][1:3]).dbbox().height() for name in CAPS_ORDER)
caps_height = 0.0
x = LEFT
for name in CAPS_ORDER:
    height = pcell(*by_name[name][1:3]).dbbox().height()
    right, top_y = capacitor_up(name, x, cap_height - height, "caps", "ch1")
    caps_height = max(caps_height, top_y)
    x = right + 6.0
caps_right = x

# ----------------------------------------------------------------------------
# Band 2: resistors, the helper and substrate ties
# ----------------------------------------------------------------------------
# Bottom pins drop into channel 1, top pins rise into channel 2.

TIE = {"w": "1u", "l": "8u"}


def helper(cell, origin_x, fingers, nets):
    """Straps of the multi-finger nmos: sources down, drains up, gate poly below."""
    drain, gate, source = nets
    polys = sorted(pin_boxes(cell, (5, 0)), key=lambda b: b.left)
    strips = sorted(pin_boxes(cell, (8, 0)), key=lambda b: b.left)
    pitch = strips[1].left - strips[0].left
    gate_length = polys[0].width()
    strip = strips[0]
    length = strip.top
    poly_low = -0.6

    def draw(y0):
        place(cell, origin_x, y0)
        x0 = origin_x
        for k in range(fingers + 1):
            left = x0 + strip.left + pitch * k
            if k % 2 == 0:
                rect("Metal1", left, y0 - 1.2, left + 0.16, y0 + 0.1)
            else:
                rect("Metal1", left, y0 + length - 0.1, left + 0.16, y0 + length + 1.2)
        rect("Metal1", x0 + strip.left, y0 - 1.5, x0 + strip.left + pitch * fingers + 0.16, y0 - 1.1)
        rect("Metal1", x0 + strip.left + pitch, y0 + length + 0.9,
             x0 + strip.left + pitch * (fingers - 1) + 0.16, y0 + length + 1.3)
        rect("GatPoly", x0 + 0.34, y0 + poly_low, x0 + 0.34 + pitch * (fingers - 1) + gate_length,
             y0 - 0.18)
        rect("GatPoly", x0 - 0.9, y0 + poly_low, x0 + 0.5, y0 - 0.18)
        rect("Cont", x0 - 0.75, y0 - 0.47, x0 - 0.75 + 0.16, y0 - 0.31)
        rect("Metal1", x0 - 0.8, y0 - 0.52, x0 - 0.54, y0 - 0.26)
        rect("Metal1", x0 - 1.8, y0 - 0.52, x0 - 0.54, y0 - 0.26)

    middle = strip.left + pitch * fingers / 2
    return draw, [("ch1", source, origin_x + middle, -1.5, -2.5),
                  ("ch2", drain, origin_x + middle, length + 1.3, length + 2.3),
                  ("ch1", gate, origin_x - 1.6, -0.52, -2.0)]


# Thick-oxide switches carry the oxide over their gate contact, and a PMOS
# gets an ntap for its body in a well that takes in the contact and the tie.

def thick_oxide(origin_x, y0, box):
    rect("ThickGateOx", origin_x - 1.25, y0 - 0.95, origin_x + box.right, y0 + box.top)


def well_tie(origin_x, tie_x, y0, box):
    # drawn by hand, because the ntap1 PCell's nBuLay fails NBL.a here
    y = y0 + box.top - 1.6
    rect("Activ", tie_x, y, tie_x + 1.0, y + 1.0)
    for column in range(2):
        for row in range(2):
            cx, cy = tie_x + 0.25 + 0.34 * column, y + 0.25 + 0.34 * row
            rect("Cont", cx, cy, cx + 0.16, cy + 0.16)
    rect("Metal1", tie_x + 0.1, y + 0.1, tie_x + 0.9, y + 0.9)
    rect("NWell", origin_x - 1.25, y0 - 0.95, tie_x + 1.24, y0 + box.top)


# Parts whose upper pin is on an RF net hang from the band's top edge, next
# to channel 2, instead of standing on its floor beside the tall resistors.
RF = {"base", "emit", "tank", "cas"}
parts_top = max(pcell(*by_name[name][1:3]).dbbox().height() + (TAB + 2.5 if by_name[name][1] == "cmim"
                                                                 else 2.5)
                for name in band("parts"))

parts_height = 0.0
x = LEFT
for name in PARTS_ORDER:
    if name == "tie":
        cell = pcell("ptap1", TIE)
        box = cell.dbbox()
        origin_x = x - box.left
        pin = pin_boxes(cell, (8, 2))[0]
        deferred["parts"].append(lambda y0, cell=cell, ox=origin_x: place(cell, ox, y0 + 1.0))
        want("ch1", "parts", "vss", origin_x + pin.center().x, 1.0 + pin.bottom, 0.3, width=DROP)
        x += box.width() + 3.0
        parts_height = max(parts_height, box.height() + 1.0)
        continue
    _, kind, params, nets, _ = by_name[name]
    cell = pcell(kind, params)
    box = cell.dbbox()
    if kind in MOS:
        # a small switch still needs room for its gate, source and body drops
        x += max(0.0, 4.0 - box.width()) + (5.0 if kind in THICK else 0.0)
        origin_x = x + 2.0 - box.left
        draw, drops = helper(cell, origin_x, int(params["ng"]), nets[:3])
        deferred["parts"].append(lambda y0, draw=draw: draw(y0 + 2.0))
        if kind in THICK:
            deferred["parts"].append(lambda y0, ox=origin_x, box=box: thick_oxide(ox, y0 + 2.0, box))
        if kind == "pmosHV":
            tie_x = origin_x + box.right + 0.8
            deferred["parts"].append(lambda y0, ox=origin_x, tx=tie_x, box=box: well_tie(ox, tx, y0 + 2.0, box))
            drops.append(("ch2", nets[3], tie_x + 0.5, box.top - 1.1, box.top + 2.3))
            x += 2.0
        for channel, net, px, pin_y, via_y in drops:
            want(channel, "parts", net, px, pin_y + 2.0, via_y + 2.0)
        parts_height = max(parts_height, box.height() + 5.0)
        x += max(box.width(), 4.0) + 5.0
        continue
    if kind == "cmim":
        bottom = parts_top - box.height() - TAB - 1.5 if nets[0] in RF else 1.0
        right, top_y = capacitor_up(name, x, bottom, "parts", "ch2")
        parts_height = max(parts_height, top_y + 0.5)
        x = right + 4.0
        continue
    origin_x = x - box.left
    origin_y = parts_top - 1.5 - box.top if nets[1] in RF else 1.0 - box.bottom
    deferred["parts"].append(lambda y0, cell=cell, ox=origin_x, oy=origin_y: place(cell, ox, y0 + oy))
    ends = sorted(pin_boxes(cell, (8, 2)), key=lambda b: (b.bottom, b.left))
    for net, pin in zip(nets, ends):
        px = origin_x + pin.center().x
        slack = max(0.0, pin.width() / 2 - 1.2)
        if pin.center().y < box.center().y:
            want("ch1", "parts", net, px, origin_y + pin.top, origin_y + pin.bottom - 0.9,
                 lo=px - slack, hi=px + slack)
        else:
            want("ch2", "parts", net, px, origin_y + pin.bottom, origin_y + pin.top + 0.9,
                 lo=px - slack, hi=px + slack)
    parts_height = max(parts_height, box.height() + 2.5)
    x += box.width() + 3.0
parts_right = x

# ----------------------------------------------------------------------------
# Band 3: the matching row
# ----------------------------------------------------------------------------
# Reference, Q1 and Q4 share one orientation; the dummies at the ends have
# every terminal on vss, so LVS drops them. Bases and emitters drop into
# channel 2, collectors rise into channel 3.

ROW_LIFT = 5.0                      # band origin to the device origins
x = LEFT + 10.0
ROW_TIE = {"w": "1u", "l": "7u"}
for name in ROW_ORDER:
    if name == "tie":
        cell = pcell("ptap1", ROW_TIE)
        pin = pin_boxes(cell, (8, 2))[0]
        tie_y = ROW_LIFT - 3.5
        deferred["row"].append(lambda y0, cell=cell, ox=x + 0.6: place(cell, ox, y0 + tie_y))
        want("ch2", "row", "vss", x + 0.6 + pin.center().x, tie_y + pin.bottom, ROW_LIFT - 4.33)
        x += 2.2
        continue
    params = {"Nx": 1} if name == "dummy" else by_name[name][2]
    nets = ("vss", "vss", "vss") if name == "dummy" else by_name[name][3]
    cell = pcell("npn13G2", params)
    box = cell.dbbox()
    origin_x = x - box.left
    trans = pya.DCplxTrans(1.0, 0, False, origin_x, ROW_LIFT)
    pin = npn_pins(cell, trans)
    collector, base, emitter = nets
    deferred["row"].append(lambda y0, cell=cell, ox=origin_x: place(cell, ox, y0 + ROW_LIFT))

    def strap(y0, pin=pin):
        rect("Metal1", pin["b"].left - 0.9, y0 + pin["b"].bottom, pin["b"].left, y0 + pin["b"].top)

    deferred["row"].append(strap)
    want("ch2", "row", base, pin["b"].left - 0.55, pin["b"].top, ROW_LIFT + box.bottom - 1.0,
         width=DROP)
    wide = emitter == "emit"
    want("ch2", "row", emitter, pin["e"].center().x, pin["e"].bottom, pin["e"].bottom,
         lo=pin["e"].left + 1.0, hi=pin["e"].right - 1.0, width=WIDE_DROP if wide else DROP,
         metal1=False)
    want("ch3", "row", collector, pin["c"].center().x, pin["c"].bottom, ROW_LIFT + box.top + 1.0,
         lo=pin["c"].left + 0.6, hi=pin["c"].right - 0.6, width=DROP)
    x += box.width()
row_right = x
row_height = ROW_LIFT + 3.78 + 2.0

# ----------------------------------------------------------------------------
# Band 4: varactor, cascode and follower
# ----------------------------------------------------------------------------
# Every pin here drops into channel 3 below.

well = {}


# Varactor array in array units: 21 columns of single fingers, row pairs
# sharing one gate strap, the switched pairs first, and an ntap strip on the
# tank below each pair and above the last full one.
COLUMNS = 21
SWITCHED_PAIRS = 3
COLUMN = 1.30
PAIR = 6.74
LOWER_ROW = 1.12                # Activ bottom of the lower row in a pair
UPPER_ROW = 4.12
STRAP = (3.42, 3.82)            # GatPoly gate strap
STRIP = 0.50                    # ntap strip height
RING_GAP = 1.5                  # NWell to the substrate ring


def varactor_rows():
    """Row contents bottom up as (pair, upper, count, gate net)."""
    rows = []
    pair = 0
    for net, count in (("gate", SWITCHED), ("vss", FIXED)):
        while count > 0:
            for upper in (False, True):
                fingers = min(COLUMNS, count)
                if fingers > 0:
                    rows.append((pair, upper, fingers, net))
                count -= fingers
            pair += 1
        if net == "gate" and pair != SWITCHED_PAIRS:
            fail(f"the switched fingers take {pair} row pairs, not {SWITCHED_PAIRS}")
    return rows


ROWS = varactor_rows()
PAIRS = ROWS[-1][0] + 1
STRIPS = PAIRS + 1 if ROWS[-1][1] else PAIRS
TIES_TOP = PAIR * (STRIPS - 1) + STRIP
WELL = (-0.62, -0.62, COLUMNS * COLUMN - 0.22 + 0.62,
        TIES_TOP + 0.62 if ROWS[-1][1] else PAIR * (PAIRS - 1) + STRAP[1] + 0.62)


def varactor(x0):
    """Merged well of pmosHV fingers with the tank bus left and gate buses right."""
    base = 2.74 + 2.0                # array origin above the band origin
    finger = pcell("pmosHV", FINGER)
    rows = ROWS
    right = COLUMNS * COLUMN - 0.22
    gate_x = WELL[2] + 0.75          # gate via column between the well and the ring
    ring = (WELL[0] - RING_GAP - 1.0, WELL[1] - RING_GAP - 1.0,
            WELL[2] + RING_GAP + 1.0, WELL[3] + RING_GAP + 1.0)
    straps = {}

    def draw(y0):
        oy = y0 + base
        well["box"] = pya.DBox(x0 + WELL[0], oy + WELL[1], x0 + WELL[2], oy + WELL[3])

        def box(name, x1, y1, x2, y2):
            rect(name, x0 + x1, oy + y1, x0 + x2, oy + y2)

        # ntap strips and the tank bus joining them. The strips are drawn here
        # because the ntap1 PCell adds an nBuLay too narrow for NBL.a.
        for pair in range(STRIPS):
            y = PAIR * pair
            box("Activ", 0.0, y, right, y + STRIP)
            for k in range(int((right - 0.22) / 0.36)):
                box("Cont", 0.11 + 0.36 * k, y + 0.17, 0.27 + 0.36 * k, y + 0.33)
            box("Metal1", 0.0, y + 0.08, right, y + STRIP - 0.08)
        box("Metal1", -1.6, 0.08, 0.23, TIES_TOP - 0.08)
        box("Metal2", -1.6, 0.08, 0.0, TIES_TOP - 0.08)
        for k in range(int((TIES_TOP - 0.5) / 2.0) + 1):
            via("Metal1", "Metal2", x0 - 0.8, oy + 0.5 + 2.0 * k)

        # fingers, their source and drain strips to the ties, gates to the strap
        for pair, upper, count, net in rows:
            y = PAIR * pair + (UPPER_ROW if upper else LOWER_ROW)
            for column in range(count):
                x = COLUMN * column
                place(finger, x0 + x, oy + y)
                for left in (0.07, 0.85):
                    if upper:
                        box("Metal1", x + left, y + 1.9, x + left + 0.16, PAIR * (pair + 1) + 0.25)
                    else:
                        box("Metal1", x + left, PAIR * pair + 0.25, x + left + 0.16, y + 0.1)
                if upper:
                    box("GatPoly", x + 0.34, PAIR * pair + STRAP[1] - 0.05, x + 0.74, y)
                else:
                    box("GatPoly", x + 0.34, y + 2.0, x + 0.74, PAIR * pair + STRAP[0] + 0.05)
            straps.setdefault(pair, (net, 0))
            straps[pair] = (net, max(straps[pair][1], count))

        # pSD across each strap, where two rows would leave a notch
        for pair, (net, count) in straps.items():
            both = next((c for p, u, c, _ in rows if p == pair and u), 0)
            if both:
                box("pSD", -0.18, PAIR * pair + LOWER_ROW + 2.0, COLUMN * (both - 1) + 1.26,
                    PAIR * pair + UPPER_ROW)

        # gate straps, one contact a finger
        for pair, (net, count) in straps.items():
            low, high = PAIR * pair + STRAP[0], PAIR * pair + STRAP[1]
            box("GatPoly", 0.34, low, COLUMN * (count - 1) + 0.74, high)
            for column in range(count):
                box("Cont", COLUMN * column + 0.46, low + 0.12, COLUMN * column + 0.62, high - 0.12)
            reach = gate_x + 0.35 if net == "gate" else ring[2] - 0.5
            box("Metal1", 0.41, low + 0.05, reach, high - 0.05)
            if net == "gate":
                via("Metal1", "Metal2", x0 + gate_x, oy + (low + high) / 2)
        gates = [PAIR * pair + sum(STRAP) / 2 for pair, (net, _) in straps.items() if net == "gate"]
        box("Metal2", gate_x - 0.3, min(gates), gate_x + 0.3, max(gates))

        box("NWell", *WELL)
        box("ThickGateOx", *WELL)

        # substrate ring
        horizontal = pcell("ptap1", {"w": f"{ring[2] - ring[0]:.2f}u", "l": "1u"})
        vertical = pcell("ptap1", {"w": "1u", "l": f"{ring[3] - ring[1] - 3.0:.2f}u"})
        place(horizontal, x0 + ring[0], oy + ring[1])
        place(horizontal, x0 + ring[0], oy + ring[3] - 1.0)
        place(vertical, x0 + ring[0], oy + ring[1] + 1.5)
        place(vertical, x0 + ring[2] - 1.0, oy + ring[1] + 1.5)
        box("Metal1", ring[0] + 0.08, ring[1] + 0.5, ring[0] + 0.92, ring[3] - 0.5)
        box("Metal1", ring[2] - 0.92, ring[1] + 0.5, ring[2] - 0.08, ring[3] - 0.5)

    gate_low = base + min(PAIR * pair for pair, _, _, net in rows if net == "gate") + sum(STRAP) / 2
    want("ch3", "top", "gate", x0 + gate_x, gate_low, gate_low, metal1=False, width=DROP)
    want("ch3", "top", "tank", x0 - 0.8, base + 0.08, base + 0.08, metal1=False, width=1.6)
    want("ch3", "top", "vss", x0 + 15.0, base + ring[1] + 0.5, base + ring[1] + 0.5, width=DROP)
    return [draw], x0 + ring[2] + 2.0, base + ring[3] + 1.0


# The tank's track is wide as far as Q2's collector, past which it carries
# only the follower's feed.
wide_until = {}


def top_npn(name, x):
    tie = pcell("ptap1", ROW_TIE)
    pin = pin_boxes(tie, (8, 2))[0]
    tie_x = x
    deferred["top"].append(lambda y0: place(tie, tie_x, y0 + 4.5))
    want("ch3", "top", "vss", tie_x + pin.center().x, 4.5 + pin.bottom, 1.5)
    x += 2.2
    _, _, params, nets, _ = by_name[name]
    cell = pcell("npn13G2", params)
    box = cell.dbbox()
    origin_x = x + box.right
    origin_y = 4.0 + box.top
    trans = pya.DCplxTrans(1.0, 180, False, origin_x, origin_y)
    pin = npn_pins(cell, trans)
    collector, base, emitter = nets
    outside = origin_x - box.left + 1.0
    ops = [lambda y0: place(cell, origin_x, y0 + origin_y, 2),
           lambda y0: (rect("Metal1", pin["b"].right, y0 + pin["b"].bottom, outside + 0.6, y0 + pin["b"].top),
                       rect("Metal1", outside, y0 + 1.5, outside + 0.6, y0 + pin["b"].top))]
    want("ch3", "top", base, outside + 0.3, 1.5, 1.5, width=DROP)
    if collector == "tank":
        wide_until[collector] = pin["c"].right + 1.0
    want("ch3", "top", collector, pin["c"].center().x, pin["c"].bottom, 1.5,
         lo=pin["c"].left + 0.6, hi=pin["c"].right - 0.6, width=WIDE_DROP if collector in WIDE else DROP)
    want("ch3", "top", emitter, pin["e"].left + 1.0, pin["e"].bottom, pin["e"].bottom,
         lo=pin["e"].left + 1.0, hi=pin["e"].right - 1.0, width=DROP, metal1=False)
    return ops, outside + 3.0, origin_y + 3.5


def top_part(name, x, band="top", channel="ch3"):
    _, kind, params, nets, _ = by_name[name]
    cell = pcell(kind, params)
    box = cell.dbbox()
    origin_x = x - box.left
    if kind == "cmim":
        origin_y = TAB + 1.0 - box.bottom
        upper_net, lower_net = nets
        lower_tab = x + 0.6 + (box.width() - 1.2) * 0.25
        upper_tab = x + 0.6 + (box.width() - 1.2) * 0.75
        ops = [lambda y0: (place(cell, origin_x, y0 + origin_y),
                           rect("Metal5", lower_tab - 1, y0 + 1.0, lower_tab + 1, y0 + TAB + 2.0),
                           rect("TopMetal1", upper_tab - 1, y0 + 1.0, upper_tab + 1, y0 + TAB + 2.5),
                           via("Metal2", "Metal5", lower_tab, y0 + 1.0),
                           via("Metal2", "TopMetal1", upper_tab, y0 + 1.0))]
        want(channel, band, lower_net, lower_tab, 1.0, 1.0, metal1=False)
        want(channel, band, upper_net, upper_tab, 1.0, 1.0, metal1=False)
        return ops, x + box.width() + 4.0, origin_y + box.top
    origin_y = 3.0 - box.bottom
    ops = [lambda y0: place(cell, origin_x, y0 + origin_y)]
    ends = sorted(pin_boxes(cell, (8, 2)), key=lambda b: b.bottom)
    lower, upper = ends
    low_x = origin_x + lower.left + 0.35
    high_x = max(origin_x + upper.right - 0.35, low_x + 1.6)
    pin_x = min(high_x, origin_x + upper.right - 0.23)
    ops.append(lambda y0: rect("Metal1", pin_x - 0.23, y0 + origin_y + upper.top + 0.6, high_x + 0.35,
                               y0 + origin_y + upper.top + 1.2))
    want(channel, band, nets[0], low_x, origin_y + lower.top, origin_y + lower.bottom - 0.9, width=DROP)
    ops.append(lambda y0: (rect("Metal1", pin_x - 0.23, y0 + origin_y + upper.bottom, pin_x + 0.23,
                                y0 + origin_y + upper.top + 0.9),
                           via("Metal1", "Metal2", high_x, y0 + origin_y + upper.top + 0.9)))
    want(channel, band, nets[1], high_x, origin_y + upper.top + 0.9, origin_y + upper.top + 0.9,
         metal1=False, width=DROP)
    return ops, max(x + box.width(), high_x + 0.5) + 4.0, origin_y + box.top + 2.0


def top_mos(name, x):
    """A switch in the top band: every pin drops into channel 3 below, the
    drain down the device's right side, so that its nets stay short."""
    _, kind, params, nets, _ = by_name[name]
    cell = pcell(kind, params)
    box = cell.dbbox()
    ops = []
    if kind != "pmosHV":
        # an NMOS keeps its N+ within reach of a substrate tie of its own
        tie = pcell("ptap1", ROW_TIE)
        pin = pin_boxes(tie, (8, 2))[0]
        ops.append(lambda y0, tie_x=x: place(tie, tie_x, y0 + 4.5))
        want("ch3", "top", "vss", x + pin.center().x, 4.5 + pin.bottom, 1.5)
        x += 2.2
    x += 2.0
    origin_x = x + 2.0 - box.left
    lift = 4.5
    draw, drops = helper(cell, origin_x, int(params["ng"]), nets[:3])
    ops.append(lambda y0: draw(y0 + lift))
    if kind in THICK:
        ops.append(lambda y0: thick_oxide(origin_x, y0 + lift, box))
    tie_x = right = origin_x + box.right + 0.8
    if kind == "pmosHV":
        ops.append(lambda y0: well_tie(origin_x, tie_x, y0 + lift, box))
        drops.append(("ch3", nets[3], tie_x + 0.5, box.top - 1.1, -2.5))
        right += 2.0
    (_, source, source_x, source_y, _), (_, drain, _, drain_y, _), (_, gate, gate_x, gate_y, _) = drops[:3]
    # the drain and the body come down on Metal2 from a via at their pins
    drain_x = right + 0.8
    ops.append(lambda y0: (rect("Metal1", origin_x + 0.5, y0 + lift + drain_y - 0.4,
                                drain_x + 0.4, y0 + lift + drain_y),
                           via("Metal1", "Metal2", drain_x, y0 + lift + drain_y - 0.2)))
    want("ch3", "top", source, source_x, lift + source_y, lift - 2.5)
    want("ch3", "top", gate, gate_x, lift + gate_y, lift - 2.0)
    want("ch3", "top", drain, drain_x, lift + drain_y - 0.2, lift + drain_y - 0.2, metal1=False)
    if kind == "pmosHV":
        _, body, body_x, body_y, _ = drops[3]
        ops.append(lambda y0: via("Metal1", "Metal2", body_x, y0 + lift + body_y + 0.4, 2, 2))
        want("ch3", "top", body, body_x, lift + body_y + 0.4, lift + body_y + 0.4, metal1=False)
    return ops, drain_x + 4.0, lift + box.top + 2.0


top_height = 0.0
x = LEFT + 12.0           # Q2's first unit above Q1's, clear of the row's drops
for name in TOP_ORDER:
    if name == "varactor":
        ops, x_next, height = varactor(x + 6.0)
    elif by_name[name][1] in MOS:
        ops, x_next, height = top_mos(name, x)
    elif by_name[name][1] == "npn13G2":
        ops, x_next, height = top_npn(name, x)
    else:
        ops, x_next, height = top_part(name, x)
    deferred["top"].extend(ops)
    top_height = max(top_height, height)
    x = x_next
top_right = x

# ----------------------------------------------------------------------------
# Bands 5 and 6: supply bypass, undamped and damped
# ----------------------------------------------------------------------------

def bypass_band(name_of_band, channel):
    """Place a bypass band from the left; its height and right edge."""
    height_of_band, x = 0.0, LEFT
    for name in band(name_of_band):
        ops, x, height = top_part(name, x, name_of_band, channel)
        deferred[name_of_band].extend(ops)
        height_of_band = max(height_of_band, height)
    return height_of_band, x


supply_height, supply_right = bypass_band("supply", "ch4")
damped_height, damped_right = bypass_band("damped", "ch5")
supply_right = max(supply_right, damped_right)

# ----------------------------------------------------------------------------
# Stack the bands and channels, then draw
# ----------------------------------------------------------------------------

band_y = {"caps": 0.0}
y = channels["ch1"].plan(caps_height + BAND_GAP)
band_y["parts"] = y + BAND_GAP
y = channels["ch2"].plan(band_y["parts"] + parts_height + BAND_GAP)
band_y["row"] = y + BAND_GAP
y = channels["ch3"].plan(band_y["row"] + row_height + BAND_GAP)
band_y["top"] = y + BAND_GAP
y = channels["ch4"].plan(band_y["top"] + top_height + BAND_GAP)
band_y["supply"] = y + BAND_GAP
y = channels["ch5"].plan(band_y["supply"] + supply_height + BAND_GAP)
band_y["damped"] = y + BAND_GAP

for band, ops in deferred.items():
    for op in ops:
        op(band_y[band])

right_edge = max(caps_right, parts_right, row_right, top_right, supply_right) + 5.0
spans = {name: draw_channel(channel, band_y) for name, channel in channels.items()}

# trunks for nets in more than one channel, left of the devices for nets
# that start in the left half, right of them for the others
shared = sorted({net for s in spans.values() for net in s
                 if sum(net in other for other in spans.values()) > 1},
                key=lambda net: (net not in WIDE, net))
centre_x = right_edge / 2
# The signal and bias nets keep their trunks left, near the coil pins; the
# mode switches' control nets take theirs on the far side.
LEFT_TRUNKS = {"rfin", "lbin", "base", "emit", "tank", "cas", "iref", "irefi", "bline", "rcol", "remit",
               "hdrain", "mdrain", "smm", "smr", "rbase", "sbase", "shift", "fout", "sink", "gate", "cbase"}
trunk_x = {}
left_x, right_x = LEFT - 4.0, right_edge
for net in shared:
    width = WIDE.get(net, TRUNK)
    start = min(spans[name][net][0] for name in spans if net in spans[name])
    near = start < centre_x and net in LEFT_TRUNKS
    sides = ["left", "right"] if net in ("vdd", "vss") else ["left" if near else "right"]
    trunk_x[net] = []
    for side in sides:
        if side == "left":
            trunk_x[net].append(left_x - width / 2)
            left_x -= width + 1.5
        else:
            trunk_x[net].append(right_x + width / 2)
            right_x += width + 1.5
if left_x < 4.0:
    fail(f"the left trunks need {4.0 - left_x:.1f} um more than LEFT gives")
for net, places in trunk_x.items():
    width = WIDE.get(net, TRUNK)
    levels = [channels[name].tracks[net] for name in spans if net in spans[name]]
    for xt in places:
        rect("Metal4", xt - width / 2, min(levels) - 0.5, xt + width / 2, max(levels) + 0.5)
        for level in levels:
            via("Metal3", "Metal4", xt, level, max(2, int(width / 0.5)), 2)

# tracks, and the ports at the left edge
for port in PORTS:
    if port not in spans[PORT_CHANNEL[port]]:
        held = [name for name in spans if port in spans[name]]
        if not held:
            fail(f"port {port} has no track")
        PORT_CHANNEL[port] = held[0]

for name, channel in channels.items():
    for net, (low, high) in spans[name].items():
        for xt in trunk_x.get(net, []):
            low, high = min(low, xt - 1.0), max(high, xt + 1.0)
        if PORT_CHANNEL.get(net) == name and net in RIGHT_PORTS:
            high = right_x
        elif PORT_CHANNEL.get(net) == name and net != "vss":
            low = 0.0
        half = WIDE.get(net, TRACK) / 2
        level = channel.tracks[net]
        if low < wide_until.get(net, high) < high:
            rect("Metal3", wide_until[net], level - TRACK / 2, high, level + TRACK / 2)
            high = wide_until[net]
        rect("Metal3", low, level - half, high, level + half)
    for net in [n for n in PORTS if PORT_CHANNEL[n] == name]:
        level = channel.tracks[net]
        at = supply_right if net == "vss" else right_x - 1.0 if net in RIGHT_PORTS else 1.0
        via("Metal1", "Metal3", at, level)
        top.shapes(layer["label"]).insert(pya.Text(net, pya.Trans(um(at), um(level))))

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"cell_um = {bbox.width():.1f} x {bbox.height():.1f}")

# the varactor's well as merged with the fingers' own, for the junction model
wells = pya.Region(top.begin_shapes_rec(layer["NWell"])).merged()
wells = wells.interacting(pya.Region(well["box"].to_itype(layout.dbu)))
if wells.count() != 1:
    fail(f"the varactor's NWell is in {wells.count()} pieces")
print(f"well_area_um2 = {wells.area() * layout.dbu ** 2:.1f}")
print(f"well_perimeter_um = {wells.perimeter() * layout.dbu:.2f}")
