#!/usr/bin/env python3
"""dawlatch_slice layout: one comparator slice in a 40 um column, IHP SG13G2.

python3 layout/dawlatch_slice.py [--blocks]
writes build/gds/dawlatch_slice.gds (top cell dawlatch_slice); --blocks also writes each
block as build/gds/<subckt>.gds, labelled, for block-level checks (dawlatch_caparray and
dawlatch_sw are one side's switches and the array, with no subcircuit of their own).
Devices are the kit's PCells (SG13_dev); wiring is drawn here, net by net.
"""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout')
sys.path.insert(0, os.path.join(KLAYOUT, 'python'))
sys.path.insert(0, os.path.join(KLAYOUT, 'python/pycell4klayout-api/source/python'))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# device sizes: schematic subcircuit -> instance -> (kind, w um, l um, ng)
# one edit here per size change; main() compares this table with cells/*.spice
SIZES = {
    'dawlatch_srlatch': {
        'XM1': ('nmos', 1.5, 0.13, 1),
        'XM2': ('nmos', 0.5, 0.13, 1),
        'XM3': ('pmos', 1.5, 0.13, 1),
        'XM4': ('pmos', 1.5, 0.13, 1),
        'XM5': ('nmos', 1.5, 0.13, 1),
        'XM6': ('nmos', 0.5, 0.13, 1),
        'XM7': ('nmos', 2, 0.13, 1),
        'XM8': ('pmos', 6, 0.15, 2),
        'XM9': ('pmos', 6, 0.15, 2),
    },
    'dawlatch_comparator': {
        'XM1': ('nmos', 8, 0.3, 2),
        'XM2': ('nmos', 8, 0.3, 2),
        'XM3': ('nmos', 1.6, 0.13, 1),
        'XM4': ('pmos', 0.5, 0.13, 1),
        'XM5': ('pmos', 0.5, 0.13, 1),
        'XM6': ('pmos', 5, 0.15, 2),
        'XM7': ('pmos', 3, 0.13, 1),
        'XM8': ('pmos', 3, 0.13, 1),
        'XM9': ('nmos', 0.7, 0.25, 1),
        'XM10': ('nmos', 0.7, 0.25, 1),
        'XM11': ('nmos', 6, 0.15, 2),
        'XM12': ('nmos', 6, 0.15, 2),
        'XM13': ('nmos', 1, 0.2, 1),
        'XM14': ('pmos', 0.3, 0.13, 1),
        'XM15': ('nmos', 0.4, 0.13, 1),
        'XM16': ('pmos', 1.5, 0.15, 1),
        'XM17': ('nmos', 1, 0.2, 1),
        'XM18': ('pmos', 0.3, 0.13, 1),
        'XM19': ('nmos', 0.4, 0.13, 1),
        'XM20': ('pmos', 1.5, 0.15, 1),
    },
    'dawlatch_tapboot': {
        'xcb': ('cmim', 7.305, 7.305, 1),
        'xmbt': ('pmos', 1, 0.13, 1),
        'xmbb': ('nmos', 1, 0.13, 1),
        'xmbi': ('nmos', 2, 0.13, 1),
        'xmbp': ('pmos', 2, 0.13, 1),
        'xmg': ('pmos', 2, 0.13, 1),
        'xmgu': ('pmos', 0.3, 0.13, 1),
        'xmgn': ('nmos', 0.6, 0.13, 1),
        'xmgm': ('nmos', 0.3, 0.13, 1),
        'xmpc': ('nmos', 1, 0.13, 1),
        'xmpd': ('nmos', 1, 0.13, 1),
    },
    'dawlatch_inboot': {
        'xcb': ('cmim', 8.165, 8.165, 1),
        'xmbt': ('pmos', 0.6, 0.13, 1),
        'xmbb': ('nmos', 0.6, 0.13, 1),
        'xmbc': ('nmos', 0.6, 0.13, 1),
        'xmbp': ('pmos', 4, 0.13, 2),
        'xmbq': ('pmos', 4, 0.13, 2),
        'xmbi': ('nmos', 3, 0.13, 1),
        'xmg': ('pmos', 3, 0.13, 1),
        'xmgu': ('pmos', 0.3, 0.13, 1),
        'xmgn': ('nmos', 1.5, 0.13, 1),
        'xmgm': ('nmos', 0.6, 0.13, 1),
        'xmpc': ('nmos', 2, 0.13, 1),
        'xmpd': ('nmos', 2, 0.13, 1),
    },
    'dawlatch_phasebuf': {
        'xrp': ('pmos', 2.5, 0.13, 1),
        'xrn': ('nmos', 1.25, 0.13, 1),
        'xtp': ('pmos', 1, 0.13, 1),
        'xtn': ('nmos', 0.5, 0.13, 1),
        'xdp': ('pmos', 0.6, 0.13, 1),
        'xdn': ('nmos', 0.3, 0.13, 1),
        'xsp': ('pmos', 2, 0.13, 1),
        'xsq': ('pmos', 2, 0.13, 1),
        'xsn': ('nmos', 0.5, 0.13, 1),
        'xsm': ('nmos', 0.5, 0.13, 1),
        'xsbp': ('pmos', 1, 0.13, 1),
        'xsbn': ('nmos', 0.5, 0.13, 1),
        'xgp': ('pmos', 0.6, 0.13, 1),
        'xgn': ('nmos', 0.3, 0.13, 1),
        'xnp': ('pmos', 1, 0.13, 1),
        'xnq': ('pmos', 1, 0.13, 1),
        'xnn': ('nmos', 2, 0.13, 1),
        'xnm': ('nmos', 2, 0.13, 1),
        'xcp': ('pmos', 2, 0.13, 1),
        'xcn': ('nmos', 1, 0.13, 1),
        'xbp': ('pmos', 1.5, 0.13, 1),
        'xbn': ('nmos', 1.5, 0.13, 1),
    },
    'dawlatch_sampler': {
        'xcp': ('cmim', 7.305, 7.305, 1),
        'xcn': ('cmim', 7.305, 7.305, 1),
        'xhp': ('cmim', 4.08, 4.08, 1),
        'xhn': ('cmim', 4.08, 4.08, 1),
        'xmrp': ('pmos', 6, 0.13, 2),
        'xmrn': ('pmos', 6, 0.13, 2),
        'xmip': ('nmos', 3, 0.13, 1),
        'xmin': ('nmos', 3, 0.13, 1),
        'xmtp': ('nmos', 5, 0.13, 2),
        'xmtn': ('nmos', 5, 0.13, 2),
    },
}

# ---------------------------------------------------------------------------
# technology
DBU = 0.001
LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
    'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0),
    'tm1': (126, 0), 'mim': (36, 0), 'vmim': (129, 0),
    'm1pin': (8, 2), 'm2pin': (10, 2), 'm3pin': (30, 2), 'm4pin': (50, 2),
    'm5pin': (67, 2), 'tm1pin': (126, 2),
}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1']
VIAS = {('m1', 'm2'): 'v1', ('m2', 'm3'): 'v2', ('m3', 'm4'): 'v3', ('m4', 'm5'): 'v4',
        ('m5', 'tm1'): 'tv1'}
SPACE = {'poly': 0.18, 'm1': 0.18, 'm2': 0.21, 'm3': 0.21, 'm4': 0.21, 'm5': 0.21,
         'tm1': 1.64}
VIA = 0.19          # Via1..Via4 size
CONT = 0.16
TRACK = 0.2         # m2..m4 wire
PITCH = 0.5         # channel track pitch


def g(x):
    """um -> dbu on the 5 nm grid"""
    return int(round(x / DBU / 5.0)) * 5


def box(x1, y1, x2, y2):
    return db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))


# ---------------------------------------------------------------------------
class Sheet:
    """One cell under construction: shapes carry their net for the spacing self-check."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.shapes = []          # (layer, db.Box or db.Polygon, net)
        self.ports = {}           # net -> (layer, db.Box)

    def li(self, layer):
        return self.ly.layer(*LAYERS[layer])

    def rect(self, layer, x1, y1, x2, y2, net=None):
        b = box(x1, y1, x2, y2)
        self.cell.shapes(self.li(layer)).insert(b)
        self.shapes.append((layer, db.Region(b), net))
        return b

    def label(self, net, layer, x1, y1, x2, y2):
        """port: pin shape and text on the metal's pin layer, metal under it"""
        self.rect(layer, x1, y1, x2, y2, net)
        b = box(x1, y1, x2, y2)
        self.cell.shapes(self.li(layer + 'pin')).insert(b)
        self.cell.shapes(self.li(layer + 'pin')).insert(db.Text(net, db.Trans(b.center())))
        self.ports[net] = (layer, b)

    # --- wires -------------------------------------------------------------
    def hwire(self, layer, x1, x2, y, net, w=TRACK):
        return self.rect(layer, x1, y - w / 2, x2, y + w / 2, net)

    def vwire(self, layer, x, y1, y2, net, w=TRACK):
        return self.rect(layer, x - w / 2, y1, x + w / 2, y2, net)

    def via(self, x, y, lo, hi, net, horiz=None):
        """via stack lo -> hi at (x, y); the end metals get 0.05 endcaps along x (horiz) or y,
        the metals between a pad of the minimum area"""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j):
            a, b = METALS[k], METALS[k + 1]
            h = (0.42 if b == 'tm1' else VIA) / 2
            self.rect(VIAS[(a, b)], x - h, y - h, x + h, y + h, net)
        for k in range(i, j + 1):
            m = METALS[k]
            if m == 'tm1':
                self.rect(m, x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
                continue
            if m == 'm5' and hi == 'tm1':
                self.rect(m, x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
                continue
            if i < k < j:
                self.rect(m, x - 0.195, y - 0.195, x + 0.195, y + 0.195, net)
                continue
            h = VIA / 2
            side = 0.01 if m == 'm1' else 0.005
            if horiz is None or horiz:
                self.rect(m, x - h - 0.05, y - h - side, x + h + 0.05, y + h + side, net)
            else:
                self.rect(m, x - h - side, y - h - 0.05, x + h + side, y + h + 0.05, net)

    # --- devices -----------------------------------------------------------
    def mos(self, name, kind, w, l, ng, x, y, nets, mirror=False, strip_nets=None,
            finger_nets=None):
        """kit PCell at (x, y) = lower left of its active; nets = (d, g, s);
        strips from the left are s d s d ..., or d s d s ... if mirror, or strip_nets;
        finger_nets: one gate net a finger, from the left"""
        pc = self.ly.create_cell(kind, 'SG13_dev', {
            'w': '%gu' % w, 'l': '%gu' % l, 'ng': '%d' % ng})
        act = self.ly.layer(*LAYERS['activ'])
        ab = max((s.bbox() for s in pc.shapes(act).each()), key=lambda b: b.area())
        width = ab.width() * DBU
        if mirror:
            t = db.Trans(db.Trans.M90, g(x + width), g(y))
        else:
            t = db.Trans(g(x), g(y))
        self.cell.insert(db.CellInstArray(pc.cell_index(), t))
        m1 = self.ly.layer(*LAYERS['m1'])
        po = self.ly.layer(*LAYERS['poly'])
        strips = sorted({s.bbox().transformed(t) for s in pc.shapes(m1).each()},
                        key=lambda b: b.left)
        polys = sorted({s.bbox().transformed(t) for s in pc.shapes(po).each()},
                       key=lambda b: b.left)
        d, gn, s = nets
        dev = Mos(name, kind, w, l, ng, x, y, width, w / ng)
        for i, b in enumerate(strips):
            net = (d if i % 2 else s) if not mirror else (s if i % 2 else d)
            if strip_nets:
                net = strip_nets[i]
            dev.strips.append((b, net))
            self.shapes.append(('m1', db.Region(b), net))
        for i, b in enumerate(polys):
            dev.polys.append(b)
            self.shapes.append(('poly', db.Region(b), finger_nets[i] if finger_nets else gn))
        dev.gate = gn
        return dev

    def cap(self, name, w, l, x, y, top, bot):
        """cap_cmim with its MIM's lower left at (x, y); top plate TopMetal1, bottom Metal5"""
        w, l = g(w) * DBU, g(l) * DBU      # the MIM on the 5 nm grid
        pc = self.ly.create_cell('cmim', 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % l})
        self.cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(g(x), g(y))))
        self.shapes.append(('m5', db.Region(box(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)), bot))
        tm = pc.bbox_per_layer(self.li('tm1')).moved(g(x), g(y))
        self.shapes.append(('tm1', db.Region(tm), top))
        return tm

    def gate(self, dev, side, ytrack=None, finger=0, to=None, bar=True, net=None):
        """join the fingers by a poly bar on side 'top' or 'bot'; contact one finger at
        ytrack (a pad with via1 to m2), or run its poly to 'to' (a y) without a contact"""
        top = dev.y + dev.fw
        ps = dev.polys
        net = net or dev.gate
        if len(ps) > 1 and bar:
            if side == 'top':
                self.rect('poly', ps[0].left * DBU, top + 0.07, ps[-1].right * DBU,
                          top + 0.20, net)
            else:
                self.rect('poly', ps[0].left * DBU, dev.y - 0.20, ps[-1].right * DBU,
                          dev.y - 0.07, net)
        p = ps[finger]
        px1, px2 = p.left * DBU, p.right * DBU
        cx = (px1 + px2) / 2
        yend = ytrack if to is None else to
        if side == 'top':
            self.rect('poly', px1, top, px2, yend, net)
        else:
            self.rect('poly', px1, yend, px2, dev.y, net)
        if to is None:
            self.gate_pad(cx, ytrack, net)
        return cx

    def gate_pad(self, x, y, net, via=True):
        c = CONT / 2
        self.rect('poly', x - c - 0.07, y - c - 0.07, x + c + 0.07, y + c + 0.07, net)
        self.rect('cont', x - c, y - c, x + c, y + c, net)
        self.rect('m1', x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
        if via:
            self.via(x, y, 'm1', 'm2', net, horiz=True)

    # --- taps --------------------------------------------------------------
    def tap(self, kind, x1, x2, y, net, h=0.36):
        """substrate (ptap) or well (ntap) strip, contacts along its middle, m1 rail over it"""
        n = int((x2 - x1 - 0.14 - CONT) // 0.36) + 1
        span = (n - 1) * 0.36 + CONT
        cx0 = (x1 + x2) / 2 - span / 2
        self.rect('activ', x1, y - h / 2, x2, y + h / 2, net)
        for k in range(n):
            cx = cx0 + k * 0.36
            self.rect('cont', cx, y - CONT / 2, cx + CONT, y + CONT / 2, net)
        if kind == 'ptap':
            self.rect('psd', x1 - 0.1, y - h / 2 - 0.1, x2 + 0.1, y + h / 2 + 0.1)

    def inst(self, other, x, y, mirror=False, nets=None):
        """place a block with its lower left (or, mirrored, lower right) at (x, y); nets renames
        the block's nets to this cell's, for the self-check"""
        t = db.Trans(db.Trans.M90, g(x), g(y)) if mirror else db.Trans(g(x), g(y))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), t))
        nets = nets or {}
        for layer, r, net in other.shapes:
            self.shapes.append((layer, r.transformed(t), nets.get(net, net)))

    # --- self-check --------------------------------------------------------
    def check(self):
        """shapes of different nets closer than the layer's space: a short or a DRC error"""
        bad = 0
        by = {}
        for layer, r, net in self.shapes:
            if layer in SPACE and net is not None:
                by.setdefault(layer, {}).setdefault(net, db.Region()).insert(r)
        for layer, nets in by.items():
            names = sorted(nets)
            d = g(SPACE[layer])
            for i, a in enumerate(names):
                ra = nets[a].merged()
                for b in names[i + 1:]:
                    rb = nets[b].merged()
                    ov = ra & rb
                    ep = ra.separation_check(rb, d)
                    for e in list(ov.each())[:2]:
                        print('  short %s %s/%s at %s' % (layer, a, b, e.bbox()))
                        bad += 1
                    for e in list(ep.each())[:2]:
                        print('  space %s %s/%s at %s' % (layer, a, b, e.bbox()))
                        bad += 1
        return bad


class Mos:
    def __init__(self, name, kind, w, l, ng, x, y, width, fw):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.x, self.y, self.width, self.fw = x, y, width, fw
        self.strips, self.polys, self.gate = [], [], None

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.fw


def size(sub, inst):
    return SIZES[sub][inst]


# ---------------------------------------------------------------------------
# blocks

def extent(xs):
    """a track through the via centres xs: 0.145 endcaps, at least 0.72 long (Mn.d)"""
    a, b = min(xs) - 0.145, max(xs) + 0.145
    if b - a < 0.72:
        c = (a + b) / 2
        a, b = c - 0.36, c + 0.36
    return a, b


def track(sh, net, y, xs, layer='m2'):
    a, b = extent(xs)
    sh.hwire(layer, a, b, y, net)


def join(sh, net, x, ys, lo='m2', hi='m3', rail=None):
    """vertical wire at x through the tracks at ys (and down to m1 at 'rail'), at least 0.72 long"""
    ys = list(ys)
    for y in ys:
        sh.via(x, y, lo, hi, net, horiz=False)
    if rail is not None:
        sh.via(x, rail, 'm1', hi, net, horiz=False)
        ys.append(rail)
    a, b = min(ys) - 0.145, max(ys) + 0.145
    if b - a < 0.72:
        c = (a + b) / 2
        a, b = c - 0.36, c + 0.36
    sh.vwire(hi, x, a, b, net)


def pcell(ly, kind, w, l, ng):
    """the kit's PCell and its geometry relative to its active's lower left"""
    pc = ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % l, 'ng': '%d' % ng})
    act = ly.layer(*LAYERS['activ'])
    ab = max((s.bbox() for s in pc.shapes(act).each()), key=lambda b: b.area())
    m1 = ly.layer(*LAYERS['m1'])
    po = ly.layer(*LAYERS['poly'])
    strips = sorted({((s.bbox().left + s.bbox().right) * DBU / 2) for s in pc.shapes(m1).each()})
    polys = sorted({((s.bbox().left + s.bbox().right) * DBU / 2) for s in pc.shapes(po).each()})
    return pc, ab.width() * DBU, strips, polys


class Dev:
    """one transistor of a two-row block: schematic name, nets d g s b, strip order"""

    def __init__(self, sub, name, d, gn, s, b, mirror=False, dims=None, strips=None, gates=None,
                 before=None, free=False, route=True):
        """dims: (kind, w, l, ng) when the device is a piece of the schematic's; strips, gates:
        nets of each strip and finger, for a piece whose fingers are not one device; before:
        the space to the column on the left, if not the block's; free: shares its column but
        not its poly line with the other device; route: False leaves its strips and gates to
        the caller"""
        self.kind, self.w, self.l, self.ng = dims or size(sub, name)
        self.name, self.d, self.g, self.s, self.b, self.mirror = name, d, gn, s, b, mirror
        self.strip_nets, self.gates, self.before = strips, gates, before
        self.free, self.route = free, route
        self.x = 0.0

    def geom(self, ly):
        self.pc, self.width, rs, rp = pcell(ly, self.kind, self.w, self.l, self.ng)
        f = (lambda u: self.width - u) if self.mirror else (lambda u: u)
        self.rs = sorted(f(u) for u in rs)
        self.rp = sorted(f(u) for u in rp)
        self.fw = self.w / self.ng
        return self

    def snets(self):
        """strip nets left to right"""
        if self.strip_nets:
            return list(self.strip_nets)
        a, b = (self.d, self.s) if self.mirror else (self.s, self.d)
        return [b if i % 2 else a for i in range(len(self.rs))]

    def sxs(self):
        return [self.x + u for u in self.rs]

    def pxs(self):
        return [self.x + u for u in self.rp]

    @property
    def right(self):
        return self.x + self.width


def left_edge(spans, reserved=None):
    """tracks for {net: (x1, x2)} drawn extents: lowest free track first; reserved holds
    {track: [(x1, x2)]} already taken"""
    rows, out = [], {}
    for i, iv in (reserved or {}).items():
        while len(rows) <= i:
            rows.append([])
        rows[i] += list(iv)
    for net, (a, b) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        for i, taken in enumerate(rows):
            if all(a - y >= 0.25 or x - b >= 0.25 for x, y in taken):
                taken.append((a, b))
                out[net] = i
                break
        else:
            rows.append([(a, b)])
            out[net] = len(rows) - 1
    return out, len(rows)


def shared_poly(sh, p, n, f, yn, yp, net):
    """the poly line from the nmos gate to the pmos finger f, as wide as the shorter gate, so
    that neither active sees a wider line at its edge (Gat.d)"""
    pl = p.mos.polys[f]
    w = min(pl.width(), n.mos.polys[0].width()) * DBU
    cx = (pl.left + pl.right) * DBU / 2
    sh.rect('poly', cx - w / 2, yn + n.fw, cx + w / 2, yp, net)


def cmos(ly, cell, cols, ports, gap=0.5, well_gap=2.7, joins=None, gate_row=None, frame=None,
         vdd_bus=False, end_gap=None, reach=1.0, keepout=None):
    """two-row block: nmos over the VSS tap, pmos under the well taps, three track zones
    in the channel (nmos strips, gate pads, pmos strips) in m2, joined by m3 verticals.
    cols: (pmos Dev or None, nmos Dev or None, finger of the pmos on the shared poly line);
    a pair shares one gate net and one poly line across the channel. frame: least finger
    widths and track counts, so that blocks in one row share their rails; vdd_bus: a VDD rail
    over the well taps, for blocks whose top rail is cut by a well on another net; end_gap:
    the space right of the last column, if not gap; reach: how far a join may stand from its
    net's pins; keepout(devices by name) -> (x, n, xj): the first n gate tracks are the
    caller's from x on, and joins stay left of xj."""
    sh = Sheet(ly, cell)
    frame = frame or {}
    joins = dict(joins or {})
    for p, n, f in cols:
        for d in (p, n):
            if d:
                d.geom(ly)
    # x placement, column by column; pmos of another bulk gets a well gap
    x, prev, xr = gap, None, None
    for p, n, f in cols:
        before = next((d.before for d in (p, n) if d and d.before is not None), None)
        if before is not None and xr is not None:
            x = xr + before
        if p and prev and p.b != prev.b:
            x = max(x, prev.right + well_gap)
        if p and n and (p.free or n.free):
            n.x = x
            p.x = n.x + n.width - p.width
        elif p and n:
            off = p.rp[f] - n.rp[0]
            p.x = x + max(0.0, -off)
            n.x = p.x + off
        elif p:
            p.x = x
        else:
            n.x = x
        xr = max(d.right for d in (p, n) if d)
        x = xr + gap
        if p:
            prev = p
    width = x if end_gap is None else xr + end_gap
    ko = keepout({d.name: d for c in cols for d in c[:2] if d}) if keepout else None
    pm = [c[0] for c in cols if c[0]]
    nm = [c[1] for c in cols if c[1]]
    hn = max([d.fw for d in nm] + [frame.get('hn', 0)])
    ph = max([d.fw for d in pm] + [frame.get('ph', 0)])
    # wells: runs of pmos with one bulk; the top rail of each carries the bulk net
    groups = []
    for d in pm:
        if groups and groups[-1][0] == d.b:
            groups[-1][1].append(d)
        else:
            groups.append((d.b, [d]))
    segs = []                    # (net, x1, x2) of the top rail
    for i, (net, ds) in enumerate(groups):
        x1 = 0.0 if i == 0 else (groups[i - 1][1][-1].right + ds[0].x) / 2 + 0.15
        x2 = width if i == len(groups) - 1 else (ds[-1].right + groups[i + 1][1][0].x) / 2 - 0.15
        segs.append((net, x1, x2))
    top_of = lambda xx: next((s[0] for s in segs if s[1] <= xx <= s[2]), None)  # noqa: E731
    # pins by zone: n (nmos strips), g (gate pads), p (pmos strips)
    pins = {}                    # net -> zone -> [x]
    up, down, pads, vss_gate = [], [], [], []
    def pin(net, zone, xx):
        pins.setdefault(net, {}).setdefault(zone, []).append(xx)
    for d in nm:
        for net, xx in zip(d.snets(), d.sxs()):
            if not d.route:
                continue
            if net == 'VSS':
                down.append((d, xx))
            else:
                pin(net, 'n', xx)
    for d in pm:
        for net, xx in zip(d.snets(), d.sxs()):
            if net == top_of(xx):
                up.append((d, xx))
            else:
                pin(net, 'p', xx)
    for p, n, f in cols:
        d = n or p
        if n and not n.route:
            continue
        if p and n and (p.free or n.free):
            if n.g == 'VSS':
                vss_gate.append((n, n.pxs()[0]))
            else:
                pin(n.g, 'g', n.pxs()[0])
                pads.append((n.g, n.pxs()[0], None, n, 0))
            pin(p.g, 'g', p.pxs()[f])
            pads.append((p.g, p.pxs()[f], p, None, f))
            continue
        xx = p.pxs()[f] if p else d.pxs()[0]
        if p and n:
            assert p.g == n.g, (p.name, n.name)
        if n and n.g == 'VSS':
            vss_gate.append((n, xx))
        else:
            pin(d.g, 'g', xx)
            pads.append((d.g, xx, p, n, f))
    # joins: nets in more than one zone, ports, and rail nets away from their rail
    need = {}
    for net, z in pins.items():
        rail = net in ('VSS', 'VDD') or any(s[0] == net for s in segs)
        if len(z) > 1 or net in ports or rail:
            need[net] = z
    taken = []
    def cost(net, c):
        return sum(max(max(v), c) - min(min(v), c) for v in need[net].values())
    def restricted(net):
        return net != 'VSS' and any(sg[0] == net for sg in segs)
    for net in sorted(need, key=lambda k: (k not in joins, not restricted(k), k)):
        if net in joins:
            xj = joins[net]
        else:
            xs_ = [xx for v in need[net].values() for xx in v]
            lo_, hi_ = min(xs_), max(xs_)
            if restricted(net):
                sg = [sg for sg in segs if sg[0] == net]
                lo_, hi_ = min(lo_, sg[0][1] + 0.3), max(hi_, sg[-1][2] - 0.3)
            lo_, hi_ = max(0.3, lo_ - reach), min(width - 0.3, hi_ + reach)
            cand = [round(lo_ + 0.05 * i, 3) for i in range(int((hi_ - lo_) / 0.05) + 1)]
            if restricted(net):
                cand = [c for c in cand if top_of(c) == net and top_of(c - 0.3) == net
                        and top_of(c + 0.3) == net]
            if ko:
                cand = [c for c in cand if c <= ko[2]]
            ok = [c for c in cand if all(abs(c - t) >= 0.55 for t in taken)]
            mid = sorted(xs_)[len(xs_) // 2]
            xj = min(ok or cand, key=lambda c: (round(cost(net, c), 3), abs(c - mid)))
        joins[net] = xj
        taken.append(xj)
        for v in need[net].values():
            v.append(xj)
    # tracks
    spans = {z: {} for z in 'ngp'}
    for net, z in pins.items():
        for zone, v in z.items():
            spans[zone][net] = extent(v)
    rows = {}
    count = {}
    for zone in 'ngp':
        res = {i: [(ko[0], 1e9)] for i in range(ko[1])} if ko and zone == 'g' else None
        rows[zone], count[zone] = left_edge(spans[zone], res)
    if gate_row:
        rows['g'].update(gate_row)
        count['g'] = max(count['g'], max(gate_row.values()) + 1)
    sh.frame = {'hn': hn, 'ph': ph}
    for zone in 'ngp':
        count[zone] = max(count[zone], frame.get(zone, 0))
        sh.frame[zone] = count[zone]
    yn = 1.1
    y0 = yn + hn + 0.4
    ty = {}
    for net, r in rows['n'].items():
        ty[(net, 'n')] = y0 + r * PITCH
    y0 += count['n'] * PITCH
    yg = y0
    for net, r in rows['g'].items():
        ty[(net, 'g')] = y0 + r * PITCH
    y0 += count['g'] * PITCH
    yp = y0 + (count['p'] - 1) * PITCH + 0.4
    for net, r in rows['p'].items():
        ty[(net, 'p')] = yp - 0.4 - r * PITCH
    # devices
    for d in nm:
        d.mos = sh.mos(d.name, d.kind, d.w, d.l, d.ng, d.x, yn, (d.d, d.g, d.s), d.mirror,
                       d.strip_nets, d.gates)
    for d in pm:
        d.mos = sh.mos(d.name, d.kind, d.w, d.l, d.ng, d.x, yp, (d.d, d.g, d.s), d.mirror)
    # taps, rails, wells, implant
    yv = yn - 0.8
    sh.tap('ptap', 0.2, width - 0.2, yv, 'VSS')
    sh.rect('m1', 0, yv - 0.25, width, yv + 0.25, 'VSS')
    rv = yv + 0.25
    yd = yp + ph + 0.75
    rd = yd - 0.25
    for net, x1, x2 in segs:
        ds = [d for d in pm if x1 <= d.x <= x2]
        w1, w2 = min(d.x for d in ds) - 0.41, max(d.right for d in ds) + 0.41
        sh.tap('ntap', w1 + 0.24, w2 - 0.24, yd, net)
        sh.rect('m1', x1, yd - 0.25, x2, yd + 0.25, net)
        sh.rect('nwell', w1, yp - 0.41, w2, yd + 0.18 + 0.24)
        sh.rect('psd', w1 + 0.23, yp - 0.3, w2 - 0.23, yp + ph + 0.3)
    # strips to the rails
    for d, xx in down:
        sh.rect('m1', xx - 0.08, rv - 0.1, xx + 0.08, yn, 'VSS')
    for d, xx in up:
        sh.rect('m1', xx - 0.08, yp + d.fw, xx + 0.08, rd + 0.1, top_of(xx))
    # strips to tracks
    vias = {}
    for d in nm + pm:
        zone = 'n' if d in nm else 'p'
        y1, y2 = (yn, yn + d.fw) if zone == 'n' else (yp, yp + d.fw)
        for net, xx in zip(d.snets(), d.sxs()):
            if (net, zone) not in ty or (d, xx) in up or (d, xx) in down:
                continue
            y = ty[(net, zone)]
            if zone == 'n':
                sh.rect('m1', xx - 0.08, y1, xx + 0.08, y + 0.145, net)
            else:
                sh.rect('m1', xx - 0.08, y - 0.145, xx + 0.08, y2, net)
            sh.via(xx, y, 'm1', 'm2', net, horiz=True)
    # gates
    for net, xx, p, n, f in pads:
        y = ty[(net, 'g')]
        if p and n:
            shared_poly(sh, p, n, f, yn, yp, net)
        if n and not p:
            sh.gate(n.mos, 'top', ytrack=y)
        elif p and not n:
            sh.gate(p.mos, 'bot', ytrack=y, finger=f)
        else:
            if n.ng > 1:
                sh.gate(n.mos, 'top', to=yn + n.fw + 0.07)
            if p.ng > 1:
                sh.gate(p.mos, 'bot', to=yp - 0.07, finger=f)
            sh.gate_pad(xx, y, net)
    for n, xx in vss_gate:
        pl = n.mos.polys[0]
        if n.ng > 1:
            sh.gate(n.mos, 'bot', to=yn - 0.2)
        sh.rect('poly', xx - 0.15, yn - 0.5, xx + 0.15, yn - 0.2, 'VSS')
        sh.rect('poly', pl.left * DBU, yn - 0.2, pl.right * DBU, yn, 'VSS')
        sh.rect('cont', xx - 0.08, yn - 0.43, xx + 0.08, yn - 0.27, 'VSS')
        s0 = n.sxs()[0]
        assert n.snets()[0] == 'VSS', n.name
        x2 = xx + 0.15
        if n.snets()[1] == 'VSS':                  # a dummy: both strips, no notch between
            x2 = n.sxs()[1] + 0.08
        sh.rect('m1', s0 - 0.08, rv - 0.1, x2, yn - 0.2, 'VSS')
        p = next((c[0] for c in cols if c[1] is n), None)
        if p and not (p.free or n.free):
            shared_poly(sh, p, n, 0, yn, yp, 'VSS')
            if p.ng > 1:
                sh.gate(p.mos, 'bot', to=yp - 0.07)
    # tracks and joins
    for net, z in pins.items():
        for zone, v in z.items():
            track(sh, net, ty[(net, zone)], v)
    sh.pins, sh.joins = {}, {}
    for net in need:
        ys = [ty[(net, zone)] for zone in pins[net]]
        rail = None
        if net == 'VSS':
            rail = rv - 0.25
        elif any(s[0] == net for s in segs):
            rail = rd + 0.25
        join(sh, net, joins[net], ys, rail=rail)
        sh.pins[net] = ('m3', (joins[net], max(ys) if rail is None else min(ys)))
        yy = ys + ([rail] if rail is not None else [])
        sh.joins[net] = (joins[net], min(yy), max(yy))
    sh.width, sh.height = width, rd + 0.6
    sh.rails = {'VSS': ('m1', (width / 2, rv - 0.25))}
    for net, x1, x2 in segs:
        if net in ports or net in ('VDD',):
            sh.rails[net] = ('m1', ((x1 + x2) / 2, rd + 0.25))
    sh.ty, sh.yn, sh.yp, sh.rv, sh.rd, sh.yg = ty, yn, yp, rv - 0.25, rd + 0.25, yg
    sh.vss_y, sh.vdd_y = rv - 0.25, rd + 0.25
    if vdd_bus:
        yb = rd + 1.0
        sh.rect('m1', 0, yb - 0.25, width, yb + 0.25, 'VDD')
        for net, x1, x2 in segs:
            if net == 'VDD':
                sh.rect('m1', x1, rd + 0.4, x2, yb, 'VDD')
        sh.vdd_y = yb
        sh.height = yb + 0.35
        sh.rails['VDD'] = ('m1', (width / 2, yb))
    return sh


def srlatch(ly):
    """dawlatch_srlatch: each nmos shares its poly line with the pmos of its gate;
    QB side left, Q side right"""
    D = lambda *a, **k: Dev('dawlatch_srlatch', *a, **k)  # noqa: E731
    cols = [(D('XM3', 'N1', 'S', 'VDD', 'VDD'), D('XM1', 'QB', 'S', 'VSS', 'VSS'), 0),
            (D('XM4', 'QB', 'Q', 'N1', 'VDD'), D('XM2', 'QB', 'Q', 'VSS', 'VSS', True), 0),
            (D('XM8', 'N2', 'R', 'VDD', 'VDD'), D('XM5', 'Q', 'R', 'VSS', 'VSS'), 1),
            (D('XM9', 'Q', 'QB', 'N2', 'VDD'), D('XM6', 'Q', 'QB', 'VSS', 'VSS', True), 0),
            (None, D('XM7', 'Q', 'PD', 'VSS', 'VSS'), 0)]
    return cmos(ly, 'lat', cols, ports=('S', 'R', 'PD', 'Q', 'QB'))


def boot_cap(sh, sub, top='bt', bot='bb'):
    """the boost capacitor over the block: bt from the right end of the bt well's rail up to
    a TopMetal1 pad beside the plate, bb from its m3 join up through the bottom plate"""
    k, w, l, ng = size(sub, 'xcb')
    w, l = g(w) * DBU, g(l) * DBU
    xb, yb = sh.width - 1.0, sh.rd
    sh.via(xb, yb, 'm1', 'tm1', top)
    x0 = 0.9
    y0 = yb - 0.82 - 1.64 - l
    tm = sh.cap('xcb', w, l, x0, y0, top, bot)
    sh.rect('tm1', tm.right * DBU - 1.64, tm.top * DBU - 1.64, xb + 0.82, yb + 0.82, top)
    xj, yj = sh.pins.pop(bot)[1]
    sh.via(xj, yj, 'm3', 'm5', bot)
    sh.ybot = min(0.0, y0 - 0.6)


def tapboot(ly, name='tboot', frame=None):
    """dawlatch_tapboot: xmbt and xmg in their own well on bt, the 80 fF xcb over the devices"""
    D = lambda *a, **k: Dev('dawlatch_tapboot', *a, **k)  # noqa: E731
    cols = [(D('xmgu', 'gp', 'S', 'VDD', 'VDD'), D('xmgn', 'gp', 'S', 'bb', 'VSS'), 0),
            (D('xmbp', 'T', 'SB', 'bb', 'VDD'), D('xmpd', 'm', 'SB', 'VSS', 'VSS'), 0),
            (None, D('xmpc', 'G', 'VDD', 'm', 'VSS'), 0),
            (None, D('xmbb', 'bb', 'X', 'VSS', 'VSS', True), 0),
            (D('xmbt', 'bt', 'G', 'VDD', 'bt'), D('xmbi', 'T', 'G', 'bb', 'VSS'), 0),
            (D('xmg', 'G', 'gp', 'bt', 'bt'), None, 0),
            (None, D('xmgm', 'gp', 'G', 'bb', 'VSS'), 0)]
    sh = cmos(ly, name, cols, ports=('T', 'S', 'SB', 'X', 'G', 'bb'), frame=frame)
    boot_cap(sh, 'dawlatch_tapboot')
    return sh


def inboot(ly, name='iboot', frame=None):
    """dawlatch_inboot: as the tap bootstrap, with the split pull-down (xmbb, xmbc) and the
    start-up pmos pair xmbp, xmbq; xmbp shares SB's poly line with xmpd"""
    D = lambda *a, **k: Dev('dawlatch_inboot', *a, **k)  # noqa: E731
    cols = [(D('xmgu', 'gp', 'S', 'VDD', 'VDD'), D('xmgn', 'gp', 'S', 'bb', 'VSS'), 0),
            (None, D('xmbb', 'bb', 'SBD', 'mb', 'VSS'), 0),
            (D('xmbq', 'bb', 'SN', 'bq', 'VDD'), D('xmbc', 'mb', 'SN', 'VSS', 'VSS'), 0),
            (D('xmbp', 'VIN', 'SB', 'bq', 'VDD'), D('xmpd', 'm', 'SB', 'VSS', 'VSS'), 0),
            (None, D('xmpc', 'G', 'VDD', 'm', 'VSS'), 0),
            (D('xmbt', 'bt', 'G', 'VDD', 'bt'), D('xmbi', 'VIN', 'G', 'bb', 'VSS'), 0),
            (D('xmg', 'G', 'gp', 'bt', 'bt'), None, 0),
            (None, D('xmgm', 'gp', 'G', 'bb', 'VSS'), 0)]
    sh = cmos(ly, name, cols, ports=('VIN', 'SB', 'S', 'SN', 'SBD', 'G', 'bb'),
              frame=frame)
    boot_cap(sh, 'dawlatch_inboot')
    return sh


def phasebuf(ly, name='pbuf', frame=None):
    """dawlatch_phasebuf: inverters, the SC nand and the TRKS nor, each pair on one poly line;
    SC and SCB in the middle, away from the reset switches at either side"""
    D = lambda *a, **k: Dev('dawlatch_phasebuf', *a, **k)  # noqa: E731
    cols = [(D('xrp', 'RSTB', 'RST', 'VDD', 'VDD'), D('xrn', 'RSTB', 'RST', 'VSS', 'VSS'), 0),
            (D('xtp', 'TRK', 'TRKB', 'VDD', 'VDD'), D('xtn', 'TRK', 'TRKB', 'VSS', 'VSS'), 0),
            (D('xdp', 'TRKBD', 'TRK', 'VDD', 'VDD'), D('xdn', 'TRKBD', 'TRK', 'VSS', 'VSS'), 0),
            (D('xnp', 'scn', 'TRKB', 'VDD', 'VDD'), D('xnn', 'scn', 'TRKB', 'xsc', 'VSS'), 0),
            (D('xnq', 'scn', 'CLKGB', 'VDD', 'VDD'), D('xnm', 'xsc', 'CLKGB', 'VSS', 'VSS'), 0),
            (D('xcp', 'SC', 'scn', 'VDD', 'VDD'), D('xcn', 'SC', 'scn', 'VSS', 'VSS'), 0),
            (D('xbp', 'SCB', 'SC', 'VDD', 'VDD'), D('xbn', 'SCB', 'SC', 'VSS', 'VSS'), 0),
            (D('xsp', 'xs', 'TRKB', 'VDD', 'VDD'), D('xsn', 'TRKS', 'TRKB', 'VSS', 'VSS'), 0),
            (D('xsq', 'TRKS', 'RST', 'xs', 'VDD'), D('xsm', 'TRKS', 'RST', 'VSS', 'VSS'), 0),
            (D('xsbp', 'TRKSB', 'TRKS', 'VDD', 'VDD'), D('xsbn', 'TRKSB', 'TRKS', 'VSS', 'VSS'), 0),
            (D('xgp', 'TRKG', 'TRKSB', 'VDD', 'VDD'), D('xgn', 'TRKG', 'TRKSB', 'VSS', 'VSS'), 0)]
    return cmos(ly, name, cols, ports=('CLKGB', 'RST', 'TRKB', 'RSTB', 'TRKBD', 'TRKS', 'TRKSB',
                                       'TRKG', 'SC', 'SCB'), frame=frame)


ACT_GAP = 0.21       # Act.b: the quad's actives and the dummies
SHIELD_X = 0.25      # the comparator's shield rows meet their rails at its edges
# the comparator's m4 rows, from the half's first track down and from its last track up; the
# two nets of a pair lie between the same neighbours, so what couples into one couples into
# the other (XP and XN share a row, on either side of the axis)
CMP_DOWN = ['VSS', 'LP', 'LN', 'VSS', 'DP', 'DN', 'VSS', 'TAIL']
CMP_UP = ['VDD', 'X', 'VDD', 'TOP', 'SC', 'SCB']


def cmp_half(ly, name='cmph'):
    """one half of dawlatch_comparator, drawn left of the axis for the P side; the comparator
    mirrors it for the N side. Outer edge to axis: output inverter, buffer, latch pair
    (XM7, XM9), half the latch tail XM6 over the latch input XM11, reset XM4 over half the
    tail XM3, a dummy, one active of the input quad and an inner dummy, dummies on VSS. The
    quad's nets have names of their own (qo, qi: outer and inner gate; qdo, qdi, qt: outer and
    inner drain, tail), since the mirror puts the same nets, not the other side's, at the same
    places: the quad reads A B | B A. Its drains and tail rise straight to their m4 rows; its
    gates meet two m2 bridges that cross the axis, from x xj on (.xj), between two VSS
    lines tied to the inner dummy."""
    sub = 'dawlatch_comparator'
    D = lambda *a, **k: Dev(sub, *a, **k)  # noqa: E731
    k, w, l, ng = size(sub, 'XM3')
    xm3 = (k, w / 2, l, ng)
    k, w, l, ng = size(sub, 'XM6')
    xm6 = (k, w / 2, l, ng // 2)
    k, w, l, ng = size(sub, 'XM1')
    assert ng == 2 and size(sub, 'XM2') == (k, w, l, ng)
    dummy = (k, w / 2, l, 1)
    quad = D('XQ', None, None, None, 'VSS', dims=(k, w, l, 2), strips=('qdo', 'qt', 'qdi'),
             gates=('qo', 'qi'), before=ACT_GAP, route=False)
    inner = D('XDI', 'VSS', 'VSS', 'VSS', 'VSS', dims=dummy, before=ACT_GAP)
    cols = [(D('XM16', 'OUTP', 'BP', 'VDD', 'VDD'), D('XM15', 'OUTP', 'BP', 'VSS', 'VSS'), 0),
            (D('XM14', 'BP', 'LP', 'VDD', 'VDD'), D('XM13', 'BP', 'LP', 'VSS', 'VSS'), 0),
            (D('XM7', 'LP', 'LN', 'TOP', 'VDD'), D('XM9', 'LP', 'LN', 'VSS', 'VSS'), 0),
            (D('XM6', 'TOP', 'SCB', 'VDD', 'VDD', dims=xm6, free=True),
             D('XM11', 'LP', 'DP', 'VSS', 'VSS'), 0),
            (D('XM4', 'DP', 'SC', 'VDD', 'VDD'), D('XM3', 'TAIL', 'SC', 'VSS', 'VSS', dims=xm3), 0),
            (None, D('XDO', 'VSS', 'VSS', 'VSS', 'VSS', dims=dummy), 0),
            (None, quad, 0),
            (None, inner, 0)]
    # XP joins the gate bridges 0.2 left of the outer finger, 0.54 from the tail's m3; the
    # bridges start there, their shields 0.5 further left, and no other track runs on their
    # four rows within 3 um (a track's end on a bridge's row couples to that bridge alone)
    xj = lambda q: q.pxs()[0] - 0.2  # noqa: E731
    sh = cmos(ly, name, cols, ports=('OUTP', 'LP', 'LN', 'DP', 'TAIL', 'TOP', 'SC', 'SCB'),
              end_gap=ACT_GAP / 2, reach=2.5, keepout=lambda d: (xj(d['XQ']) - 3.0, 4,
                                                       xj(d['XQ']) - 0.55))
    # OUTP leaves at the bottom edge
    x, y1, y2 = sh.joins['OUTP']
    sh.vwire('m3', x, 0.0, y1, 'OUTP')
    sh.joins['OUTP'] = (x, 0.0, y2)
    # rows
    ytop, ybot = max(sh.ty.values()), min(sh.ty.values())
    sh.rows = [(net, ybot - PITCH * i) for i, net in enumerate(CMP_DOWN)]
    sh.rows += [(net, ytop + PITCH * (i + 1)) for i, net in enumerate(CMP_UP)]
    ry = dict(sh.rows)
    # quad: gates on the bridges (qo below qi), drains and tail up to their rows
    sh.xj = xj(quad)
    ys = [sh.yg + PITCH * i for i in range(4)]
    for i, (net, y) in enumerate((('qo', ys[1]), ('qi', ys[2]))):
        sh.gate(quad.mos, 'top', ytrack=y, finger=i, bar=False, net=net)
    for net, y in zip(('VSS', 'qo', 'qi', 'VSS'), ys):
        sh.hwire('m2', sh.xj - (0.645 if net == 'VSS' else 0.145), sh.width, y, net)
    xs = inner.sxs()[-1]
    sh.rect('m1', xs - 0.08, inner.mos.y + inner.fw, xs + 0.08, ys[3], 'VSS')
    for y in (ys[0], ys[3]):
        sh.via(xs, y, 'm1', 'm2', 'VSS', horiz=True)
    sh.bridges = {'qo': ys[1], 'qi': ys[2]}
    for net, xx in zip(quad.snets(), quad.sxs()):
        row = {'qdo': 'DP', 'qdi': 'DN', 'qt': 'TAIL'}[net]
        sh.via(xx, ry[row], 'm1', 'm4', net, horiz=False)
    sh.quad = quad
    return sh


def comparator(ly, name='cmp'):
    """dawlatch_comparator: the half, and its mirror for the N side, joined by m4 rows: the
    latch pair crosses over, XP and XN leave at the sides, SC and SCB enter at the top, OUTP
    and OUTN leave at the bottom"""
    h = cmp_half(ly)
    sh = Sheet(ly, name)
    wc = 2 * h.width
    both = {'qo': 'XP', 'qi': 'XN', 'qdo': 'DP', 'qdi': 'DN', 'qt': 'TAIL'}
    nside = dict(both, OUTP='OUTN', BP='BN', LP='LN', LN='LP', DP='DN')
    sh.inst(h, 0, 0, nets=both)
    sh.inst(h, wc, 0, mirror=True, nets=nside)
    # the substrate tap runs across the axis
    yv = h.rv
    sh.rect('activ', h.width - 0.3, yv - 0.18, h.width + 0.3, yv + 0.18, 'VSS')
    sh.rect('psd', h.width - 0.3, yv - 0.28, h.width + 0.3, yv + 0.28)
    ry = {net: y for net, y in h.rows if net not in ('VDD', 'VSS')}
    # XP joins the bridges left of the quad, XN at the mirror place; both run up to row X
    for net, x, y in (('XP', h.xj, h.bridges['qo']), ('XN', wc - h.xj, h.bridges['qi'])):
        sh.via(x, y, 'm2', 'm3', net, horiz=True)
        sh.vwire('m3', x, h.bridges['qo'] - 0.145, ry['X'] + 0.145, net)
        sh.via(x, ry['X'], 'm3', 'm4', net, horiz=True)
    sh.hwire('m4', 0.0, h.xj + 0.145, ry['X'], 'XP')
    sh.hwire('m4', wc - h.xj - 0.145, wc, ry['X'], 'XN')
    # the other rows: each net's joins, (x, the half's net)
    jx = {n: v[0] for n, v in h.joins.items()}
    ends = {
        'DP': [(jx['DP'], 'DP')],
        'DN': [(wc - jx['DP'], 'DP')],
        'LP': [(jx['LP'], 'LP'), (wc - jx['LN'], 'LN')],
        'LN': [(jx['LN'], 'LN'), (wc - jx['LP'], 'LP')],
    }
    for net in ('TAIL', 'TOP', 'SC', 'SCB'):
        ends[net] = [(jx[net], net), (wc - jx[net], net)]
    # a pair's rows span the same width, so each is the other's mirror; DP, DN and TAIL
    # reach the quad's strips
    qx = h.quad.sxs()
    span = {}
    for a, b in (('DP', 'DN'), ('LP', 'LN')):
        xs = [e[0] for e in ends[a] + ends[b]]
        if a == 'DP':
            xs += qx + [wc - x for x in qx]
        span[a] = span[b] = extent(xs)
    for net in ('TAIL', 'TOP', 'SC', 'SCB'):
        span[net] = extent([e[0] for e in ends[net]] + (qx if net == 'TAIL' else []))
    # SC and SCB come down from the top edge to their rows, the top two (only their own joins
    # reach that high), each at two places mirrored about the axis: SC 0.3 and SCB 0.9 off it,
    # clear of the phase buffer's SC and SCB lanes above
    taken = [e[0] for net in ('SC', 'SCB') for e in ends[net]]
    drop = {'SC': (wc / 2 - 0.3, wc / 2 + 0.3), 'SCB': (wc / 2 - 0.9, wc / 2 + 0.9)}
    assert all(abs(x - t) >= 0.55 for v in drop.values() for x in v for t in taken)
    # shields: full width, tied to their rail at both edges
    for net, y in h.rows:
        if net in ('VDD', 'VSS'):
            sh.hwire('m4', 0.0, wc, y, net)
            for x in (SHIELD_X, wc - SHIELD_X):
                sh.via(x, y, 'm3', 'm4', net, horiz=True)
    for x in (SHIELD_X, wc - SHIELD_X):
        for net, yr in (('VSS', h.vss_y), ('VDD', h.vdd_y)):
            ys = [y for n, y in h.rows if n == net]
            sh.via(x, yr, 'm1', 'm3', net, horiz=False)
            sh.vwire('m3', x, min(ys + [yr]) - 0.145, max(ys + [yr]) + 0.145, net)
    # a pair's joins all reach down to the lower of its two rows
    low = {}
    for a, b in (('DP', 'DN'), ('LP', 'LN')):
        low[a] = low[b] = min(ry[a], ry[b])
    for net, ends_ in ends.items():
        y = ry[net]
        a, b = span[net]
        sh.hwire('m4', a, b, y, net)
        for x, own in ends_:
            y1, y2 = h.joins[own][1:]
            yl = min(y, low.get(net, y))
            if not y1 <= yl <= y2 or not y1 <= y <= y2:
                sh.vwire('m3', x, min(yl, y1) - 0.145, max(y, y2) + 0.145, net)
            sh.via(x, y, 'm3', 'm4', net, horiz=True)
    top = max(h.height, max(ry.values()) + 0.5)
    for net, xs in drop.items():
        for x in xs:
            sh.vwire('m3', x, ry[net] - 0.145, top, net)
            sh.via(x, ry[net], 'm3', 'm4', net, horiz=True)
    sh.width, sh.height = wc, top
    sh.pins = {'XP': ('m4', (0.2, ry['X'])), 'XN': ('m4', (wc - 0.2, ry['X'])),
               'SC': ('m3', (drop['SC'][0], top - 0.3)), 'SCB': ('m3', (drop['SCB'][0], top - 0.3)),
               'OUTP': ('m3', (jx['OUTP'], 0.3)), 'OUTN': ('m3', (wc - jx['OUTP'], 0.3))}
    sh.rails = {'VSS': ('m1', (wc / 2, h.vss_y)), 'VDD': ('m1', (wc / 2, h.vdd_y))}
    sh.vss_y, sh.vdd_y = h.vss_y, h.vdd_y
    sh.rows = ry
    sh.drops = {net: [(x, top - 0.3) for x in xs] for net, xs in drop.items()}
    return sh


def switches(ly, name='sw', frame=None):
    """one side's switches, drawn for the P side and mirrored for N: input (xmip) and tap (xmtp)
    nmos onto A, reset pmos (xmrp) onto X; the hold capacitor xhp over them, its bottom plate
    on the VSS rail, its top plate down to A's join through an island beside the plate"""
    D = lambda *a, **k: Dev('dawlatch_sampler', *a, **k)  # noqa: E731
    cols = [(None, D('xmip', 'VIN', 'GI', 'A', 'VSS'), 0),
            (None, D('xmtp', 'T', 'GT', 'A', 'VSS'), 0),
            (D('xmrp', 'X', 'RB', 'VREF', 'VDD'), None, 0)]
    sh = cmos(ly, name, cols, ports=('VIN', 'GI', 'T', 'GT', 'A', 'X', 'RB', 'VREF'), gap=0.8,
              frame=frame)
    k, w, l, ng = size('dawlatch_sampler', 'xhp')
    u = g(w) * DBU
    xa, ya = sh.pins['A'][1]
    xm, ym = xa + 1.12, sh.vss_y + 0.1
    sh.cap('xhp', u, u, xm, ym, 'A', 'VSS')
    sh.via(xm + u / 2, sh.vss_y, 'm1', 'm5', 'VSS')
    yi = ym + u + 0.6 + 0.52
    sh.via(xa, yi, 'm4', 'tm1', 'A')
    sh.rect('tm1', xa - 0.82, ym + u - 0.15 - 1.64, xm + 0.15 + 1.64, yi + 0.82, 'A')
    sh.via(xa, ya, 'm3', 'm4', 'A', horiz=False)
    sh.vwire('m4', xa, ya, yi, 'A')
    sh.pins['A'] = ('m4', (xa, yi))
    sh.height = max(sh.height, yi + 0.82)
    return sh


# sampling capacitors: CP and CN as UNITS units each, interleaved, rows of
# P N N P over N P P N; top plates leave row 1 upwards and row 0 downwards
UNITS = 4
PATTERN = ['PNNP', 'NPPN']
DUMMY = 2.6          # dummy ring width: the PCell's TopMetal1 reaches 1.64 um (TM1.a) from 2.6 um


def caparray(ly, name='caps'):
    """CP, CN in unit capacitors with a ring of dummies on VSS; XP, XN, AP, AN leave on m3
    verticals under the left (P) and right (N) dummies"""
    sh = Sheet(ly, name)
    k, w, l, ng = size('dawlatch_sampler', 'xcp')
    u = g((w * l / UNITS) ** 0.5) * DBU
    px = u + 1.2 + 0.6                       # unit pitch: plates 0.6 apart
    ncol = len(PATTERN[0])
    x0 = 1.2 + DUMMY + 0.6 + 0.6 + 0.6       # first unit's MIM
    zone = 3.4                               # plate edge to the dummy's plate, top and bottom
    y0 = 1.8 + DUMMY + 0.6 + zone + 0.6
    top = {'P': 'XP', 'N': 'XN'}
    bot = {'P': 'AP', 'N': 'AN'}
    xs = [x0 + c * px + u / 2 for c in range(ncol)]
    xr = x0 + ncol * px - 0.6 - 0.6          # units' plates, right edge
    rows, tms = [], {}
    for r, pat in enumerate(PATTERN):
        y = y0 + r * px
        for c, ch in enumerate(pat):
            tms[(r, c)] = sh.cap('u', u, u, x0 + c * px, y, top[ch], bot[ch])
        rows.append(y)
    # verticals under the side dummies: XP, AP left; XN, AN right
    xe = xr + 0.6 + 0.6 + DUMMY + 1.2                     # right edge
    vx = {'XP': 1.6, 'AP': 2.4, 'AN': xe - 2.4, 'XN': xe - 1.6}
    # top plates: middle units near (0.52 off the plate), end units far (0.9 further)
    lines = {}
    for r, pat in enumerate(PATTERN):
        if r == 0:
            edge, sgn = rows[0] - 0.6, -1
        else:
            edge, sgn = rows[-1] + u + 0.6, 1
        for c, ch in enumerate(pat):
            far = c in (0, ncol - 1)
            yv = edge + sgn * (0.52 + (0.9 if far else 0))
            net = top[ch]
            tm = tms[(r, c)]                    # the PCell's top plate, inset 0.15 to 0.57 um
            yt = (tm.top - 1) * DBU if r else (tm.bottom + 1) * DBU
            sh.rect('tm1', xs[c] - 0.82, min(yt, yv), xs[c] + 0.82, max(yt, yv), net)
            sh.via(xs[c], yv, 'm4', 'tm1', net)
            lines.setdefault((net, yv), []).append(xs[c])
    # bottom plates: two m4 lines under each row
    for r, pat in enumerate(PATTERN):
        for c, ch in enumerate(pat):
            net = bot[ch]
            yv = rows[r] + u / 2 + (-0.6 if net == 'AP' else 0.6)
            sh.via(xs[c], yv, 'm4', 'm5', net)
            lines.setdefault((net, yv), []).append(xs[c])
    for (net, yv), v in lines.items():
        sh.via(vx[net], yv, 'm3', 'm4', net, horiz=True)
        track(sh, net, yv, v + [vx[net]], layer='m4')
    ys = {}
    for (net, yv) in lines:
        ys.setdefault(net, []).append(yv)
    # dummy ring: four MIMs on one VSS frame; each top plate is tied to the frame by a
    # TopVia1 0.8 um outside its MIM (the frame reaches 1.2 um out on that side)
    ya = 1.2 + 0.6                                   # bottom dummy's MIM
    yb = y0 + (len(PATTERN) - 1) * px + u + 0.6 + zone + 0.6
    x9 = xr + 0.6 + 0.6
    xa = 1.2                                         # left dummy's MIM
    dm = [(xa, ya, DUMMY, yb + DUMMY - ya, 'l'),
          (x9, ya, DUMMY, yb + DUMMY - ya, 'r'),
          (xa + DUMMY + 2.0, ya, x9 - 2.0 - xa - DUMMY - 2.0, DUMMY, 'b'),
          (xa + DUMMY + 2.0, yb, x9 - 2.0 - xa - DUMMY - 2.0, DUMMY, 't')]
    width = x9 + DUMMY + 1.2
    height = yb + DUMMY + 1.2
    for i, (x, y, w_, l_, side) in enumerate(dm):
        sh.cap('d%d' % i, w_, l_, x, y, 'VSS', 'VSS')
        if side in 'lr':
            xt = x - 0.8 if side == 'l' else x + w_ + 0.8
            yt = y + l_ / 2
            sh.via(xt, yt, 'm5', 'tm1', 'VSS')
            sh.rect('tm1', xt, yt - 0.82, x + w_ / 2, yt + 0.82, 'VSS')
            sh.rect('m5', min(xt - 0.4, x - 0.6), y - 0.6, max(xt + 0.4, x + w_ + 0.6),
                    y + l_ + 0.6, 'VSS')
        else:
            xt = x + w_ / 2
            yt = y - 0.8 if side == 'b' else y + l_ + 0.8
            sh.via(xt, yt, 'm5', 'tm1', 'VSS')
            sh.rect('tm1', xt - 0.82, yt, xt + 0.82, y + l_ / 2, 'VSS')
            sh.rect('m5', x - 0.6, min(yt - 0.4, y - 0.6), x + w_ + 0.6,
                    max(yt + 0.4, y + l_ + 0.6), 'VSS')
    # the frame's corners
    sh.rect('m5', 0, 0, width, ya, 'VSS')
    sh.rect('m5', 0, yb + DUMMY, width, height, 'VSS')
    sh.via(width / 2 + 1.0, 0.4, 'm4', 'm5', 'VSS')
    track(sh, 'VSS', 0.4, [width / 2 + 1.0], layer='m4')
    sh.width, sh.height = width, height
    sh.pins = {}
    sh.vx, sh.ys = vx, ys
    for net, v in ys.items():
        sh.vwire('m3', vx[net], min(v) - 0.145, height, net)
        sh.pins[net] = ('m3', (vx[net], height - 0.3))
    sh.pins['VSS'] = ('m4', (width / 2 + 1.0, 0.4))
    sh.rails = {}
    return sh


# ---------------------------------------------------------------------------
# the slice: a 40 um column, seven of which stand side by side
#
#   top      bus: VINP VINN VREFP PD CLKGB RST TRKB (m4, across the column); TP, TN pins
#   row A    input bootstraps, P left, N mirrored right
#   row B    tap bootstraps, P and N; lanes between them
#   row S    switches P | phase buffer | switches N (mirrored)
#   row D    comparator
#   row L    sr latch
#   bottom   sampling capacitor array; THERM leaves at the bottom edge
#
# channels between rows hold m4 tracks; m3 verticals are the blocks' joins, extended to a
# channel, and lanes between blocks. VSS and VDD: m3 straps at both edges, m1 rails to them.
W = 40.0
X0 = 3.5                                   # blocks' outer edge
STRAPS = (('VSS', 0.6), ('VDD', 1.7))      # left; the right side mirrors
SIDE = 2.5                                 # side lanes: PD left, THERM right; TP, TN 0.55 in
PORTS = ['VDD', 'VSS', 'VINP', 'VINN', 'TP', 'TN', 'VREFP', 'CLKGB', 'RST', 'TRKB', 'PD',
         'THERM']
# the bus from row A up: inputs and reference, a VSS shield, then the digital lines
BUS = ['VINP', 'VINN', 'VREFP', 'VSS', 'PD', 'CLKGB', 'RST', 'TRKB']
NSIDE = {'VINP': 'VINN', 'gip': 'gin', 'TP': 'TN', 'gtp': 'gtn', 'AP': 'AN', 'XP': 'XN'}


class Plan:
    """m4 tracks by channel, m3 verticals between symbolic heights"""

    def __init__(self):
        self.ch = {}          # channel -> net -> [x]
        self.full = {}        # channel -> nets whose track spans the column
        self.vert = []        # (net, x, ref, ref)

    def at(self, chan, net, x):
        self.ch.setdefault(chan, {}).setdefault(net, []).append(x)

    def v(self, net, x, a, b):
        """vertical from a to b: ('ch', name) a track, ('y', f) a height f(Y) once placed"""
        self.vert.append((net, x, a, b))
        for r in (a, b):
            if r[0] == 'ch':
                self.at(r[1], net, x)


def frame_of(blocks):
    f = {}
    for b in blocks:
        for k, v in b.frame.items():
            f[k] = max(f.get(k, 0), v)
    return f


def dawlatch_slice(ly):
    """the slice's Sheet"""
    # frames: blocks in one row share their rails
    scratch = db.Layout()
    fs = frame_of([switches(scratch), phasebuf(scratch)])
    ca = caparray(ly)
    lat = srlatch(ly)
    sw = switches(ly, frame=fs)
    pb = phasebuf(ly, frame=fs)
    tb = tapboot(ly)
    ib = inboot(ly)
    cm = comparator(ly)
    sh = Sheet(ly, 'dawlatch_slice')
    ax = (W - ca.width) / 2
    lx = (W - lat.width) / 2
    cx = (W - cm.width) / 2
    px = (W - pb.width) / 2

    def jx(blk, net, side):
        """a join's x in the slice: P blocks at X0, N blocks mirrored at W - X0"""
        x = blk.joins[net][0]
        return X0 + x if side == 'P' else W - X0 - x

    P = Plan()
    # per side (N mirrors P and renames its nets)
    for side in 'PN':
        nm = (lambda n: n) if side == 'P' else (lambda n: NSIDE.get(n, n))
        mx = (lambda x: x) if side == 'P' else (lambda x: W - x)
        caj = lambda net: ('y', lambda Y, net=net: Y['A0'] + ca.height)  # noqa: E731
        # AP, XP: array to switches, XP to the comparator
        P.v(nm('AP'), mx(ax + ca.vx['AP']), caj('AP'), ('ch', 'DS'))
        P.v(nm('XP'), mx(ax + ca.vx['XP']), caj('XP'), ('ch', 'DS'))
        for net, pin in (('AP', 'A'), ('XP', 'X')):
            x = jx(sw, pin, side)
            P.v(nm(net), x, ('y', lambda Y, p=pin: Y['S'] + sw.joins[p][1]), ('ch', 'DS'))
        # switch gates and inputs from row S up to channel SB
        for net, pin in (('gip', 'GI'), ('gtp', 'GT'), ('TP', 'T'), ('VINP', 'VIN'),
                         ('VREFP', 'VREF'), ('RSTB', 'RB')):
            P.v(nm(net), jx(sw, pin, side), ('y', lambda Y, p=pin: Y['S'] + sw.joins[p][2]),
                ('ch', 'SB'))
        # tap bootstrap: down to SB (G, T, SB, X), up to BA (S, T)
        for net, pin in (('gtp', 'G'), ('TP', 'T'), ('RSTB', 'SB'), ('TRKG', 'X')):
            P.v(nm(net), jx(tb, pin, side), ('y', lambda Y, p=pin: Y['B'] + tb.joins[p][1]),
                ('ch', 'SB'))
        for net, pin in (('RST', 'S'), ('TP', 'T')):
            P.v(nm(net), jx(tb, pin, side), ('y', lambda Y, p=pin: Y['B'] + tb.joins[p][2]),
                ('ch', 'BA'))
        # input bootstrap: down to BA, VIN also up to the bus
        for net, pin in (('gip', 'G'), ('VINP', 'VIN'), ('TRKB', 'SB'), ('TRKS', 'S'),
                         ('TRKSB', 'SN'), ('TRKBD', 'SBD')):
            P.v(nm(net), jx(ib, pin, side), ('y', lambda Y, p=pin: Y['A'] + ib.joins[p][1]),
                ('ch', 'BA'))
        P.v(nm('VINP'), jx(ib, 'VIN', side), ('y', lambda Y: Y['A'] + ib.joins['VIN'][2]),
            ('ch', 'TOP'))
    # phase buffer: inputs and bootstrap phases up to SB, comparator clocks down to DS
    for net in ('CLKGB', 'RST', 'TRKB', 'RSTB', 'TRKG', 'TRKBD', 'TRKS', 'TRKSB'):
        P.v(net, px + pb.joins[net][0], ('y', lambda Y, n=net: Y['S'] + pb.joins[n][2]),
            ('ch', 'SB'))
    for net in ('SC', 'SCB'):
        P.v(net, px + pb.joins[net][0], ('y', lambda Y, n=net: Y['S'] + pb.joins[n][1]),
            ('ch', 'DS'))
        for x, y in cm.drops[net]:
            P.v(net, cx + x, ('ch', 'DS'), ('y', lambda Y, y=y: Y['D'] + y))
    # lanes through rows A and B. The phase buffer's nets rise on its own joins; the others
    # take free places in the gaps, at least 0.5 um from every other lane; TP and TN come
    # down the sides
    gap_a = (X0 + ib.width + 0.4, W - X0 - ib.width - 0.4)
    gap_b = (X0 + tb.width + 0.4, W - X0 - tb.width - 0.4)
    used = []

    def free(lo, hi, want):
        cand = [lo + 0.05 * i for i in range(int((hi - lo) / 0.05) + 1)]
        ok = [c for c in cand if all(abs(c - u_) >= 0.5 for u_ in used)]
        x = min(ok, key=lambda c: abs(c - want))
        used.append(x)
        return x
    pbx = {net: px + pb.joins[net][0] for net in
           ('CLKGB', 'RST', 'TRKB', 'TRKS', 'TRKSB', 'TRKBD')}
    used += [v[1] for v in P.vert] + list(pbx.values())
    for net in ('TRKS', 'TRKSB', 'TRKBD'):
        P.v(net, pbx[net], ('ch', 'SB'), ('ch', 'BA'))
    for net in ('RST', 'TRKB', 'CLKGB'):
        x = pbx[net]
        P.v(net, x, ('ch', 'SB'), ('ch', 'BA'))
        if gap_a[0] + 0.3 <= x <= gap_a[1] - 0.3:
            P.v(net, x, ('ch', 'BA'), ('ch', 'TOP'))
        else:
            P.v(net, free(gap_a[0], gap_a[1], x), ('ch', 'BA'), ('ch', 'TOP'))
    x = free(gap_a[0], gap_a[1], W / 2)
    P.v('VREFP', x, ('ch', 'TOP'), ('ch', 'BA'))
    P.v('VREFP', x, ('ch', 'BA'), ('ch', 'SB'))
    P.pins = {}
    for net, x in (('TP', SIDE + 0.55), ('TN', W - SIDE - 0.55)):
        P.v(net, x, ('y', lambda Y: Y['H']), ('ch', 'BA'))
        P.pins[net] = ('m3', x)
    for net, want in (('gip', gap_b[0]), ('VINP', gap_b[0]), ('gin', gap_b[1]),
                      ('VINN', gap_b[1])):
        P.v(net, free(gap_b[0], gap_b[1], want), ('ch', 'BA'), ('ch', 'SB'))
    # latch: PD from the side lane, S and R from the comparator, THERM to the bottom edge
    P.v('PD', SIDE, ('ch', 'TOP'), ('ch', 'LC'))
    P.v('PD', lx + lat.joins['PD'][0], ('y', lambda Y: Y['L'] + lat.joins['PD'][2]), ('ch', 'LC'))
    for net, pin in (('OUTP', 'S'), ('OUTN', 'R')):
        P.v(net, lx + lat.joins[pin][0], ('y', lambda Y, p=pin: Y['L'] + lat.joins[p][2]),
            ('ch', 'LC'))
        x, y = cm.pins[net][1]
        P.v(net, cx + x, ('ch', 'LC'), ('y', lambda Y, y=y: Y['D'] + y))
    P.v('THERM', lx + lat.joins['Q'][0], ('y', lambda Y: Y['L'] + lat.joins['Q'][1]),
        ('ch', 'EL'))
    P.v('THERM', W - SIDE, ('ch', 'EL'), ('y', lambda Y: 0.0))
    for net in BUS:
        P.full.setdefault('TOP', set()).add(net)
    # tracks
    tracks, height = {}, {}
    for chan, nets in P.ch.items():
        spans = {}
        for net, v in nets.items():
            spans[net] = (0.0, W) if net in P.full.get(chan, ()) else extent(v)
        for net in P.full.get(chan, ()):
            spans.setdefault(net, (0.0, W))
        rows, n = left_edge(spans)
        if chan == 'TOP':
            rows, n = {net: i for i, net in enumerate(BUS)}, len(BUS)
        tracks[chan] = (rows, spans)
        height[chan] = (n + 1) * PITCH + 0.4
    # heights, bottom up
    Y = {'A0': 0.0}
    Y['EL'] = ca.height + 0.2
    Y['L'] = Y['EL'] + height.get('EL', 1.0)
    Y['LC'] = Y['L'] + lat.height
    Y['D'] = Y['LC'] + height.get('LC', 1.0)
    Y['DS'] = Y['D'] + cm.height
    Y['S'] = Y['DS'] + height['DS'] + 0.3
    Y['SB'] = Y['S'] + max(sw.height, pb.height)
    Y['B'] = Y['SB'] + height['SB']
    Y['BA'] = Y['B'] + tb.height
    Y['A'] = Y['BA'] + height['BA']
    Y['TOP'] = Y['A'] + ib.height
    Y['H'] = Y['TOP'] + height['TOP']
    ty = {}
    for chan, (rows, spans) in tracks.items():
        for net, r in rows.items():
            ty[(chan, net)] = Y[chan] + 0.45 + r * PITCH
    # blocks
    sh.inst(ca, ax, 0.0)
    sh.inst(lat, lx, Y['L'], nets={'S': 'OUTP', 'R': 'OUTN', 'Q': 'THERM'})
    sh.inst(pb, px, Y['S'])
    sh.inst(cm, cx, Y['D'])
    # XP, XN: the comparator's rows out to the array's verticals beside it
    for net, side in (('XP', 'P'), ('XN', 'N')):
        x, y = cm.pins[net][1]
        xv = ax + ca.vx[net]
        xe = cx if side == 'P' else cx + cm.width
        sh.hwire('m4', min(xv, xe) - 0.145, max(xv, xe) + 0.145, Y['D'] + y, net)
        sh.via(xv, Y['D'] + y, 'm3', 'm4', net, horiz=True)
    for side in 'PN':
        mir = side == 'N'
        x0 = X0 if side == 'P' else W - X0
        sh.inst(sw, x0, Y['S'], mirror=mir, nets={
            'VIN': 'VIN' + side, 'GI': 'gi' + side.lower(), 'T': 'T' + side,
            'GT': 'gt' + side.lower(), 'A': 'A' + side, 'X': 'X' + side, 'RB': 'RSTB',
            'VREF': 'VREFP'})
        sh.inst(tb, x0, Y['B'], mirror=mir, nets={
            'T': 'T' + side, 'S': 'RST', 'SB': 'RSTB', 'X': 'TRKG', 'G': 'gt' + side.lower(),
            'bb': 'tbb' + side, 'bt': 'tbt' + side, 'gp': 'tgp' + side, 'm': 'tm' + side})
        sh.inst(ib, x0, Y['A'], mirror=mir, nets={
            'VIN': 'VIN' + side, 'SB': 'TRKB', 'S': 'TRKS', 'SN': 'TRKSB',
            'SBD': 'TRKBD', 'G': 'gi' + side.lower(), 'bb': 'ibb' + side, 'bt': 'ibt' + side,
            'gp': 'igp' + side, 'm': 'im' + side, 'mb': 'imb' + side, 'bq': 'ibq' + side})
    # tracks and verticals
    for chan, (rows, spans) in tracks.items():
        for net in rows:
            a, b = spans[net]
            sh.hwire('m4', a, b, ty[(chan, net)], net)
    placed = {}
    for net, x, a, b in P.vert:
        ys = []
        for r in (a, b):
            if r[0] == 'ch':
                y = ty[(r[1], net)]
                near = placed.setdefault((r[1], net), [])
                if all(abs(x - u_) > 0.3 for u_ in near):      # else its m3 overlaps that via
                    sh.via(x, y, 'm3', 'm4', net, horiz=False)
                    near.append(x)
            else:
                y = r[1](Y)
            ys.append(y)
        sh.vwire('m3', x, max(0.0, min(ys) - 0.145), min(Y['H'], max(ys) + 0.145), net)
    # supplies: straps at both edges, every row's rails out to them
    for net, x in STRAPS:
        for xs in (x, W - x):
            sh.vwire('m3', xs, 0.0, Y['H'], net, w=0.8)
    rails = [(Y['L'], lat, lx), (Y['D'], cm, cx)]
    for yb, blk in ((Y['S'], sw), (Y['B'], tb), (Y['A'], ib)):
        rails.append((yb, blk, None))
    for yb, blk, bx in rails:
        for net, y in (('VSS', blk.vss_y), ('VDD', blk.vdd_y)):
            xs = dict(STRAPS)[net]
            for side in 'PN':
                if bx is not None:
                    a, b = ((xs - 0.4, bx + 0.1) if side == 'P' else
                            (bx + blk.width - 0.1, W - xs + 0.4))
                else:
                    a, b = (xs - 0.4, X0 + 0.1) if side == 'P' else (W - X0 - 0.1, W - xs + 0.4)
                sh.rect('m1', a, yb + y - 0.25, b, yb + y + 0.25, net)
                sh.via(xs if side == 'P' else W - xs, yb + y, 'm1', 'm3', net)
    # row S: rails across the gaps to the phase buffer
    for net, y in (('VSS', sw.vss_y), ('VDD', sw.vdd_y)):
        sh.rect('m1', X0 + sw.width - 0.1, Y['S'] + y - 0.25, px + 0.1, Y['S'] + y + 0.25, net)
        sh.rect('m1', px + pb.width - 0.1, Y['S'] + y - 0.25, W - X0 - sw.width + 0.1,
                Y['S'] + y + 0.25, net)
    # the array's VSS frame to the left strap
    vx, vy = ca.pins['VSS'][1]
    sh.hwire('m4', 0.2, ax + vx, vy, 'VSS')
    sh.via(0.6, vy, 'm3', 'm4', 'VSS', horiz=True)
    # ports
    sh.rails = {}
    sh.pins = {}
    for net in BUS:
        y = ty[('TOP', net)]
        if net == 'VSS':
            for x in (0.6, W - 0.6):
                sh.via(x, y, 'm3', 'm4', 'VSS', horiz=False)
            continue
        sh.pins[net] = ('m4', (W / 2 if net != 'PD' else SIDE + 1.0, y))
    for net, (layer, x) in P.pins.items():
        sh.pins[net] = ('m3', (x, Y['H'] - 0.3))
    sh.pins['THERM'] = ('m3', (W - SIDE, 0.3))
    sh.pins['VSS'] = ('m3', (0.6, Y['H'] - 0.5))
    sh.pins['VDD'] = ('m3', (1.7, Y['H'] - 0.5))
    sh.width, sh.height, sh.Y = W, Y['H'], Y
    return sh


def check_sizes():
    """differences between SIZES and the schematics in cells/"""
    sch = {}
    sub = None
    for f in sorted(os.listdir(os.path.join(ROOT, 'cells'))):
        for line in open(os.path.join(ROOT, 'cells', f)):
            t = line.split('$')[0].split()
            if not t:
                continue
            if t[0].lower() == '.subckt':
                sub = t[1]
            elif t[0].lower() == '.ends':
                sub = None
            elif sub in SIZES and t[0][0] in 'xX':
                kv = dict(a.split('=') for a in t if '=' in a)
                model = [a for a in t if '=' not in a][-1]
                kind = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos',
                        'cap_cmim': 'cmim'}.get(model)
                if kind:
                    um = lambda v: float(re.sub('u$', '', v))  # noqa: E731
                    sch.setdefault(sub, {})[t[0]] = (kind, um(kv['w']), um(kv['l']),
                                                      int(kv.get('ng', 1)))
    diff = []
    for sub, devs in SIZES.items():
        for name in sorted(set(devs) | set(sch.get(sub, {}))):
            a, b = devs.get(name), sch.get(sub, {}).get(name)
            if a is None or b is None or a[0] != b[0] or a[3] != b[3] or \
                    abs(a[1] - b[1]) > 1e-6 or abs(a[2] - b[2]) > 1e-6:
                diff.append('%s.%s: table %s, schematic %s' % (sub, name, a, b))
    return diff


def export(ly, sh, subckt, path):
    """the block alone under its schematic name, each port labelled, for block checks"""
    top = Sheet(ly, subckt)
    top.inst(sh, 0, 0)
    for net, (layer, (x, y)) in sh.pins.items():
        top.label(net, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for net, (layer, (x, y)) in sh.rails.items():
        top.label(net, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    write(ly, top, path)


def write(ly, sh, path):
    opt = db.SaveLayoutOptions()
    opt.select_cell(sh.cell.cell_index())
    ly.write(path, opt)


def main():
    blocks = '--blocks' in sys.argv
    out = os.path.join(ROOT, 'build/gds')
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = 'sg13g2'
    for d in check_sizes():
        print('size:', d)
    bad = 0
    lat = srlatch(ly)
    bad += lat.check()
    tb = tapboot(ly)
    ib = inboot(ly)
    pb = phasebuf(ly)
    ca = caparray(ly)
    sw = switches(ly)
    cm = comparator(ly)
    for sh in (tb, ib, pb, ca, sw, cm):
        bad += sh.check()
    if blocks:
        for sh, sub in ((lat, 'dawlatch_srlatch'), (tb, 'dawlatch_tapboot'),
                        (ib, 'dawlatch_inboot'), (pb, 'dawlatch_phasebuf'),
                        (ca, 'dawlatch_caparray'), (sw, 'dawlatch_sw'),
                        (cm, 'dawlatch_comparator')):
            export(ly, sh, sub, os.path.join(out, sub + '.gds'))
    sl = dawlatch_slice(ly)
    bad += sl.check()
    for net, (layer, (x, y)) in sl.pins.items():
        sl.label(net, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    write(ly, sl, os.path.join(out, 'dawlatch_slice.gds'))
    print('slice %.2f x %.2f um' % (sl.width, sl.height))
    print('self-check: %d errors' % bad)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
