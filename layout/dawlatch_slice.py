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
        'XM4': ('pmos', 1.5, 0.13, 1),
        'XM5': ('pmos', 1.5, 0.13, 1),
        'XM6': ('pmos', 8, 0.2, 2),
        'XM7': ('pmos', 4, 0.13, 1),
        'XM8': ('pmos', 4, 0.13, 1),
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
        'xcb': ('cmim', 8.95, 8.95, 1),
        'xmbt': ('pmos', 1, 0.13, 1),
        'xmbb': ('nmos', 1, 0.13, 1),
        'xmbi': ('nmos', 3, 0.13, 1),
        'xmbp': ('pmos', 3, 0.13, 1),
        'xmg': ('pmos', 2, 0.13, 1),
        'xmgu': ('pmos', 0.3, 0.13, 1),
        'xmgn': ('nmos', 1, 0.15, 1),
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
        'xrp': ('pmos', 5, 0.13, 1),
        'xrn': ('nmos', 2.5, 0.15, 1),
        'xtp': ('pmos', 1, 0.13, 1),
        'xtn': ('nmos', 0.5, 0.13, 1),
        'xdp': ('pmos', 1, 0.13, 1),
        'xdn': ('nmos', 0.5, 0.13, 1),
        'xsp': ('pmos', 2, 0.13, 1),
        'xsq': ('pmos', 2, 0.13, 1),
        'xsn': ('nmos', 0.5, 0.13, 1),
        'xsm': ('nmos', 0.5, 0.13, 1),
        'xsbp': ('pmos', 1, 0.13, 1),
        'xsbn': ('nmos', 1, 0.13, 1),
        'xgp': ('pmos', 2, 0.13, 1),
        'xgn': ('nmos', 0.3, 0.13, 1),
        'xnp': ('pmos', 1, 0.13, 1),
        'xnq': ('pmos', 1, 0.13, 1),
        'xnn': ('nmos', 3, 0.13, 1),
        'xnm': ('nmos', 3, 0.13, 1),
        'xcp': ('pmos', 3, 0.15, 1),
        'xcn': ('nmos', 1.5, 0.13, 1),
        'xbp': ('pmos', 1.5, 0.13, 1),
        'xbn': ('nmos', 1.5, 0.13, 1),
    },
    'dawlatch_sampler': {
        'xcp': ('cmim', 7.305, 7.305, 1),
        'xcn': ('cmim', 7.305, 7.305, 1),
        'xhp': ('cmim', 4.08, 4.08, 1),
        'xhn': ('cmim', 4.08, 4.08, 1),
        'xmrp': ('pmos', 12, 0.13, 2),
        'xmrn': ('pmos', 12, 0.13, 2),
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
        x, y = g(x) * DBU, g(y) * DBU              # cuts of exact size on the grid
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

    def inst(self, other, x, y, mirror=False, nets=None, flip=False):
        """place a block with its lower left (or, mirrored, lower right) at (x, y); flip turns
        it upside down, (x, y) then its upper left; nets renames the block's nets to this
        cell's, for the self-check"""
        rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
               (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror, flip)]
        t = db.Trans(rot, g(x), g(y))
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
    sh.segs = segs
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


CAP_X0 = 4.5         # boost capacitors' MIMs from the block's outer end: VIN rises beside them
# the boost capacitors are drawn narrow and tall, the schematic's area in a width that leaves the
# row's middle free for the phase buffer and the lanes
CAP_W = {'dawlatch_inboot': 6.0, 'dawlatch_tapboot': 5.5}


def boot_cap(sh, sub, xb):
    """the boost capacitor above the block, over bare field, CAP_X0 in from the outer end:
    bt from the bt well's rail up to a TopMetal1 strap onto the plate, bb from its m3 join up
    into the bottom plate's margin. xb: the bt rail's extent"""
    k, w, l, ng = size(sub, 'xcb')
    w, l = CAP_W[sub], g(w * l / CAP_W[sub]) * DBU
    yr = sh.rd + 0.25                           # top rail's middle
    y0 = yr + 0.31 + 0.21 + 0.6 + 0.1           # the MIM's lower edge
    xj, y1, y2 = sh.joins['bb']
    x0 = max(CAP_X0, xj + 0.6 - w)
    xb = min(max(xb[0] + 0.5, x0 + 1.0), xb[1] - 0.5)
    sh.via(xb, yr, 'm1', 'tm1', 'bt')
    tm = sh.cap('xcb', w, l, x0, y0, 'bt', 'bb')
    # one strap from the pad into the plate, at least 1.64 um inside it (TM1.a at the corner)
    xl = tm.left * DBU
    sh.rect('tm1', min(xb - 0.82, xl), yr - 0.82, max(xb + 0.82, xl + 1.64),
            tm.bottom * DBU + 1.0, 'bt')
    assert x0 - 0.3 < xj < x0 + w + 0.3, xj
    yv = y0 - 0.3
    sh.vwire('m3', xj, y2 - 0.145, yv + 0.145, 'bb')
    sh.via(xj, yv, 'm3', 'm5', 'bb')
    sh.pins.pop('bb', None)
    sh.height = y0 + l + 0.6
    sh.cap_box = (x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + l + 0.6)


def boot(ly, sub, name, frame=None):
    """a bootstrap and the switch it drives (xsw), drawn from the outer end: the switch, the bt
    well (xmbt, xmg), then the G, gp and bb devices, the start-up and pull-down devices
    last; the boost capacitor above the bt end. G, gp and bt stay within the first four
    columns, bb within the first seven"""
    D = lambda *a, **k: Dev(sub, *a, **k)  # noqa: E731
    if sub == 'dawlatch_inboot':
        sw = Dev('dawlatch_sampler', 'xmip', 'VIN', 'G', 'A', 'VSS')
        tail = [(D('xmgu', 'gp', 'S', 'VDD', 'VDD'), D('xmgn', 'gp', 'S', 'bb', 'VSS'), 0),
                (None, D('xmbb', 'bb', 'SBD', 'mb', 'VSS', True), 0),
                (D('xmbq', 'bb', 'SN', 'bq', 'VDD', True), D('xmbc', 'mb', 'SN', 'VSS', 'VSS'), 0),
                (D('xmbp', 'bq', 'SB', 'VIN', 'VDD', True), D('xmpd', 'm', 'SB', 'VSS', 'VSS'), 0)]
        ports = ('VIN', 'SB', 'S', 'SN', 'SBD', 'G', 'bb', 'A')
    else:
        sw = Dev('dawlatch_sampler', 'xmtp', 'VIN', 'G', 'A', 'VSS')
        tail = [(D('xmgu', 'gp', 'S', 'VDD', 'VDD'), D('xmgn', 'gp', 'S', 'bb', 'VSS'), 0),
                (None, D('xmbb', 'bb', 'X', 'VSS', 'VSS', True), 0),
                (D('xmbp', 'VIN', 'SB', 'bb', 'VDD'), D('xmpd', 'm', 'SB', 'VSS', 'VSS'), 0)]
        ports = ('VIN', 'S', 'SB', 'X', 'G', 'bb', 'A')
    cols = [(None, sw, 0),
            (D('xmbt', 'bt', 'G', 'VDD', 'bt', True), D('xmbi', 'VIN', 'G', 'bb', 'VSS'), 0),
            (D('xmg', 'G', 'gp', 'bt', 'bt', True), D('xmgm', 'gp', 'G', 'bb', 'VSS', free=True), 0),
            (None, D('xmpc', 'G', 'VDD', 'm', 'VSS'), 0)] + tail
    # A's join at the outer edge, away from VIN's, so AP's lane down the row keeps its distance
    sh = cmos(ly, name, cols, ports=ports, frame=frame, joins={'A': 0.3})
    xb = next((x1, x2) for net, x1, x2 in sh.segs if net == 'bt')
    boot_cap(sh, sub, xb)
    return sh


def tapboot(ly, name='tboot', frame=None):
    """dawlatch_tapboot and the tap switch xmtp"""
    return boot(ly, 'dawlatch_tapboot', name, frame)


def inboot(ly, name='iboot', frame=None):
    """dawlatch_inboot and the input switch xmip"""
    return boot(ly, 'dawlatch_inboot', name, frame)


PB_UPPER = ['xt', 'xd', 'xs', 'xsq', 'xsb', 'xg']
PB_LOWER = ['xr', 'xn', 'xnq', 'xc', 'xb']


def phasebuf(ly, name='pbuf', frame=None, part=None):
    """dawlatch_phasebuf: inverters, the SC nand and the TRKS nor, each pair on one poly line.
    part 'upper': the tracking phases (TRK, TRKBD, TRKS, TRKSB, TRKG); 'lower': RSTB, the SC
    nand and SC, SCB; None: all in one row"""
    D = lambda *a, **k: Dev('dawlatch_phasebuf', *a, **k)  # noqa: E731
    cols = {'xr': (D('xrp', 'RSTB', 'RST', 'VDD', 'VDD'), D('xrn', 'RSTB', 'RST', 'VSS', 'VSS'), 0),
            'xt': (D('xtp', 'TRK', 'TRKB', 'VDD', 'VDD'), D('xtn', 'TRK', 'TRKB', 'VSS', 'VSS'), 0),
            'xd': (D('xdp', 'TRKBD', 'TRK', 'VDD', 'VDD'), D('xdn', 'TRKBD', 'TRK', 'VSS', 'VSS'), 0),
            'xn': (D('xnp', 'scn', 'TRKB', 'VDD', 'VDD'), D('xnn', 'scn', 'TRKB', 'xsc', 'VSS'), 0),
            'xnq': (D('xnq', 'scn', 'CLKGB', 'VDD', 'VDD'), D('xnm', 'xsc', 'CLKGB', 'VSS', 'VSS'), 0),
            'xc': (D('xcp', 'SC', 'scn', 'VDD', 'VDD'), D('xcn', 'SC', 'scn', 'VSS', 'VSS'), 0),
            'xb': (D('xbp', 'SCB', 'SC', 'VDD', 'VDD'), D('xbn', 'SCB', 'SC', 'VSS', 'VSS'), 0),
            'xs': (D('xsp', 'xs', 'TRKB', 'VDD', 'VDD'), D('xsn', 'TRKS', 'TRKB', 'VSS', 'VSS'), 0),
            'xsq': (D('xsq', 'TRKS', 'RST', 'xs', 'VDD'), D('xsm', 'TRKS', 'RST', 'VSS', 'VSS'), 0),
            'xsb': (D('xsbp', 'TRKSB', 'TRKS', 'VDD', 'VDD'),
                    D('xsbn', 'TRKSB', 'TRKS', 'VSS', 'VSS'), 0),
            'xg': (D('xgp', 'TRKG', 'TRKSB', 'VDD', 'VDD'), D('xgn', 'TRKG', 'TRKSB', 'VSS', 'VSS'), 0)}
    keys = {'upper': PB_UPPER, 'lower': PB_LOWER}.get(part, ['xr'] + PB_UPPER[:2] + PB_LOWER[1:]
                                                        + PB_UPPER[2:])
    ports = ('CLKGB', 'RST', 'TRKB', 'RSTB', 'TRKBD', 'TRKS', 'TRKSB', 'TRKG', 'SC', 'SCB')
    return cmos(ly, name, [cols[k] for k in keys], ports=ports, frame=frame)


def resets(ly, name='rst'):
    """the reset pmos xmrp, drawn for the P side; the slice mirrors it for N. Its fingers
    read VREF X VREF, so X has a VREF strip on either side"""
    cols = [(Dev('dawlatch_sampler', 'xmrp', 'X', 'RB', 'VREF', 'VDD'), None, 0)]
    return cmos(ly, name, cols, ports=('X', 'RB', 'VREF'))


ACT_GAP = 0.21       # Act.b: the quad's actives and the dummies
SHIELD_X = 0.25      # the comparator's shield rows meet their rails at its edges
# the comparator's m4 rows, from the half's first track down and from its last track up; the
# two nets of a pair lie between the same neighbours, so what couples into one couples into
# the other
# shields between the pair's rows: LP beside LN would slow the latch (4 fF across it drawn)
CMP_DOWN = ['VSS', 'LP', 'VSS', 'LN', 'VSS', 'DP', 'VSS', 'DN', 'VSS', 'TAIL']
CMP_UP = ['VDD', 'TOP', 'SC', 'VDD', 'SCB']


def cmp_half(ly, name='cmph'):
    """one half of dawlatch_comparator, drawn left of the axis for the P side; the comparator
    mirrors it for the N side. Outer edge to axis: output inverter, buffer, latch pair
    (XM7, XM9), half the latch tail XM6 over the latch input XM11, reset XM4 over half the
    tail XM3, a dummy, one active of the input quad and an inner dummy, dummies on VSS. The
    quad's nets have names of their own (qo, qi: outer and inner gate; qdo, qdi, qt: outer and
    inner drain, tail), since the mirror puts the same nets, not the other side's, at the same
    places: the quad reads A B | B A. Its drains and tail rise straight to their m4 rows; its
    gates meet two m2 bridges that cross the axis, from x xj on (.xj), 1.5 um apart."""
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
    # the risers join the gate bridges 0.2 left of the outer finger, 0.54 from the tail's m3;
    # the bridges start there, and no other track runs on their four rows within 3 um (a
    # track's end on a bridge's row couples to that bridge alone)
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
    # quad: gates on the bridges (qo 1.5 um below qi), drains and tail up to their rows
    sh.xj = xj(quad)
    ys = [sh.yg + PITCH * i for i in range(4)]
    for i, (net, y) in enumerate((('qo', ys[0]), ('qi', ys[3]))):
        sh.gate(quad.mos, 'top', ytrack=y, finger=i, bar=False, net=net)
        sh.hwire('m2', sh.xj - 0.145, sh.width, y, net)
    sh.bridges = {'qo': ys[0], 'qi': ys[3]}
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
    # XP joins its bridge right of the quad, XN at the mirror place; both rise to the top edge,
    # each across the other's bridge end
    top = max(h.height, max(ry.values()) + 0.5)
    for net, x, y in (('XP', wc - h.xj, h.bridges['qo']), ('XN', h.xj, h.bridges['qi'])):
        sh.via(x, y, 'm2', 'm3', net, horiz=True)
        sh.vwire('m3', x, h.bridges['qo'] - 0.145, top, net)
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
    for net, xs in drop.items():
        for x in xs:
            sh.vwire('m3', x, ry[net] - 0.145, top, net)
            sh.via(x, ry[net], 'm3', 'm4', net, horiz=True)
    sh.width, sh.height = wc, top
    sh.pins = {'XP': ('m3', (wc - h.xj, top - 0.3)), 'XN': ('m3', (h.xj, top - 0.3)),
               'SC': ('m3', (drop['SC'][0], top - 0.3)), 'SCB': ('m3', (drop['SCB'][0], top - 0.3)),
               'OUTP': ('m3', (jx['OUTP'], 0.3)), 'OUTN': ('m3', (wc - jx['OUTP'], 0.3))}
    sh.rails = {'VSS': ('m1', (wc / 2, h.vss_y)), 'VDD': ('m1', (wc / 2, h.vdd_y))}
    sh.vss_y, sh.vdd_y = h.vss_y, h.vdd_y
    sh.rows = ry
    sh.drops = {net: [(x, top - 0.3) for x in xs] for net, xs in drop.items()}
    return sh


# sampling capacitors: CP and CN as two units each in a cross-quad, P N over N P, with a ring
# of dummies on VSS. Units stand 8 um apart (Magic's coupling halo), so no unit sees another's
# plates; the lines run in the channel between the rows and cross at the axis.
DUMMY = 2.6          # dummy width: the PCell's TopMetal1 reaches 1.64 um (TM1.a) from 2.6 um
GAP_X = 8.0          # units' MIMs, across the axis
GAP_Y = 10.0         # units' MIMs, across the channel
GAP_D = 3.0          # unit to dummy, MIM to MIM
FRAME = 1.2          # dummy MIM to the array's edge
X_SEP = 4.0
XA_SEP = 1.2


def crossing(sh, xc, e, yu, yl, pnet, nnet):
    """pnet on track yu left of the axis and yl right of it, nnet the mirror: each climbs down
    from its upper track on m3 at xc -+ e, crosses the axis on m1 (pnet CROSS_H above the middle,
    nnet CROSS_H below) and climbs to its lower track on m2, CROSS_D further out, so both nets
    use the same layers; the verticals run the full height between the two m1 pieces
    whichever one they end at, so only the m1 pieces differ, in height"""
    ym = (yu + yl) / 2
    for net, sgn, yj in ((pnet, 1, ym + CROSS_H), (nnet, -1, ym - CROSS_H)):
        xa, xb = xc - sgn * e, xc + sgn * (e + CROSS_D)
        sh.via(xa, yu, 'm3', 'm4', net, horiz=False)
        sh.vwire('m3', xa, ym - CROSS_H - 0.145, yu + 0.145, net)
        sh.via(xa, yj, 'm1', 'm3', net, horiz=True)
        sh.hwire('m1', min(xa, xb) - 0.15, max(xa, xb) + 0.15, yj, net, w=0.3)
        sh.via(xb, yj, 'm1', 'm2', net, horiz=True)
        sh.vwire('m2', xb, yl - 0.145, ym + CROSS_H + 0.145, net)
        sh.via(xb, yl, 'm2', 'm4', net, horiz=False)


EXITS = ('up', 'drop')
CROSS_E = 1.5        # the crossings' m3 verticals, off the axis
SCB_R = 1.0          # SCB crosses the array as a pair, this far off the axis; SC on it
CROSS_D = 0.6        # their m2 verticals, further out
CROSS_H = 0.8        # the m1 pieces, above and below the middle
UP_R = 2.5           # XP, XN up to the reset switches, off the axis
DROP_R = 2.665       # XP, XN down to the comparator's risers, off the axis
TAB_IN = 0.5         # AP, AN tabs out of the top row's top edges, from the outer corner


def caparray(ly, name='caps', axis=True):
    """CP, CN: two units each, TL and BR for P, TR and BL for N. Top plates and bottom plates
    reach the channel between the rows: the top row's top plates by TopMetal1 straps and via
    stacks onto track X upper, their bottom plates by Metal5 tabs onto track A upper; the
    bottom row's onto the lower tracks. X and A cross at the axis. XP leaves upwards on m3 from
    X upper (UP_R left of the axis) and downwards from X lower (DROP_R right of it), AP upwards
    from a tab on TL's top edge; N mirrored. axis: SC (m3) passes on the axis, SCB (m4) SCB_R
    either side of it."""
    sh = Sheet(ly, name)
    k, w, l, ng = size('dawlatch_sampler', 'xcp')
    u = g((w * l / 2) ** 0.5) * DBU
    xL = FRAME + DUMMY + GAP_D
    xc = xL + u + GAP_X / 2
    xR = xc + GAP_X / 2
    W = 2 * xc
    yB = FRAME + DUMMY + GAP_D
    yT = yB + u + GAP_Y
    H = yT + u + GAP_D + DUMMY + FRAME
    units = {'TL': ('P', xL, yT), 'TR': ('N', xR, yT), 'BL': ('N', xL, yB), 'BR': ('P', xR, yB)}
    top = {'P': 'XP', 'N': 'XN'}
    bot = {'P': 'AP', 'N': 'AN'}
    tms = {k: sh.cap('u', u, u, x, y, top[c], bot[c]) for k, (c, x, y) in units.items()}
    ct, cb = yT - 0.6, yB + u + 0.6            # channel between the rows' Metal5
    xu = ct - 0.52                             # top row's strap vias land on X upper
    xlo = xu - X_SEP
    au = xlo - XA_SEP
    al = cb + 0.45
    e = CROSS_E
    # straps: the bottom row's at the units' inner ends, the top row's 3.3 um further out, so
    # that no two straps face each other
    xs_in = GAP_X / 2 + 0.06 + 0.82
    xs_out = xs_in + 3.3
    for key, off, y_t in (('TL', -xs_out, xu), ('TR', xs_out, xu), ('BL', -xs_in, xlo),
                          ('BR', xs_in, xlo)):
        c, ux, uy = units[key]
        net = top[c]
        x = xc + off
        tm = tms[key]
        if key[0] == 'T':
            yv = ct - 0.52
            sh.rect('tm1', x - 0.82, yv - 0.82, x + 0.82, tm.bottom * DBU + 0.5, net)
            sh.via(x, yv, 'm4', 'tm1', net)
        else:
            yv = cb + 0.52
            sh.rect('tm1', x - 0.82, tm.top * DBU - 0.5, x + 0.82, yv + 0.82, net)
            sh.via(x, yv, 'm3', 'tm1', net)
            sh.vwire('m3', x, yv - 0.145, y_t + 0.145, net)
            sh.via(x, y_t, 'm3', 'm4', net, horiz=True)
    # bottom plates: tabs into the channel, TL's beside its strap, BL's at its inner corner
    tabs = {'TL': -(GAP_X / 2 + 2.5), 'TR': GAP_X / 2 + 2.5,
            'BL': -(GAP_X / 2 - 0.29), 'BR': GAP_X / 2 - 0.29}
    for key, off in tabs.items():
        c, ux, uy = units[key]
        net = bot[c]
        x = xc + off
        if key[0] == 'T':
            sh.rect('m5', x - 0.31, au - 0.31, x + 0.31, ct + 0.01, net)
            sh.via(x, au, 'm4', 'm5', net)
        else:
            sh.rect('m5', x - 0.31, cb - 0.01, x + 0.31, al + 0.31, net)
            sh.via(x, al, 'm4', 'm5', net)
    # tracks: upper ones from the top row's strap or tab to the crossing, lower ones from the
    # bottom row's
    for net, sgn in (('XP', -1), ('XN', 1)):
        a = xc + sgn * (xs_out + 0.145)
        b = xc + sgn * (e - 0.145)
        sh.hwire('m4', min(a, b), max(a, b), xu, net)
    for net, sgn in (('AP', -1), ('AN', 1)):
        a = xc + sgn * (-tabs['TL'] + 0.145)
        b = xc + sgn * (e - 0.145)
        sh.hwire('m4', min(a, b), max(a, b), au, net)
    for net, sgn in (('XN', -1), ('XP', 1)):
        a = xc + sgn * (xs_in + 0.145)
        b = xc + sgn * (e + CROSS_D - 0.145)
        sh.hwire('m4', min(a, b), max(a, b), xlo, net)
    for net, sgn in (('AN', -1), ('AP', 1)):
        a = xc + sgn * (tabs['BR'] + 0.145)
        b = xc + sgn * (e + CROSS_D - 0.145)
        sh.hwire('m4', min(a, b), max(a, b), al, net)
    crossing(sh, xc, e, xu, xlo, 'XP', 'XN')
    crossing(sh, xc, e, au, al, 'AP', 'AN')
    # exits: XP up from X upper, down from X lower; AP up from a tab on TL's top edge
    for net, sgn in (('XP', -1), ('XN', 1)):
        x = xc + sgn * UP_R
        if 'up' in EXITS:
            sh.via(x, xu, 'm3', 'm4', net, horiz=True)
            sh.vwire('m3', x, xu - 0.145, H, net)
        x = xc - sgn * DROP_R
        if 'drop' in EXITS:
            sh.via(x, xlo, 'm3', 'm4', net, horiz=True)
            sh.vwire('m3', x, 0.0, xlo + 0.145, net)
    ytab = yT + u + 0.6 + 0.45
    for net, key in (('AP', 'TL'), ('AN', 'TR')):
        x = xL + TAB_IN if key == 'TL' else W - xL - TAB_IN
        sh.rect('m5', x - 0.31, yT + u + 0.59, x + 0.31, ytab + 0.31, net)
        sh.via(x, ytab, 'm3', 'm5', net)
        sh.vwire('m3', x, ytab - 0.145, H, net)
    if axis:
        sh.vwire('m3', xc, 0.0, H, 'SC')
        for x in (xc - SCB_R, xc + SCB_R):
            sh.vwire('m4', x, 0.0, H, 'SCB')
    # dummies: beside each row at both sides, one above and one below; each top plate tied to
    # its Metal5 0.8 um outside the MIM; Metal5 out to a frame in two halves, the channel's
    # ends left open
    xa, x9 = FRAME, W - FRAME - DUMMY
    dm = [(xa, yT, DUMMY, u, 'l'), (xa, yB, DUMMY, u, 'l'),
          (x9, yT, DUMMY, u, 'r'), (x9, yB, DUMMY, u, 'r'),
          (xL, FRAME, xR + u - xL, DUMMY, 'b'), (xL, H - FRAME - DUMMY, xR + u - xL, DUMMY, 't')]
    for i, (x, y, w_, l_, side) in enumerate(dm):
        sh.cap('d%d' % i, w_, l_, x, y, 'VSS', 'VSS')
        if side in 'lr':
            xt = x - 0.8 if side == 'l' else x + w_ + 0.8
            yt = y + l_ / 2
            sh.via(xt, yt, 'm5', 'tm1', 'VSS')
            sh.rect('tm1', min(xt, x + w_ / 2), yt - 0.82, max(xt, x + w_ / 2), yt + 0.82, 'VSS')
            x1, x2 = (0.0, x + w_ + 0.6) if side == 'l' else (x - 0.6, W)
            sh.rect('m5', x1, y - 0.6, x2, y + l_ + 0.6, 'VSS')
        else:
            xt = x + w_ / 4
            yt = y - 0.8 if side == 'b' else y + l_ + 0.8
            for xt in (x + w_ / 4, x + 3 * w_ / 4):
                sh.via(xt, yt, 'm5', 'tm1', 'VSS')
                sh.rect('tm1', xt - 0.82, min(yt, y + l_ / 2), xt + 0.82, max(yt, y + l_ / 2),
                        'VSS')
            y1, y2 = (0.0, y + l_ + 0.6) if side == 'b' else (y - 0.6, H)
            sh.rect('m5', x - 0.6, y1, x + w_ + 0.6, y2, 'VSS')
    for y1, y2 in ((0.0, yB + u + 0.6), (yT - 0.6, H)):
        sh.rect('m5', 0.0, y1, xa + DUMMY + 0.6, y2, 'VSS')
        sh.rect('m5', x9 - 0.6, y1, W, y2, 'VSS')
    for y1, y2 in ((0.0, FRAME - 0.2), (H - FRAME + 0.2, H)):
        sh.rect('m5', 0.0, y1, W, y2, 'VSS')
    sh.width, sh.height = W, H
    sh.vss = [(x, y) for y in (0.4, H - 0.4) for x in (xc - 6.0, xc + 6.0)]
    for x, y in sh.vss:
        sh.via(x, y, 'm4', 'm5', 'VSS')
    sh.pins = {'VSS': ('m4', sh.vss[0])}
    for net, sgn in (('XP', -1), ('XN', 1)):
        sh.pins[net] = (('m3', (xc + sgn * UP_R, H - 0.3)) if 'up' in EXITS else
                        ('m3', (xc - sgn * DROP_R, 0.3)))
    sh.pins['AP'] = ('m3', (xL + TAB_IN, H - 0.3))
    sh.pins['AN'] = ('m3', (W - xL - TAB_IN, H - 0.3))
    sh.rails = {}
    sh.xc = xc
    return sh


# ---------------------------------------------------------------------------
# the slice: a 40 um column, seven of which stand side by side. From the bottom edge:
#
#   EL       THERM to the bottom edge
#   latch    sr latch; LC: OUTP, OUTN, PD
#   cmp      comparator; DS: SC, SCB onto its drops, XP, XN straight into its risers
#   array    CP, CN; XP, XN, SC, SCB cross it on m3, m4
#   AS       hold capacitors over the array's top edge, reset pmos pair at the axis
#   row A    tap bootstraps with xmtp, P at the left edge, N mirrored; the phase buffer's
#            lower part (RSTB, SC, SCB) between them
#   AB       phases to the bootstraps, TP and TN
#   row B    input bootstraps with xmip; the phase buffer's upper part above the middle
#   TOP      bus: VINP VINN VREFP VSS PD CLKGB RST TRKB (m4, across the column)
#
# m3 verticals are the blocks' joins, extended, and lanes; m4 tracks run in the channels. AP
# runs down the left edge from xmip past xmtp to TL's tab; VIN rises beside the capacitors.
W = 40.0
X0 = 3.5                                   # blocks' outer edge
STRAPS = (('VSS', 0.6), ('VDD', 1.7))      # left; the right side mirrors
SIDE = 2.5                                 # PD left, THERM right
TP_X = 3.05                                # TP lane and port; TN mirrored
PORTS = ['VDD', 'VSS', 'VINP', 'VINN', 'TP', 'TN', 'VREFP', 'CLKGB', 'RST', 'TRKB', 'PD',
         'THERM']
# the bus from row B up: inputs and reference, a VSS shield, then the digital lines
BUS = ['VINP', 'VINN', 'VREFP', 'VSS', 'PD', 'CLKGB', 'RST', 'TRKB']
NSIDE = {'VINP': 'VINN', 'TP': 'TN', 'AP': 'AN', 'XP': 'XN'}


def frame_of(blocks):
    f = {}
    for b in blocks:
        for k, v in b.frame.items():
            f[k] = max(f.get(k, 0), v)
    return f


class Place:
    """a block's place in the slice: local (x, y) to the slice's"""

    def __init__(self, blk, x, y, mirror=False, flip=False):
        self.b, self.x, self.y, self.mirror, self.flip = blk, x, y, mirror, flip

    def X(self, lx):
        return self.x - lx if self.mirror else self.x + lx

    def Y(self, ly):
        return self.y - ly if self.flip else self.y + ly

    def join(self, net):
        """(x, y low, y high) of a join in the slice"""
        x, a, b = self.b.joins[net]
        ya, yb = self.Y(a), self.Y(b)
        return self.X(x), min(ya, yb), max(ya, yb)


def channel(tracks, y0):
    """tracks: [(net, x1, x2)] in rows from the bottom (None: a row of its own); returns
    {(net, x1): y} and the channel's height"""
    spans = {}
    order = []
    for i, (net, a, b) in enumerate(tracks):
        key = (net, a)
        spans[key] = (min(a, b) - 0.145, max(a, b) + 0.145)
        order.append(key)
    rows, n = left_edge(spans)
    return {k: y0 + 0.45 + rows[k] * PITCH for k in order}, (n - 1) * PITCH + 0.9


def dawlatch_slice(ly):
    """the slice's Sheet"""
    scratch = db.Layout()
    fa = frame_of([tapboot(scratch), phasebuf(scratch, part='lower')])
    tb = tapboot(ly, frame=fa)
    pl = phasebuf(ly, 'pbl', frame=fa, part='lower')
    ib = inboot(ly)
    pu = phasebuf(ly, 'pbu', part='upper')
    rs = resets(ly)
    ca = caparray(ly)
    cm = comparator(ly)
    lat = srlatch(ly)
    sh = Sheet(ly, 'dawlatch_slice')
    mx = lambda x: W - x  # noqa: E731
    vias = {}

    def vwire(net, x, y1, y2, layer='m3'):
        sh.vwire(layer, x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, net)

    def hwire(net, x1, x2, y, layer='m4'):
        a, b = extent([x1, x2])
        sh.hwire(layer, a, b, y, net)

    def via(net, x, y, lo='m3', hi='m4'):
        key = (net, lo, hi, round(y, 3))
        if any(abs(x - u) < 0.3 for u in vias.get(key, [])):
            return
        vias.setdefault(key, []).append(x)
        sh.via(x, y, lo, hi, net, horiz=False)

    def drop(net, x, y1, y2):
        """m3 from y1 onto an m4 track at y2"""
        vwire(net, x, y1, y2)
        via(net, x, y2)

    # x places
    ax = (W - ca.width) / 2
    cx = (W - cm.width) / 2
    lx = (W - lat.width) / 2
    xpl = (W - pl.width) / 2
    xpu = (W - pu.width) / 2 - 0.22        # its lanes clear of the lower part's joins
    xrs = ax + ca.xc - UP_R - rs.joins['X'][0]          # the reset pmos' X over the up-line
    # ---- bottom: EL, latch, LC, comparator, DS, array ----
    Y = {}
    Y['EL'] = 0.0
    Y['L'] = 1.4
    L = Place(lat, lx, Y['L'])
    C = Place(cm, cx, 0.0)
    lc_tracks = [('OUTP', L.join('S')[0], C.X(cm.pins['OUTP'][1][0])),
                 ('OUTN', L.join('R')[0], C.X(cm.pins['OUTN'][1][0])),
                 ('PD', SIDE, L.join('PD')[0])]
    Y['LC'] = Y['L'] + lat.height
    lcy, hlc = channel(lc_tracks, Y['LC'])
    Y['D'] = Y['LC'] + hlc
    C = Place(cm, cx, Y['D'])
    Y['DS'] = Y['D'] + cm.height
    Y['C'] = Y['DS'] + 1.6
    A_ = Place(ca, ax, Y['C'])
    # ---- AS: hold capacitors, reset pmos pair ----
    Y['AS'] = Y['C'] + ca.height
    k, hw, hl, ng = size('dawlatch_sampler', 'xhp')
    hu = g(hw) * DBU
    y_rs = Y['AS'] + 0.6                   # reset blocks above the array's frame
    as_top = max(y_rs + rs.height, Y['AS'] + 0.6 + hu + 0.6) + 0.3
    # AS tracks above the reset pair: SCB lowest (it turns down onto the axis on m4), SC
    # highest (its drops from the lower phase buffer stay above the others), the rest between
    TB = [Place(tb, X0, 0.0), Place(tb, mx(X0), 0.0, mirror=True)]
    RS = [Place(rs, xrs, y_rs), Place(rs, mx(xrs), y_rs, mirror=True)]
    PL = Place(pl, xpl, 0.0)
    trkg_a, rst_a = xpl - 1.05, xpl - 0.5
    # PD comes down the left edge past row B, through row A left of TRKG (AP takes the edge
    # there) and back to the edge in AS, on to the latch
    pd_a = trkg_a - 0.55
    vref_a = mx(trkg_a)
    xvr = [R.join('VREF')[0] for R in RS]
    xr_vdd = xrs - 0.65                    # the reset pair's VDD riser, outside the block
    as_tracks = []
    for net, pin in (('RSTB', 'SB'), ('RST', 'S'), ('TRKG', 'X')):
        xs = [T.join(pin)[0] for T in TB]
        as_tracks.append((net, min(xs), max(xs)))
    as_tracks.append(('VREFP', min(xvr + [vref_a]), max(xvr + [vref_a])))
    for i, side in enumerate('PN'):
        xs = STRAPS[1][1] if side == 'P' else mx(STRAPS[1][1])
        xr = xr_vdd if side == 'P' else mx(xr_vdd)
        as_tracks.append(('VDD', xs, xr))
    as_tracks.append(('PD', SIDE, pd_a))
    y_scb = as_top + 0.2
    asy, has = channel(as_tracks, y_scb + 0.05)
    x_sc = PL.join('SC')[0]
    asy[('SC', x_sc)] = y_scb + has + 0.15
    as_tracks.append(('SC', x_sc, mx(x_sc)))
    Y['A'] = asy[('SC', x_sc)] + 0.5
    TB = [Place(tb, X0, Y['A']), Place(tb, mx(X0), Y['A'], mirror=True)]
    PL = Place(pl, xpl, Y['A'])
    Y['AB'] = Y['A'] + tb.height
    IB0 = [Place(ib, X0, 0.0), Place(ib, mx(X0), 0.0, mirror=True)]
    ab_tracks = []
    for i, side in enumerate('PN'):
        T, I = TB[i], IB0[i]
        m = (lambda n: n) if side == 'P' else (lambda n: NSIDE.get(n, n))
        xt = T.join('VIN')[0]
        ab_tracks.append((m('TP'), TP_X if side == 'P' else mx(TP_X), xt))
        ab_tracks.append((m('AP'), I.join('A')[0], T.join('A')[0]))
        ab_tracks.append(('VDD', I.join('VDD')[0], STRAPS[1][1] if side == 'P' else mx(STRAPS[1][1])))
    PU0 = Place(pu, xpu, 0.0, flip=True)
    lane = {'TRKB': PU0.join('TRKB')[0], 'RST': PU0.join('RST')[0],
            'TRKS': PU0.join('TRKS')[0], 'TRKSB': PU0.join('TRKSB')[0],
            'TRKBD': PU0.join('TRKBD')[0], 'TRKG': PU0.join('TRKG')[0]}
    lane['CLKGB'] = PU0.join('TRKG')[0] + 0.57           # right of the upper part's joins
    # VREFP comes down right of the upper phase buffer and passes row A right of the lower
    # one; TRKG and RST pass row A left of it
    lane['VREFP'] = vref_a
    for net, xs in (('TRKB', [lane['TRKB'], PL.join('TRKB')[0]] + [I.join('SB')[0] for I in IB0]),
                    ('TRKBD', [lane['TRKBD']] + [I.join('SBD')[0] for I in IB0]),
                    ('TRKS', [lane['TRKS']] + [I.join('S')[0] for I in IB0]),
                    ('TRKSB', [lane['TRKSB']] + [I.join('SN')[0] for I in IB0]),
                    ('CLKGB', [lane['CLKGB'], PL.join('CLKGB')[0]]),
                    ('RST', [lane['RST'], PL.join('RST')[0], rst_a]),
                    ('VREFP', [lane['VREFP'], vref_a]),
                    ('TRKG', [lane['TRKG'], trkg_a]),
                    ('PD', [SIDE, pd_a])):
        ab_tracks.append((net, min(xs), max(xs)))
    aby, hab = channel(ab_tracks, Y['AB'])
    Y['B'] = Y['AB'] + hab
    IB = [Place(ib, X0, Y['B']), Place(ib, mx(X0), Y['B'], mirror=True)]
    yvdd_b = Y['B'] + ib.rd + 0.25                          # ib's top rail
    # upside down, its VDD rail 1.5 um over ib's (the wells apart), joined by m1 stubs
    PU = Place(pu, xpu, yvdd_b + 1.5 + pu.rd + 0.25, flip=True)
    Y['TOP'] = Y['B'] + ib.height + 0.2
    Y['H'] = Y['TOP'] + (len(BUS) + 1) * PITCH + 0.4
    bus = {net: Y['TOP'] + 0.45 + i * PITCH for i, net in enumerate(BUS)}
    # ---- blocks ----
    sh.inst(lat, L.x, L.y, nets={'S': 'OUTP', 'R': 'OUTN', 'Q': 'THERM'})
    sh.inst(cm, C.x, C.y)
    sh.inst(ca, A_.x, A_.y)
    sh.inst(pl, PL.x, PL.y)
    sh.inst(pu, PU.x, PU.y, flip=True)
    xib = X0 + ib.width                       # ib P's inner edge
    for a, b in ((xpu, xib), (mx(xib), xpu + pu.width)):
        assert b - a > 0.2, (a, b)
        sh.rect('m1', a + 0.02, yvdd_b, b - 0.02, yvdd_b + 1.5, 'VDD')
    for i, side in enumerate('PN'):
        mir = side == 'N'
        s_ = side.lower()
        sh.inst(tb, TB[i].x, TB[i].y, mirror=mir, nets={
            'VIN': 'T' + side, 'S': 'RST', 'SB': 'RSTB', 'X': 'TRKG', 'G': 'gt' + s_,
            'A': 'A' + side, 'bb': 'tbb' + side, 'bt': 'tbt' + side, 'gp': 'tgp' + side,
            'm': 'tm' + side})
        sh.inst(ib, IB[i].x, IB[i].y, mirror=mir, nets={
            'VIN': 'VIN' + side, 'SB': 'TRKB', 'S': 'TRKS', 'SN': 'TRKSB', 'SBD': 'TRKBD',
            'G': 'gi' + s_, 'A': 'A' + side, 'bb': 'ibb' + side, 'bt': 'ibt' + side,
            'gp': 'igp' + side, 'm': 'im' + side, 'mb': 'imb' + side, 'bq': 'ibq' + side})
        xr = xrs if side == 'P' else mx(xrs)
        sh.inst(rs, xr, y_rs, mirror=mir, nets={'X': 'X' + side, 'RB': 'RSTB', 'VREF': 'VREFP'})
    # ---- supplies: straps at both edges, rails out to them ----
    for net, x in STRAPS:
        for xs in (x, mx(x)):
            sh.vwire('m3', xs, 0.0, Y['H'], net, w=0.8)

    def rail(net, y, x_in):
        """an m1 rail at y from the strap of its net out to x_in (P side), and mirrored"""
        xs = dict(STRAPS)[net]
        for a, b, xv in ((xs - 0.4, x_in, xs), (mx(x_in), mx(xs) + 0.4, mx(xs))):
            sh.rect('m1', a, y - 0.25, b, y + 0.25, net)
            sh.via(xv, y, 'm1', 'm3', net)
    rail('VSS', L.Y(lat.vss_y), lx + 0.1)
    rail('VDD', L.Y(lat.vdd_y), lx + 0.1)
    rail('VSS', C.Y(cm.vss_y), cx + 0.1)
    rail('VDD', C.Y(cm.vdd_y), cx + 0.1)
    rail('VSS', TB[0].Y(tb.vss_y), X0 + 0.1)
    rail('VSS', IB[0].Y(ib.vss_y), X0 + 0.1)
    # row A: the lower phase buffer's rails meet the tap bootstraps'
    for y in (tb.vss_y, tb.rd + 0.25):
        sh.rect('m1', X0 + tb.width - 0.1, Y['A'] + y - 0.25, xpl + 0.1, Y['A'] + y + 0.25,
                'VSS' if y == tb.vss_y else 'VDD')
        sh.rect('m1', xpl + pl.width - 0.1, Y['A'] + y - 0.25, mx(X0 + tb.width) + 0.1,
                Y['A'] + y + 0.25, 'VSS' if y == tb.vss_y else 'VDD')
    # reset pair: rails across the axis and out to the straps, under the hold capacitors
    for net, y in (('VSS', rs.vss_y), ('VDD', rs.rd + 0.25)):
        if net == 'VSS':
            rail(net, y_rs + y, xrs + 0.1)
        sh.rect('m1', xrs + rs.width - 0.1, y_rs + y - 0.25, mx(xrs + rs.width) + 0.1,
                y_rs + y + 0.25, net)
    # VDD: the rail out past the blocks' outer ends, up onto the AS VDD tracks
    for i, side in enumerate('PN'):
        x = xr_vdd if side == 'P' else mx(xr_vdd)
        y = [v for (n_, x1), v in asy.items() if n_ == 'VDD' and (x1 < W / 2) == (side == 'P')][0]
        yv = y_rs + rs.rd + 0.25
        sh.rect('m1', min(x, mx(x)) - 0.3, yv - 0.25, min(x, mx(x)) + 1.0, yv + 0.25, 'VDD')
        sh.rect('m1', max(x, mx(x)) - 1.0, yv - 0.25, max(x, mx(x)) + 0.3, yv + 0.25, 'VDD')
        sh.via(x, yv, 'm1', 'm3', 'VDD')
        drop('VDD', x, yv, y)
    # the array's frame: VSS lines at its top and bottom vias out to the straps
    for x, y in ca.vss:
        yy = A_.Y(y)
        xa = A_.X(x)
        xs = 0.6 if xa < W / 2 else mx(0.6)
        sh.hwire('m4', min(xs, xa) - 0.2, max(xs, xa) + 0.2, yy, 'VSS')
        sh.via(xs, yy, 'm3', 'm4', 'VSS', horiz=True)
    # ---- the comparator: XP, XN from the array's drops, SC, SCB from the axis ----
    ys_sc, ys_scb = Y['DS'] + 0.45, Y['DS'] + 1.05
    xc = W / 2
    for net, (layer, (x, y)) in cm.pins.items():
        if net in ('XP', 'XN'):
            vwire(net, C.X(x), Y['DS'] - 0.3, Y['C'] + 0.3)
    for x in cm.drops['SC']:
        vwire('SC', C.X(x[0]), Y['DS'] - 0.3, ys_sc)
    sh.hwire('m3', xc - 0.4, xc + 0.4, ys_sc, 'SC', w=0.3)
    vwire('SC', xc, ys_sc, Y['C'] + 0.3)
    for x in cm.drops['SCB']:
        vwire('SCB', C.X(x[0]), Y['DS'] - 0.3, ys_scb)
        sh.via(C.X(x[0]), ys_scb, 'm3', 'm4', 'SCB', horiz=True)
    hwire('SCB', C.X(cm.drops['SCB'][0][0]), C.X(cm.drops['SCB'][1][0]), ys_scb)
    for x in (xc - SCB_R, xc + SCB_R):
        vwire('SCB', x, ys_scb, Y['C'] + 0.3, layer='m4')
    # ---- latch: OUTP, OUTN from the comparator, PD from the side lane, THERM down ----
    for net, x1, x2 in lc_tracks:
        y = lcy[(net, x1)]
        hwire(net, x1, x2, y)
    for net, pin in (('OUTP', 'S'), ('OUTN', 'R')):
        x, a, b = L.join(pin)
        drop(net, x, b, lcy[(net, x)])
        xo = C.X(cm.pins[net][1][0])
        drop(net, xo, Y['D'] + 0.3, lcy[(lc_tracks[0 if net == 'OUTP' else 1][0],
                                        lc_tracks[0 if net == 'OUTP' else 1][1])])
    x, a, b = L.join('PD')
    drop('PD', x, b, lcy[('PD', SIDE)])
    x, a, b = L.join('Q')
    y_th = Y['EL'] + 0.7
    drop('THERM', x, a, y_th)
    hwire('THERM', x, mx(SIDE), y_th)
    drop('THERM', mx(SIDE), 0.0, y_th)
    # ---- AS: up-lines into the reset pmos, hold capacitors on AP, AP's line to the tab ----
    for i, side in enumerate('PN'):
        R = RS[i]
        x, a, b = R.join('X')
        vwire('X' + side, x, Y['AS'] - 0.3, a)
    y_hc = Y['AS'] + 0.6                                     # hold capacitors' MIMs
    y_ap = as_top - 0.1
    for i, side in enumerate('PN'):
        net = 'A' + side
        xt = A_.X(ca.pins[net][1][0])                        # the tab's m3
        sgn = 1 if side == 'P' else -1
        xm = xt - sgn * (0.31 + 0.21 + 0.6 + hu)             # the MIM's outer edge
        xm0 = min(xm, xm + sgn * hu)
        sh.cap('xh' + side.lower(), hu, hu, xm0, y_hc, net, 'VSS')
        yv = y_hc + hu / 2
        sh.via(xt, yv, 'm3', 'tm1', net)
        xin = xm0 + hu - 0.5 if side == 'P' else xm0 + 0.5
        sh.rect('tm1', min(xin, xt), yv - 0.82, max(xin, xt), yv + 0.82, net)
        vwire(net, xt, Y['C'] + ca.height - 0.3, y_ap)
        via(net, xt, y_ap)
        xa = TB[i].join('A')[0]
        hwire(net, xa, xt, y_ap)
        x, a, b = TB[i].join('A')
        vwire(net, x, y_ap, b)
        via(net, x, y_ap)
    for net, x1, x2 in as_tracks:
        hwire(net, x1, x2, asy[(net, x1)])
    yr = asy[('RSTB', as_tracks[0][1])]
    for T in TB:
        for net, pin in (('RSTB', 'SB'), ('RST', 'S'), ('TRKG', 'X')):
            x, a, b = T.join(pin)
            y = asy[[(n_, x1) for n_, x1 in asy if n_ == net][0]]
            drop(net, x, a, y)
        x, a, b = T.join('VDD')
        y = [v for (n_, x1), v in asy.items() if n_ == 'VDD' and (x1 < W / 2) == (x < W / 2)][0]
        drop('VDD', x, a, y)
        via('VDD', STRAPS[1][1] if T.x < W / 2 else mx(STRAPS[1][1]), y)
    for R in RS:
        x, a, b = R.join('RB')
        drop('RSTB', x, b, yr)
        x, a, b = R.join('VREF')
        drop('VREFP', x, b, asy[[(n_, x1) for n_, x1 in asy if n_ == 'VREFP'][0]])
    x, a, b = PL.join('RSTB')
    drop('RSTB', x, a, yr)
    # SC and SCB reach the axis on tracks that span the mirror of their joins too, and the
    # joins have dangling twins at the mirror places, so both sides see the same of them
    ysc = asy[('SC', PL.join('SC')[0])]
    x, a, b = PL.join('SC')
    for xx in (x, mx(x)):
        drop('SC', xx, a, ysc)
    vwire('SC', xc, ysc, Y['C'] + ca.height - 0.3)
    via('SC', xc, ysc)
    x, a, b = PL.join('SCB')
    for xx in (x, mx(x)):
        drop('SCB', xx, a, y_scb)
    hwire('SCB', x, mx(x), y_scb)
    for xx in (xc - SCB_R, xc + SCB_R):
        vwire('SCB', xx, y_scb, Y['C'] + ca.height - 0.3, layer='m4')
    # lanes through row A beside the lower phase buffer: TRKG and RST left, VREFP right
    vr_as = asy[[(n_, x1) for n_, x1 in asy if n_ == 'VREFP'][0]]
    tg_as = asy[[(n_, x1) for n_, x1 in asy if n_ == 'TRKG'][0]]
    rs_as = asy[[(n_, x1) for n_, x1 in asy if n_ == 'RST'][0]]
    ab = {}
    for (net, x1), y in aby.items():
        ab.setdefault(net, []).append((x1, y))
    aby_of = lambda net, x: [y for x1, y in ab[net] if True][0] if len(ab[net]) == 1 else \
        [y for x1, y in ab[net] if abs(x1 - x) < 30][0]  # noqa: E731
    pd_as = asy[('PD', SIDE)]
    drop('PD', SIDE, lcy[('PD', SIDE)], pd_as)
    via('PD', SIDE, lcy[('PD', SIDE)])
    pd_ab = aby[('PD', SIDE)]
    drop('PD', SIDE, bus['PD'], pd_ab)
    via('PD', SIDE, bus['PD'])
    for net, x, y_lo in (('VREFP', vref_a, vr_as), ('TRKG', trkg_a, tg_as),
                         ('RST', rst_a, rs_as), ('PD', pd_a, pd_as)):
        y_hi = ab[net][0][1]
        vwire(net, x, y_lo, y_hi)
        via(net, x, y_lo)
        via(net, x, y_hi)
    # ---- AB: phases into row B and the lower phase buffer, TP, AP, VDD ----
    for (net, x1), y in aby.items():
        pass
    for net, x1, x2 in ab_tracks:
        hwire(net, x1, x2, aby[(net, x1)])
    for i, side in enumerate('PN'):
        I, T = IB[i], TB[i]
        m = (lambda n: n) if side == 'P' else (lambda n: NSIDE.get(n, n))
        yab = lambda net: [y for (n_, x1), y in aby.items() if n_ == net and  # noqa: E731
                           (x1 < W / 2) == (side == 'P') or n_ == net and net in
                           ('TRKB', 'TRKBD', 'TRKS', 'TRKSB', 'CLKGB', 'RST', 'VREFP', 'TRKG')][0]
        for net, pin in (('TRKB', 'SB'), ('TRKBD', 'SBD'), ('TRKS', 'S'), ('TRKSB', 'SN')):
            x, a, b = I.join(pin)
            drop(net, x, a, yab(net))
        x, a, b = I.join('VDD')
        drop('VDD', x, a, yab('VDD'))
        via('VDD', STRAPS[1][1] if side == 'P' else mx(STRAPS[1][1]), yab('VDD'))
        x, a, b = I.join('A')
        drop(m('AP'), x, a, yab(m('AP')))
        x, a, b = T.join('A')
        drop(m('AP'), x, b, yab(m('AP')))
        x, a, b = T.join('VIN')
        drop(m('TP'), x, b, yab(m('TP')))
        xtp = TP_X if side == 'P' else mx(TP_X)
        drop(m('TP'), xtp, Y['H'], yab(m('TP')))
        # VIN up beside the capacitor to the bus
        x, a, b = I.join('VIN')
        drop(m('VINP'), x, b, bus[m('VINP')])
    for net in ('TRKB', 'RST', 'CLKGB'):
        x, a, b = PL.join(net)
        drop(net, x, b, [y for (n_, x1), y in aby.items() if n_ == net][0])
    # lanes from the upper phase buffer and the bus down to AB
    for net in ('TRKBD', 'TRKS', 'TRKSB', 'TRKG'):
        x, a, b = PU.join(net)
        drop(net, x, a, [y for (n_, x1), y in aby.items() if n_ == net][0])
    for net in ('TRKB', 'RST'):
        x, a, b = PU.join(net)
        drop(net, x, a, [y for (n_, x1), y in aby.items() if n_ == net][0])
        drop(net, x, b, bus[net])
    for net in ('CLKGB', 'VREFP'):
        x = lane[net]
        drop(net, x, bus[net], [y for (n_, x1), y in aby.items() if n_ == net][0])
        via(net, x, bus[net])
    # the upper phase buffer's VSS rail (its top) to the bus shield
    xv = PU.x + 0.3
    sh.via(xv, PU.Y(pu.vss_y), 'm1', 'm3', 'VSS')
    drop('VSS', xv, PU.Y(pu.vss_y), bus['VSS'])
    # ---- bus and ports ----
    for net, y in bus.items():
        sh.hwire('m4', 0.0, W, y, net)
    for x in (0.6, mx(0.6)):
        sh.via(x, bus['VSS'], 'm3', 'm4', 'VSS', horiz=False)
    sh.rails = {}
    sh.pins = {}
    for net in BUS:
        if net != 'VSS':
            sh.pins[net] = ('m4', (W / 2 if net != 'PD' else SIDE + 1.0, bus[net]))
    sh.pins['TP'] = ('m3', (TP_X, Y['H'] - 0.3))
    sh.pins['TN'] = ('m3', (mx(TP_X), Y['H'] - 0.3))
    sh.pins['THERM'] = ('m3', (mx(SIDE), 0.3))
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
    cm = comparator(ly)
    for sh in (tb, ib, pb, ca, cm):
        bad += sh.check()
    if blocks:
        for sh, sub in ((lat, 'dawlatch_srlatch'), (tb, 'dawlatch_tapboot'),
                        (ib, 'dawlatch_inboot'), (pb, 'dawlatch_phasebuf'),
                        (ca, 'dawlatch_caparray'), (cm, 'dawlatch_comparator')):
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
