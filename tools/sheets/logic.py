# First placement of the logic sheet, written to the .sch named on the command line
import sys
from sheet import Sheet

s = Sheet('Set-reset latch, R_T driver and output buffer', -80, -380)
VDD, VSS = -300, 120
P, N = -200, 0          # PMOS and NMOS rows
Y = -80                 # signal row

s.port('ipin', -80, N, 'SET')
s.port('ipin', -80, 60, 'RST')
s.port('opin', 1400, Y, 'DRV')
s.port('opin', 1060, Y, 'OUT')
s.port('iopin', -80, VDD, 'VDD', flip=1)
s.port('iopin', -80, VSS, 'VSS', flip=1)

m1 = s.pmos('M1', 480, P, '0.5u', '1u')
m2 = s.nmos('M2', 480, N, '0.5u', '0.45u')
m3 = s.pmos('M3', 320, P, '0.5u', '1u', flip=1)
m4 = s.nmos('M4', 320, N, '0.5u', '0.45u', flip=1)
m5 = s.nmos('M5', 100, N, '2u', '0.45u')
m6 = s.nmos('M6', 660, N, '2u', '0.45u')
m7 = s.pmos('M7', 1300, P, '8u', '0.45u', ng=2)
m8 = s.nmos('M8', 1300, N, '3u', '0.45u')
m9 = s.pmos('M9', 800, P, '2u', '0.45u')
m10 = s.nmos('M10', 800, N, '1u', '0.45u')
m11 = s.pmos('M11', 960, P, '8u', '0.45u', ng=2)
m12 = s.nmos('M12', 960, N, '4u', '0.45u')

def column(p, n, y):
    """Drains of a PMOS/NMOS pair joined through the node at height y."""
    x = p['D'][0]
    s.wire(p['D'], (x, y), n['D'])
    s.wire(p['S'], (x, VDD))
    s.wire(n['S'], (x, VSS))

def gates(p, n, x, taps):
    s.wire(p['G'], (x, P), *[(x, t) for t in sorted(taps)], (x, N), n['G'])

# rails
s.wire((-80, VDD), (300, VDD), (500, VDD), (820, VDD), (980, VDD), (1320, VDD))
s.wire((-80, VSS), (120, VSS), (300, VSS), (500, VSS), (680, VSS), (820, VSS), (980, VSS), (1320, VSS))

# SET pull-down on qb
s.wire((-80, N), m5['G'])
s.wire(m5['D'], (120, -120), (300, -120))
s.wire(m5['S'], (120, VSS))

# cross-coupled pair
column(m3, m4, -120)
column(m1, m2, Y)
gates(m3, m4, 360, [Y])
gates(m1, m2, 440, [-120])
s.wire((300, -120), (440, -120))
s.wire((500, Y), (360, Y))

# RST pull-down on q
s.wire((500, Y), (680, Y))
s.wire(m6['D'], (680, Y))
s.wire(m6['S'], (680, VSS))
s.wire(m6['G'], (620, N))

# output buffer from q
s.wire((680, Y), (760, Y))
gates(m9, m10, 760, [Y])
column(m9, m10, Y)
s.wire((820, Y), (920, Y))
gates(m11, m12, 920, [Y])
column(m11, m12, Y)
s.wire((980, Y), (1060, Y))

# R_T driver from qb
gates(m7, m8, 1260, [Y])
s.wire((1260, Y), (1200, Y))
column(m7, m8, Y)
s.wire((1320, Y), (1400, Y))

# net names
s.lab((210, -120), 'qb', kind='lab_wire')
s.lab((600, Y), 'q', kind='lab_wire')
s.lab((880, Y), 'ob', kind='lab_wire')
s.lab((620, N), 'RST', 'l')
s.lab((1200, Y), 'qb', 'l')
for m in (m1, m7, m9, m11):
    s.lab(m['B'], 'VDD', 'r')
s.lab(m3['B'], 'VDD', 'l')
for m in (m2, m5, m6, m8, m10, m12):
    s.lab(m['B'], 'VSS', 'r')
s.lab(m4['B'], 'VSS', 'l')

s.write(sys.argv[1])
