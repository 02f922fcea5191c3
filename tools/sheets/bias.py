# First placement of the bias sheet, written to the .sch named on the command line
import sys
from sheet import Sheet

s = Sheet('Beta-multiplier bias with start-up', -560, -500)
VDD, VSS = -400, 400

s.port('opin', 480, -190, 'VBN')
s.port('iopin', -560, VDD, 'VDD', flip=1)
s.port('iopin', -560, VSS, 'VSS', flip=1)

m1 = s.nmos('M1', 220, -120, '1u', '4u')
m2 = s.nmos('M2', 20, -120, '4u', '4u', ng=4, flip=1)
m3 = s.pmos('M3', 20, -320, '2u', '4u', ng=2, flip=1)
m4 = s.pmos('M4', 220, -320, '2u', '4u', ng=2)
m5 = s.pmos('M5', -420, -320, '0.3u', '80u')
m7 = s.nmos('M7', -420, -60, '4u', '4u')
m8 = s.nmos('M8', -220, -140, '1u', '1u')
rs = [s.rppd('R%d' % (k + 1), 0, -30 + 80 * k, '0.5u', '84u') for k in range(5)]
c1 = s.cmim('C1', 360, -100, '18u', '18u')

# rails
s.wire((-560, VDD), (-400, VDD), (0, VDD), (240, VDD))
s.wire((-560, VSS), (-400, VSS), (-200, VSS), (0, VSS), (240, VSS), (360, VSS))
s.wire(m5['S'], (-400, VDD))
s.wire(m3['S'], (0, VDD))
s.wire(m4['S'], (240, VDD))

# start-up branch
s.wire(m5['D'], (-400, -140), m7['D'])
s.wire(m7['S'], (-400, VSS))
s.wire((-400, -140), m8['G'])
s.wire(m8['D'], (-200, -220), (0, -220))
s.wire(m8['S'], (-200, VSS))
s.wire(m5['G'], (-480, -320), (-480, -140), (-480, -60), m7['G'])
s.wire((-480, -140), (-520, -140))

# mirror and diode on x
s.wire(m3['D'], (0, -260), (0, -220), m2['D'])
s.wire(m3['G'], (80, -320), m4['G'])
s.wire((80, -320), (80, -260), (0, -260))
# VBN branch
s.wire(m4['D'], (240, -190), m1['D'])
s.wire(m2['G'], (160, -120), m1['G'])
s.wire((160, -120), (160, -190), (240, -190))
s.wire(m1['S'], (240, VSS))

# degeneration resistor
s.wire(m2['S'], rs[0]['P'])
for a, b in zip(rs, rs[1:]):
    s.wire(a['M'], b['P'])
s.wire(rs[-1]['M'], (0, VSS))

# output and decoupling
s.wire((240, -190), (360, -190), (480, -190))
s.wire((360, -190), c1['c0'])
s.wire(c1['c1'], (360, VSS))

# net names
s.lab((-520, -140), 'VBN', 'l')
s.lab((-300, -140), 'st', kind='lab_wire')
s.lab((-100, -220), 'x', kind='lab_wire')
s.lab((0, -75), 's', 'l')
for k in range(4):
    s.lab((0, 10 + 80 * k), 'r%d' % (k + 1), 'l')
s.lab((420, -190), 'VBN', kind='lab_wire')
# bulks
for m in (m5, m4):
    s.lab(m['B'], 'VDD', 'r')
s.lab(m3['B'], 'VDD', 'l')
for m in (m7, m8, m1):
    s.lab(m['B'], 'VSS', 'r')
s.lab(m2['B'], 'VSS', 'l')

s.write(sys.argv[1])
