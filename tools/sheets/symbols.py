# First placement of the five box symbols, written into the folder named on the command line
import sys, os
HDR = 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}'

def sym(path, w, h, pins):
    """Box symbol; pins are (name, side, offset, dir) in netlist order."""
    ls, bs, ts = [], [], []
    for k, (name, side, off, d) in enumerate(pins, 1):
        if side == 'l':
            x0, y0, x1, y1 = -w - 20, off, -w, off
            ts.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (name, -w + 5, off - 7))
        elif side == 'r':
            x0, y0, x1, y1 = w + 20, off, w, off
            ts.append('T {%s} %d %d 0 1 0.2 0.2 {}' % (name, w - 5, off - 7))
        elif side == 't':
            x0, y0, x1, y1 = off, -h - 20, off, -h
            ts.append('T {%s} %d %d 0 0 0.2 0.2 {hcenter=true}' % (name, off, -h + 3))
        else:
            x0, y0, x1, y1 = off, h + 20, off, h
            ts.append('T {%s} %d %d 0 0 0.2 0.2 {hcenter=true}' % (name, off, h - 17))
        ls.append('L 4 %d %d %d %d {}' % (x1, y1, x0, y0))
        bs.append('B 5 %g %g %g %g {name=%s dir=%s sim_pinnumber=%d}' % (x0 - 2.5, y0 - 2.5, x0 + 2.5, y0 + 2.5, name, d, k))
    box = ['L 4 %d %d %d %d {}' % e for e in ((-w, -h, w, -h), (w, -h, w, h), (w, h, -w, h), (-w, h, -w, -h))]
    ts.append('T {@symname} %d %d 0 1 0.2 0.2 {}' % (w, h + 8))
    ts.append('T {@name} %d %d 0 0 0.2 0.2 {}' % (-w, -h - 20))
    open(path, 'w').write('\n'.join([HDR] + box + ls + bs + ts) + '\n')

d = sys.argv[1]
cmp = [('INP', 'l', 0, 'in'), ('INN', 'l', -40, 'in'), ('OUT', 'r', 0, 'out'),
       ('VBN', 'l', 40, 'in'), ('VDD', 't', 0, 'inout'), ('VSS', 'b', 0, 'inout')]
sym(os.path.join(d, 'comparator_h.sym'), 80, 60, cmp)
sym(os.path.join(d, 'comparator_l.sym'), 80, 60, cmp)
sym(os.path.join(d, 'bias.sym'), 60, 40, [('VBN', 'r', 0, 'out'), ('VDD', 't', 0, 'inout'), ('VSS', 'b', 0, 'inout')])
sym(os.path.join(d, 'timing.sym'), 80, 80, [('DRV', 'l', 0, 'in'), ('RAMP', 'r', 0, 'out'), ('VH', 'r', -40, 'out'),
                                             ('VL', 'r', 40, 'out'), ('VDD', 't', 0, 'inout'), ('VSS', 'b', 0, 'inout')])
sym(os.path.join(d, 'logic.sym'), 80, 60, [('SET', 'l', 20, 'in'), ('RST', 'l', -20, 'in'), ('DRV', 'r', 20, 'out'),
                                            ('OUT', 'r', -20, 'out'), ('VDD', 't', 0, 'inout'), ('VSS', 'b', 0, 'inout')])
