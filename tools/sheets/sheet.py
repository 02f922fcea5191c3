"""Places kit symbols and wires for xschem sheets at exact pin coordinates."""

PINS = {
    'sg13g2_pr/sg13_hv_nmos.sym': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'sg13g2_pr/sg13_hv_pmos.sym': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'sg13g2_pr/rppd.sym': {'P': (0, -30), 'M': (0, 30)},
    'sg13g2_pr/rhigh.sym': {'P': (0, -30), 'M': (0, 30)},
    'sg13g2_pr/cap_cmim.sym': {'c0': (0, -30), 'c1': (0, 30)},
}
NMOS = 'sg13g2_pr/sg13_hv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_hv_pmos.sym'
RPPD = 'sg13g2_pr/rppd.sym'
RHIGH = 'sg13g2_pr/rhigh.sym'
CMIM = 'sg13g2_pr/cap_cmim.sym'


def xform(px, py, rot, flip):
    if flip:
        px = -px
    return {0: (px, py), 1: (-py, px), 2: (-px, -py), 3: (py, -px)}[rot]


def fmt(v):
    v = float(v)
    return str(int(v)) if v == int(v) else repr(v)


class Inst:
    def __init__(self, sym, x, y, rot, flip, props):
        self.sym, self.x, self.y, self.rot, self.flip, self.props = sym, x, y, rot, flip, props

    def __getitem__(self, pin):
        px, py = PINS[self.sym][pin]
        dx, dy = xform(px, py, self.rot, self.flip)
        return (self.x + dx, self.y + dy)


class Sheet:
    def __init__(self, title, tx, ty, size=0.4):
        self.title = (title, tx, ty, size)
        self.ports, self.insts, self.labels, self.segs = [], [], [], []
        self.nlab = 0

    # ports and labels
    def port(self, kind, x, y, lab, rot=0, flip=0):
        self.ports.append((kind + '.sym', x, y, rot, flip, 'name=p%d lab=%s' % (len(self.ports) + 1, lab)))

    def lab(self, pt, lab, side='r', kind='lab_pin'):
        self.nlab += 1
        flip = 1 if side == 'r' else 0
        if kind == 'lab_wire':
            flip = 0
        self.labels.append((kind + '.sym', pt[0], pt[1], 0, flip,
                            'name=l%d sig_type=std_logic lab=%s' % (self.nlab, lab)))

    # devices
    def dev(self, sym, x, y, props, rot=0, flip=0):
        i = Inst(sym, x, y, rot, flip, props)
        self.insts.append(i)
        return i

    def sub(self, sym, x, y, props):
        self.insts.append(Inst(sym, x, y, 0, 0, props))

    def nmos(self, name, x, y, w, l, ng=1, flip=0):
        return self.dev(NMOS, x, y, 'name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_nmos spiceprefix=X' % (name, l, w, ng), flip=flip)

    def pmos(self, name, x, y, w, l, ng=1, flip=0):
        return self.dev(PMOS, x, y, 'name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_pmos spiceprefix=X' % (name, l, w, ng), flip=flip)

    def rppd(self, name, x, y, w, l, rot=0):
        return self.dev(RPPD, x, y, 'name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=0 m=1' % (name, w, l), rot=rot)

    def rhigh(self, name, x, y, w, l, rot=0):
        return self.dev(RHIGH, x, y, 'name=%s w=%s l=%s model=rhigh body=VSS spiceprefix=X b=0 m=1' % (name, w, l), rot=rot)

    def cmim(self, name, x, y, w, l):
        return self.dev(CMIM, x, y, 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, w, l))

    # wires
    def wire(self, *pts):
        for a, b in zip(pts, pts[1:]):
            assert a[0] == b[0] or a[1] == b[1], (a, b)
            if a != b:
                self.segs.append((a, b))

    def _split(self):
        ends = set(p for s in self.segs for p in s)
        out = []
        for a, b in self.segs:
            cuts = [a, b]
            for p in ends:
                if p in (a, b):
                    continue
                if a[0] == b[0] == p[0] and min(a[1], b[1]) < p[1] < max(a[1], b[1]):
                    cuts.append(p)
                elif a[1] == b[1] == p[1] and min(a[0], b[0]) < p[0] < max(a[0], b[0]):
                    cuts.append(p)
            cuts = sorted(set(cuts))
            out += list(zip(cuts, cuts[1:]))
        return out

    def text(self):
        t, tx, ty, sz = self.title
        lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                 'T {%s} %s %s 0 0 %s %s {}' % (t, fmt(tx), fmt(ty), sz, sz)]
        for a, b in self._split():
            lines.append('N %s %s %s %s {}' % (fmt(a[0]), fmt(a[1]), fmt(b[0]), fmt(b[1])))
        for sym, x, y, rot, flip, props in self.ports:
            lines.append('C {%s} %s %s %d %d {%s}' % (sym, fmt(x), fmt(y), rot, flip, props))
        for i in self.insts:
            lines.append('C {%s} %s %s %d %d {%s}' % (i.sym, fmt(i.x), fmt(i.y), i.rot, i.flip, i.props))
        for sym, x, y, rot, flip, props in self.labels:
            lines.append('C {%s} %s %s %d %d {%s}' % (sym, fmt(x), fmt(y), rot, flip, props))
        return '\n'.join(lines) + '\n'

    def write(self, path):
        with open(path, 'w') as f:
            f.write(self.text())
