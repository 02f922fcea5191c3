# First placement of the timing sheet, written to the .sch named on the command line
import sys
from sheet import Sheet

s = Sheet('Timing: R_T, C_T and the threshold divider', -120, -520)
VDD, VSS = -440, 600
X1, X2, X3 = 300, 560, 820      # divider columns
G1, G2 = 440, 700               # tap wires between columns
XC2, XC3, XC4 = 1060, 1140, 1220   # compensation capacitors
XP = 1300                       # output ports

s.port('ipin', -120, -380, 'DRV')
s.port('opin', 120, 290, 'RAMP')
s.port('opin', XP, -380, 'VH')
s.port('opin', XP, -320, 'VL')
s.port('iopin', -120, VDD, 'VDD', flip=1)
s.port('iopin', -120, VSS, 'VSS', flip=1)

# R_T: eight rppd units and whole rhigh units against rppd's temperature coefficient.
# The study of the rhigh share (make drift-share) passes other counts and rppd lengths.
RT_RHIGH_UNITS = int(sys.argv[2]) if len(sys.argv) > 2 else 4
RT_RPPD = sys.argv[3] if len(sys.argv) > 3 else '72u'
RT_RHIGH = '2.05u'
rt = [s.rppd('R%d' % (k + 1), 0, -330 + 70 * k, '0.5u', RT_RPPD) for k in range(8)]
# the rhigh units climb a second column, from the foot of the rppd column
rh = [s.rhigh('R%d' % (45 + k), 150, 160 - 70 * k, '0.5u', RT_RHIGH, rot=2) for k in range(RT_RHIGH_UNITS)]

# Divider segments of twelve 120 um units, so that the timing cell's layout stays
# about as wide as the cells above it.
SEGMENT_UNITS = 12
col = []
for k, x in enumerate((X1, X2, X3)):
    col.append([s.rppd('R%d' % (9 + SEGMENT_UNITS * k + j), x, -270 + 70 * j, '0.5u', '120u')
                for j in range(SEGMENT_UNITS)])
BOTTOM = -270 + 70 * SEGMENT_UNITS   # below the last unit of a column
# C_T as four equal units, since the kit's Magic generator draws a cap_cmim of at
# most 30 um a side; 17.825 um holds the 1.917 pF of one 35.7 um square
CT_X = (0, 50, 160, 200)
ct = [s.cmim('C%d' % n, x, 350, '17.825u', '17.825u') for n, x in zip((1, 5, 6, 7), CT_X)]
c2 = s.cmim('C2', XC2, -410, '25u', '25u')
c3 = s.cmim('C3', XC3, -350, '25u', '25u')
c4 = s.cmim('C4', XC4, 0, '25u', '25u')

def chain(rs, names, side='l'):
    for a, b, n in zip(rs, rs[1:], names):
        s.wire(a['M'], b['P'])
        s.lab((a['M'][0], a['M'][1] + 10), n, side)

# rails
s.wire((-120, VDD), (X1, VDD), (XC2, VDD))
s.wire((-120, VSS), (0, VSS), (X3, VSS), (XC4, VSS))

# R_T from DRV to RAMP, C_T to VSS
s.wire((-120, -380), (0, -380), rt[0]['P'])
chain(rt, ['t%d' % k for k in range(1, 8)])
if rh:
    s.wire(rt[-1]['M'], rh[0]['P'])
    s.lab(rt[-1]['M'], 't8', 'l')
    for k, (a, b) in enumerate(zip(rh, rh[1:])):
        s.wire(a['M'], b['P'])
        s.lab(b['P'], 't%d' % (9 + k))
    s.wire(rh[-1]['M'], (220, rh[-1]['M'][1]), (220, 290), (120, 290))
else:
    s.wire(rt[-1]['M'], (0, 290))
    s.wire((120, 290), (CT_X[-1], 290))
for cap in ct:
    s.wire((cap['c0'][0], 290), cap['c0'])
s.wire((0, 290), (120, 290))
s.wire(ct[0]['c1'], (0, VSS))
for cap in ct[1:]:
    s.wire(cap['c1'], (cap['c1'][0], 440), (0, 440))

# divider, one column per segment
s.wire((X1, VDD), col[0][0]['P'])
chain(col[0], ['h%d' % k for k in range(1, SEGMENT_UNITS)])
chain(col[1], ['m%d' % k for k in range(1, SEGMENT_UNITS)])
chain(col[2], ['l%d' % k for k in range(1, SEGMENT_UNITS)])
s.wire(col[0][-1]['M'], (X1, BOTTOM), (G1, BOTTOM), (G1, -380), (X2, -380), col[1][0]['P'])
s.wire((X2, -380), (XC2, -380), (XC3, -380), (XP, -380))
s.wire(col[1][-1]['M'], (X2, BOTTOM), (G2, BOTTOM), (G2, -320), (X3, -320), col[2][0]['P'])
s.wire((X3, -320), (XC3, -320), (XC4, -320), (XP, -320))
s.wire(col[2][-1]['M'], (X3, VSS))

# capacitors across the three segments
s.wire((XC4, -320), c4['c0'])
s.wire(c4['c1'], (XC4, VSS))

s.write(sys.argv[1])
