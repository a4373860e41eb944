#==============================================================================
# vibra_peakdet.py  drawn peak detector, placed and wired
#==============================================================================

import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "vibra_peakdet.spice")
TOP = "vibra_peakdet"

# layer, datatype
LI, M1, VIA1, M2 = (67, 20), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4 = (69, 44), (70, 20), (70, 44), (71, 20)
M3_LABEL, M3_PIN, HVI, BOUNDARY = (70, 5), (70, 16), (75, 20), (235, 4)
HVNTM = (125, 20)

PORTS = ["VR", "VHI", "VST", "VSS", "VBN", "VBP", "RESET", "PEAK"]
PROBED = ["VRF", "RS", "HOLD"]

#------------------------------------------------------------------------------
# Wiring pitches (um)
#------------------------------------------------------------------------------

STUB_W      = 0.28    # m2 stub, wide enough for the via2 landing
TRACK_W     = 0.40
TRACK_PITCH = 0.80
TRUNK_W     = 0.40
TRUNK_PITCH = 1.00
GAP_N       = 0.40    # between ringed nMOS
GAP_WELL    = 2.80    # between n-wells of different nets
ROW_SPACE   = 1.20
SHARED_MARGIN = 1.40  # ring centre line to the devices of a shared row

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

# Each row lists instances left to right. A name absent from the schematic
# is skipped, so the local supply group can leave the schematic as a unit.
# "|" starts a new well, DUMMY:<model>:<w>:<l>:<net> is a shorted unit.
T = "XTRACK."
C = "XCOMP."


def units(prefix, names):
    return [prefix + n for n in names]


TRACK_PAIR = ["DUMMY:p:8:4:" + T + "TAIL"] + units(T, ["XMI1A", "XMI2A", "XMI2B", "XMI1B"]) \
    + ["DUMMY:p:8:4:" + T + "TAIL"]
COMP_PAIR = ["DUMMY:p:4:2:" + C + "TAIL"] \
    + units(C, ["XMIN1", "XMIP1", "XMIN2", "XMIP2", "XMIN3", "XMIP3",
                "XMIN4", "XMIP4", "XMIN5", "XMIP5", "XMIN6"]) \
    + ["DUMMY:p:4:2:" + C + "TAIL"]

# mirror-symmetric, each group centred on XMPH5
TRACK_MIRROR = ["DUMMY:n:4:4:VSS"] + units(T, [
    "XMLA1", "XMLB1", "XMPL1", "XMPH1", "XMLB2", "XMLA2", "XMPH2", "XMPL2",
    "XMPH5",
    "XMPL3", "XMPH3", "XMLA3", "XMLB3", "XMPH4", "XMPL4", "XMLB4", "XMLA4",
]) + ["DUMMY:n:4:4:VSS"]

# The pMOS mirrors that drive the charger's gate NG share the nMOS mirror
# row in a well of their own, so that NG and NC each stay in one channel and
# need no trunk. NG carries about 70 pA at rest, and its wiring sets the
# tracking loop's second pole.
CHARGER = units(T, ["XMNC", "XMNG", "XMDG", "XMC"])

# Mirror-symmetric but for the odd cross-coupled pair in the middle, whose
# centroids then sit 0.06 of a unit pitch either side of the centre.
COMP_LOAD = ["DUMMY:n:2:2:VSS"] + units(C, [
    "XMXA1", "XMXB1", "XMDA1", "XMDB1", "XMDB2", "XMDA2", "XMXB2", "XMXA2",
    "XMXA3", "XMXB3", "XMDA3", "XMDB3", "XMDB4", "XMDA4", "XMXB4", "XMXA4",
    "XMXA9", "XMXB9",
    "XMXA5", "XMXB5", "XMDA5", "XMDB5", "XMDB6", "XMDA6", "XMXB6", "XMXA6",
    "XMXA7", "XMXB7", "XMDA7", "XMDB7", "XMDB8", "XMDA8", "XMXB8", "XMXA8",
]) + ["DUMMY:n:2:2:VSS"]

COMP_OUT = units(C, ["XMOA1", "XMOB1", "XMOB2", "XMOA2", "XMOA3", "XMOB3", "XMOB4", "XMOA4"])

# Bottom to top. A "shared" row holds nMOS without rings of their own inside
# one ring, which halves the length of the comparator's load nodes (NA, NB).
# Their wiring load slows the comparator: 130 fF on each cost 0.8 points of
# detection ratio.
ROWS = [
    ("res", ["FILTER"]),
    ("mos", units(T, ["XMPB", "XMT1", "XMT2"])
     + units(C, ["XMT", "XMOP", "XMOO"])),
    ("mos", COMP_PAIR + ["|"] + TRACK_PAIR),
    ("shared", COMP_LOAD),
    ("mos", ["DUMMY:n:2:2:VSS"] + COMP_OUT + ["DUMMY:n:2:2:VSS"]
     + units(C, ["XMK1", "XMK2", "XMK3", "XMK4"])
     + units(T, ["XMPBS1", "XMPBS2", "XMPBS3", "XMPBS4", "XMF",
                 "XMFS1", "XMFS2", "XMFS3", "XMFS4", "XMRH", "XMPS"])),
    ("mos", TRACK_MIRROR + ["|"] + CHARGER),
    ("mos", units(T, ["XMD%d" % i for i in range(1, 11)])),
    ("mos", ["XMBP1", "XMBP2", "XMTU1", "XMTU2", "XMTU3", "XMTU4", "XMTIP",
             "XMH1P", "XMH2P", "XMH3P", "XMP1P", "XMP2P", "XMSU1", "XMSU2",
             "XMSU3", "XMSU4", "XMSP", "XMG8P", "XMG9P", "XMG10P", "XMGOP",
             "XMVSP", "XMV1P", "XMV2P", "XMV3P", "XMVOP"]),
    ("mos", ["XMBN1", "XMBN2", "XMTR", "XMTIN", "XMH1N", "XMH2N", "XMH3N",
             "XMP1N", "XMP2N", "XMRR", "XMRF", "XMSD", "XMSN1", "XMSN2", "XMSN3",
             "XMSN4", "XMG8N", "XMG9N", "XMG10N", "XMGON", "XMVSN", "XMV1N", "XMV2N",
             "XMV3N", "XMVON", "XMRV", "XMVW", "XMVK"]),
    ("cap", units(T, ["XCH1", "XCH2", "XCH3", "XCH4"]) + ["XCA", "XCT"]),
    ("cap", ["XCF%d" % i for i in range(1, 9)]),
    # local supply group
    ("mos", ["XMPR", "|", "XMPC", "|", "XMPI1", "XMPI2", "XMPSR", "XMPSH"]),
    ("mos", ["XMPRS1", "XMPRS2", "XMPRS3", "XMPRS4", "XMPCS1", "XMPCS2",
             "XMPCS3", "XMPCS4", "XMNI1", "XMNI2"]),
    ("cap", ["XCPD1", "XCPD2", "XCPD3", "XCPD4"]),
]

# The comparator's load nodes sit at opposite ends of every channel and of
# the trunks. Side by side they coupled 40 fF, which cost 0.3 points of
# detection ratio.
APART = ("XCOMP.NA", "XCOMP.NB")


def in_order(nets):
    nets = sorted(nets)
    first = [n for n in nets if n == APART[0]]
    last = [n for n in nets if n == APART[1]]
    return first + [n for n in nets if n not in APART] + last


#------------------------------------------------------------------------------
# Schematic
#------------------------------------------------------------------------------


def read_schematic(path):
    lines = []
    for raw in open(path):
        raw = raw.split("*")[0] if raw.startswith("*") else raw
        raw = raw.rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw:
            lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "items": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["items"].append(words)
    return subckts


def flatten(subckts, name, prefix="", netmap=None):
    netmap = netmap or {}
    cell = subckts[name]
    devices = {}

    def net(n):
        return netmap.get(n, n if not prefix else prefix + n)

    for words in cell["items"]:
        inst = words[0]
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        pins = [net(n) for n in plain[:-1]]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], pins))
            devices.update(flatten(subckts, model, prefix + inst.upper() + ".", inner))
        elif "fet" in model:
            kind = "n" if "nfet" in model else "p"
            devices[prefix + inst.upper()] = {
                "kind": kind, "pins": pins, "w": float(params["w"]), "l": float(params["l"])}
        elif "cap_mim" in model:
            devices[prefix + inst.upper()] = {
                "kind": "c", "pins": pins, "w": float(params["w"]), "l": float(params["l"])}
        elif "res_high_po" in model:
            devices[prefix + inst.upper()] = {
                "kind": "r", "pins": pins, "w": float(params["w"]), "l": float(params["l"])}
        else:
            raise SystemExit("no layout for %s (%s)" % (inst, model))
    return devices


def key_of(kind, w, l):
    return ("%s_w%g_l%g" % (kind, w, l)).replace(".", "p")


#------------------------------------------------------------------------------
# Device cells from the kit's Magic generators
#------------------------------------------------------------------------------

GENERATOR = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5",
             "c": "sky130_fd_pr__cap_mim_m3_1", "r": "sky130_fd_pr__res_high_po_0p35"}


def run_magic(script, workdir):
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")
    path = os.path.join(workdir, os.path.basename(script[0]))
    # stale .mag files would hide the generated subcells of a new run
    for name in os.listdir(workdir):
        if name.endswith(".mag"):
            os.remove(os.path.join(workdir, name))
    with open(path, "w") as f:
        f.write(script[1])
    log = open(path + ".log", "w")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, path],
                   cwd=workdir, stdout=log, stderr=subprocess.STDOUT, check=True,
                   stdin=subprocess.DEVNULL, timeout=900)


def device_script(cells, rings):
    tcl = ["proc dev {cell type params} {",
           "  load $cell -silent", "  box 0 0 0 0",
           "  set p [sky130::${type}_defaults]",
           "  foreach {k v} $params { dict set p $k $v }",
           "  magic::gencell sky130::$type ${cell}_0 {*}$p",
           "  save $cell", "}",
           "proc ring {cell width height} {",
           "  load $cell -silent", "  box 0 0 0 0",
           "  set d [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc "
           "sub_type psub viagt 100 viagb 100}]",
           "  sky130::guard_ring $width $height $d",
           "  save $cell", "}"]
    for key, (kind, params) in sorted(cells.items()):
        tcl.append("dev %s %s {%s}" % (key, GENERATOR[kind],
                                       " ".join("%s %s" % kv for kv in params)))
    for key, (width, height) in sorted(rings.items()):
        tcl.append("ring %s %.3f %.3f" % (key, width, height))
    tcl += ["load library -silent"]
    for i, key in enumerate(sorted(list(cells) + list(rings))):
        tcl.append("box %dum 0 %dum 0" % (i * 400, i * 400))
        tcl.append("getcell %s" % key)
    tcl += ["save library", "gds write library.gds", "quit -noprompt"]
    return "\n".join(tcl) + "\n"


#------------------------------------------------------------------------------
# Geometry helpers
#------------------------------------------------------------------------------


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Drawing:
    def __init__(self, library):
        self.layout = db.Layout()
        self.layout.read(library)
        self.top = self.layout.create_cell(TOP)

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        r = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(spec)).insert(r)

    def boxes(self, cellname, spec):
        cell = self.layout.cell(cellname)
        it = cell.begin_shapes_rec(self.layer(spec))
        out = []
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out

    def bbox(self, cellname):
        return self.layout.cell(cellname).dbbox()

    def place(self, cellname, x, y):
        cell = self.layout.cell(cellname)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return snap(x), snap(y)

    def via1(self, x, y, along_x=False):
        x, y = snap(x), snap(y)
        if along_x:
            self.box(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        else:
            self.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(M2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, text, x, y):
        self.box(M3_PIN, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.top.shapes(self.layer(M3_LABEL)).insert(db.DText(text, db.DTrans(x, y)))


def mos_terminals(drawing, key):
    """Pin points of a generated MOS: left and right diffusion, gate and ring."""
    m1 = drawing.boxes(key, M1)
    middle = drawing.bbox(key).center()
    ring = max(m1, key=lambda b: b.top) if not key.endswith("_bare") else None
    rest = [b for b in m1 if b is not ring]
    gate = max((b for b in rest if abs(b.center().x - middle.x) < 0.05 and b.center().y > middle.y),
               key=lambda b: b.center().y)
    strips = [b for b in rest if abs(b.center().y - middle.y) < 0.05 and b.height() > b.width()]
    left = min(strips, key=lambda b: b.center().x)
    right = max(strips, key=lambda b: b.center().x)
    pins = {"D": (left.center().x, left.center().y, 0.0),
            "S": (right.center().x, right.center().y, 0.0),
            "G": (middle.x, gate.center().y, 0.0),
            }
    if ring is not None:
        pins["B"] = (ring.left + 0.18, ring.center().y, 0.0)
    # Short gates leave no room for three m2 stubs side by side: the gate via
    # moves to the end of its bar and the source stub steps out by 0.3 um.
    if right.center().x - middle.x < 0.43:
        pins["G"] = (gate.right - 0.16, gate.center().y, 0.0)
        pins["S"] = (right.center().x, right.center().y, 0.3)
    return pins


#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------


def main(outdir):
    outdir = os.path.abspath(outdir)
    os.makedirs(outdir, exist_ok=True)
    devices = flatten(read_schematic(SCHEMATIC), TOP)

    # parse the row plan
    rows, placed = [], set()
    for kind, names in ROWS:
        entries = []
        for name in names:
            if name == "|" or name == "FILTER":
                entries.append(name)
            elif name.startswith("DUMMY:"):
                _, mos, w, l, net = name.split(":")
                entries.append({"name": name, "kind": mos, "w": float(w), "l": float(l),
                                "pins": [net] * 4})
            elif name in devices:
                entries.append(dict(devices[name], name=name))
                placed.add(name)
        if kind == "res":
            resistors = sorted((n for n in devices if devices[n]["kind"] == "r"),
                               key=lambda n: int(re.sub(r"\D", "", n.split(".")[-1])))
            placed.update(resistors)
            entries = [{"name": "FILTER", "kind": "r", "chain": resistors}]
        if [e for e in entries if e != "|"]:
            rows.append((kind, entries))
    missing = sorted(set(devices) - placed)
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))

    # filter resistor as one array of straight segments
    chain = rows[0][1][0]["chain"]
    lengths = {devices[n]["l"] for n in chain}
    if len(lengths) != 1:
        raise SystemExit("filter segments differ in length")
    seg_l = lengths.pop()

    # device cells
    cells = {}
    for kind, entries in rows:
        for e in entries:
            if e == "|":
                continue
            if e["kind"] in "np" and kind == "shared":
                e["key"] = key_of(e["kind"], e["w"], e["l"]) + "_bare"
                cells[e["key"]] = (e["kind"], [("w", e["w"]), ("l", e["l"]), ("nf", 1),
                                               ("guard", 0)])
            elif e["kind"] in "np":
                e["key"] = key_of(e["kind"], e["w"], e["l"])
                cells[e["key"]] = (e["kind"], [("w", e["w"]), ("l", e["l"]), ("nf", 1),
                                               ("viagt", 100)])
            elif e["kind"] == "c":
                e["key"] = key_of("c", e["w"], e["l"])
                cells[e["key"]] = ("c", [("w", e["w"]), ("l", e["l"])])
            else:
                e["key"] = "r_filter"
                cells["r_filter"] = ("r", [("w", 0.35), ("l", seg_l), ("nx", len(chain)),
                                           ("viagt", 100)])

    # Cap rows and shared rows get a ring each, sized once the devices are
    # known, so Magic runs twice.
    run_magic(("devices.tcl", device_script(cells, {})), outdir)
    probe = Drawing(os.path.join(outdir, "library.gds"))
    rings = {}
    for index, (kind, entries) in enumerate(rows):
        if kind == "cap":
            width = sum(probe.bbox(e["key"]).width() for e in entries) + 2.0 * (len(entries) - 1)
            height = max(probe.bbox(e["key"]).height() for e in entries)
            rings["ring%d" % index] = (round(width + 4.0, 2), round(height + 4.0, 2))
        if kind == "shared":
            width = sum(probe.bbox(e["key"]).width() for e in entries) + GAP_N * (len(entries) - 1)
            height = max(probe.bbox(e["key"]).height() for e in entries)
            rings["ring%d" % index] = (round(width + 2 * SHARED_MARGIN, 2),
                                       round(height + 2 * SHARED_MARGIN, 2))
    run_magic(("devices.tcl", device_script(cells, rings)), outdir)
    d = Drawing(os.path.join(outdir, "library.gds"))
    missing = [k for k in list(cells) + list(rings) if d.layout.cell(k) is None]
    if missing:
        raise SystemExit("Magic drew no " + " ".join(missing))

    stubs = []     # (net, x, y_from, row index), m2 up to the row's channel
    drops = []     # (net, x, y_from, row index), m4 down to the row's channel
    channels = {}  # row index -> (y of first track, going up)
    y = 0.0
    for index, (kind, entries) in enumerate(rows):
        x = 0.0
        if kind == "cap":
            # channel below the caps
            nets = in_order({n for e in entries for n in e["pins"]} | {"VSS"})
            channels[index] = (y + 0.6, nets)
            y += 0.6 + TRACK_PITCH * len(nets) + 3.0
            ring = "ring%d" % index
            rb = d.layout.cell(ring).dbbox_per_layer(d.layer(LI))
            cx, cy = d.place(ring, -rb.left, y - rb.bottom)
            for b in d.boxes(ring, M1):
                if b.center().y < rb.center().y and b.width() > b.height():
                    d.via1(cx + b.left + 1.0, cy + b.center().y, along_x=True)
                    stubs.append(("VSS", cx + b.left + 1.0, cy + b.center().y, index, -1))
                    break
            width = sum(d.bbox(e["key"]).width() for e in entries) + 2.0 * (len(entries) - 1)
            height = max(d.bbox(e["key"]).height() for e in entries)
            x, ytop = cx - width / 2, cy - height / 2
            for e in entries:
                bb = d.bbox(e["key"])
                ox, oy = d.place(e["key"], x - bb.left, ytop - bb.bottom)
                m4 = sorted(d.boxes(e["key"], M4), key=lambda b: -b.area())
                plate, strip = m4[0], m4[1]
                drops.append((e["pins"][0], ox + plate.left + 0.6, oy + plate.bottom, index))
                drops.append((e["pins"][1], ox + strip.center().x, oy + strip.bottom, index))
                x += bb.width() + 2.0
            y = y + rb.height() + ROW_SPACE + 1.5
            continue

        if kind == "shared":
            ring = "ring%d" % index
            rb = d.layout.cell(ring).dbbox_per_layer(d.layer(LI))
            rx, ry = d.place(ring, -rb.left, y - rb.bottom)
            bar = max((b for b in d.boxes(ring, M1) if b.width() > b.height()),
                      key=lambda b: b.center().y)
            d.via1(rx + bar.left + 0.6, ry + bar.center().y, along_x=True)
            stubs.append(("VSS", rx + bar.left + 0.6, ry + bar.center().y, index, 1))
            x = snap(rx - rb.width() / 2 + 0.085 + SHARED_MARGIN)
            row_bottom = y
            y = snap(ry - rb.height() / 2 + 0.085 + SHARED_MARGIN)
        top_of_row = y
        previous = None
        for e in entries:
            if e == "|":
                x += GAP_WELL
                previous = None
                continue
            bb = d.bbox(e["key"])
            if previous is not None:
                x += 0.0 if (e["kind"] == "p" and previous == "p") else GAP_N
            if e["kind"] == "r":
                # The filter array lies on its side, segments running along x.
                turned = bb.transformed(db.DTrans(db.DTrans.R90))
                move = db.DTrans(db.DTrans.R90, snap(x - turned.left), snap(y - turned.bottom))
                d.top.insert(db.DCellInstArray(d.layout.cell(e["key"]).cell_index(), move))
                top_of_row = max(top_of_row, y + turned.height())
                pads = [b for b in d.boxes(e["key"], M1) if b.width() < 0.3]
                mid = bb.center().y
                tops = sorted((b for b in pads if b.center().y > mid), key=lambda b: b.left)
                bottoms = sorted((b for b in pads if b.center().y < mid), key=lambda b: b.left)
                for i in range(len(tops) - 1):
                    pair = tops if i % 2 == 0 else bottoms
                    a, b = pair[i], pair[i + 1]
                    cy = a.center().y
                    jumper = db.DBox(a.left, cy - 0.15, b.right, cy + 0.15).transformed(move)
                    d.box(M1, jumper.left, jumper.bottom, jumper.right, jumper.top)
                # both ends sit on the same side: one via at each end of the pad
                ends = [devices[e["chain"][0]]["pins"][0], devices[e["chain"][-1]]["pins"][1]]
                for net, pad, along in zip(ends, (bottoms[0], bottoms[-1]), (0.2, -0.2)):
                    point = db.DPoint(pad.center().x, (pad.top if along > 0 else pad.bottom) - along)
                    point = move * point
                    d.via1(point.x, point.y, along_x=True)
                    stubs.append((net, point.x, point.y, index, 1))
                ring = max(d.boxes(e["key"], M1), key=lambda b: b.top)
                point = move * db.DPoint(ring.left + 0.18, ring.center().y)
                d.via1(point.x, point.y)
                stubs.append(("VSS", point.x, point.y, index, 1))
                x += turned.width()
                previous = "r"
                continue
            ox, oy = d.place(e["key"], x - bb.left, y - bb.bottom)
            top_of_row = max(top_of_row, y + bb.height())
            pins = dict(zip("DGSB", e["pins"]))
            for term, (tx, ty, step) in mos_terminals(d, e["key"]).items():
                d.via1(ox + tx, oy + ty, along_x=term in "GB")
                if step:
                    d.box(M2, ox + tx, oy + ty - 0.16, ox + tx + step + STUB_W / 2, oy + ty + 0.16)
                stubs.append((pins[term], ox + tx + step, oy + ty, index, 1))
            x += bb.width()
            previous = e["kind"]
        kinds = {e["kind"] for e in entries if e != "|"}
        if kind == "shared":
            # one tip implant over the row, which the 0.7 um spacing rule
            # would otherwise keep apart between neighbours
            tips = db.DBox()
            for inst in d.top.each_inst():
                if inst.cell.name.endswith("_bare") and inst.dbbox().top > row_bottom \
                        and inst.dbbox().bottom < row_bottom + rb.height():
                    tips += inst.cell.dbbox_per_layer(d.layer(HVNTM)).transformed(inst.dcplx_trans)
            d.box(HVNTM, tips.left, tips.bottom, tips.right, tips.top)
            top_of_row = row_bottom + rb.height()
            y = row_bottom
            x = rb.width()
        if kinds & {"n", "p"}:
            d.box(HVI, -0.5, y - 0.5, x + 0.5, top_of_row + 0.5)
        nets = in_order({s[0] for s in stubs if s[3] == index})
        channels[index] = (top_of_row + 1.0, nets)
        y = top_of_row + 1.0 + TRACK_PITCH * len(nets) + ROW_SPACE

    # tracks, one per net and channel
    track_y = {}
    for index, (y0, nets) in channels.items():
        for k, net in enumerate(nets):
            track_y[(index, net)] = y0 + 0.4 + k * TRACK_PITCH
    for net, sx, sy, index, _ in stubs:
        ty = track_y[(index, net)]
        d.box(M2, sx - STUB_W / 2, min(sy, ty) - 0.16, sx + STUB_W / 2, max(sy, ty) + 0.185)
        d.via2(sx, ty)
    for net, sx, sy, index in drops:
        ty = track_y[(index, net)]
        d.box(M4, sx - 0.2, ty - 0.2, sx + 0.2, sy + 0.2)
        d.via3(sx, ty)

    # trunks on m4 left of the rows, for nets in more than one channel
    span = {}
    points = [(n, x, i) for n, x, _, i, _ in stubs] + [(n, x, i) for n, x, _, i in drops]
    for net, x, index in points:
        span.setdefault((index, net), []).append(x)
    channel_count = {}
    for index, net in span:
        channel_count[net] = channel_count.get(net, 0) + 1
    trunk_nets = in_order(n for n, c in channel_count.items() if c > 1)
    trunk_x = {net: -2.0 - k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
    for (index, net), xs in span.items():
        ty = track_y[(index, net)]
        left = min(xs + ([trunk_x[net]] if net in trunk_x else []))
        d.box(M3, left - 0.3, ty - TRACK_W / 2, max(xs) + 0.2, ty + TRACK_W / 2)
        if net in trunk_x:
            d.via3(trunk_x[net], ty)
    for net, tx in trunk_x.items():
        ys = [track_y[k] for k in span if k[1] == net]
        d.box(M4, tx - TRUNK_W / 2, min(ys) - 0.3, tx + TRUNK_W / 2, max(ys) + 0.3)

    # labels on the first track of each named net
    for net in PORTS + PROBED:
        keys = sorted((k for k in span if k[1] == net), key=lambda k: track_y[k])
        if not keys:
            raise SystemExit("net %s has no wire" % net)
        xs = span[keys[0]]
        d.label(net, max(xs), track_y[keys[0]])

    # the library cell of the device run is dropped, its devices stay
    gds = os.path.join(outdir, TOP + ".gds")
    keep = d.layout.cell(TOP)
    for cell in [c for c in d.layout.each_cell() if c.is_top() and c.name != TOP]:
        d.layout.prune_cell(cell.cell_index(), -1)

    # The generators' boundary marker would set the cell's extent, and the
    # guard ring's is twice its size.
    d.layout.clear_layer(d.layer(BOUNDARY))
    d.layout.write(gds)
    area = keep.dbbox()
    print("%s: %.1f x %.1f um, %.0f um^2" % (gds, area.width(), area.height(),
                                             area.width() * area.height()))


#------------------------------------------------------------------------------
# Picture for the datasheet
#------------------------------------------------------------------------------

# layer, fill colour, dither pattern
VIEW_LAYERS = [
    ((64, 20), 0xb0c4de, 1), ((65, 20), 0x2e8b57, 5), ((66, 20), 0xcc3333, 5),
    ((67, 20), 0x9370db, 9), ((68, 20), 0x1e64c8, 9), ((69, 20), 0xd2a000, 9),
    ((70, 20), 0x20b2aa, 13), ((71, 20), 0x8b4513, 13), ((89, 44), 0xff69b4, 14),
]


def picture(gds, png):
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, pattern in VIEW_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    raw = png + ".view.png"
    view.save_image(raw, 900, 900)
    box = view.active_cellview().layout().top_cell().dbbox()

    figure, axes = plt.subplots(figsize=(6.0, 6.4), dpi=100)
    axes.imshow(mpimg.imread(raw))
    axes.set_axis_off()
    figure.suptitle("vibra_peakdet, drawn, %.0f x %.0f um" % (box.width(), box.height()),
                    fontsize=10)
    figure.text(0.5, 0.02, "layout/vibra_peakdet.py (make layout-plot)", ha="center",
                fontsize=7)
    figure.savefig(png, metadata={"Software": "layout/vibra_peakdet.py"})
    os.remove(raw)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        picture(sys.argv[2], sys.argv[3])
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout"))
