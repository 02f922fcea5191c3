# First placement of the top sheet, written to the .sch named on the command line
import sys
from sheet import Sheet

LIB = 'blocks/rc_oscillator/schematic/'
s = Sheet('RC relaxation oscillator, 3.3 V', -480, -480)

s.port('iopin', -480, -400, 'VDD')
s.port('iopin', -480, -360, 'VSS')
s.port('opin', 880, -20, 'OUT')

s.sub(LIB + 'bias.sym', -320, -240, 'name=xbias')
s.sub(LIB + 'timing.sym', 0, 0, 'name=xtiming')
s.sub(LIB + 'comparator_h.sym', 420, -200, 'name=xcmp_h')
s.sub(LIB + 'comparator_l.sym', 420, 200, 'name=xcmp_l')
s.sub(LIB + 'logic.sym', 680, 0, 'name=xlogic')

# thresholds and ramp into the comparators
s.wire((100, -40), (140, -40), (140, -240), (320, -240))
s.wire((100, 0), (200, 0), (200, -200), (320, -200))
s.wire((200, 0), (200, 160), (320, 160))
s.wire((100, 40), (140, 40), (140, 200), (320, 200))
# comparator outputs into the latch
s.wire((520, -200), (560, -200), (560, -20), (580, -20))
s.wire((520, 200), (560, 200), (560, 20), (580, 20))
# output and R_T drive back to the timing block
s.wire((780, -20), (880, -20))
s.wire((780, 20), (820, 20), (820, 360), (-160, 360), (-160, 0), (-100, 0))
# bias line
s.wire((-240, -240), (-180, -240))

s.lab((260, -240), 'vh', kind='lab_wire')
s.lab((180, 0), 'ramp', kind='lab_wire')
s.lab((260, 200), 'vl', kind='lab_wire')
s.lab((550, -200), 'rst', kind='lab_wire')
s.lab((550, 200), 'set', kind='lab_wire')
s.lab((340, 360), 'drv', kind='lab_wire')
s.lab((-180, -240), 'vbn', 'r')
s.lab((320, -160), 'vbn', 'l')
s.lab((320, 240), 'vbn', 'l')
for x, y in ((-320, -300), (0, -100), (420, -280), (420, 120), (680, -80)):
    s.wire((x, y), (x, y - 20))
    s.lab((x, y - 20), 'VDD', 'r')
for x, y in ((-320, -180), (0, 100), (420, -120), (420, 280), (680, 80)):
    s.wire((x, y), (x, y + 20))
    s.lab((x, y + 20), 'VSS', 'r')

s.write(sys.argv[1])
