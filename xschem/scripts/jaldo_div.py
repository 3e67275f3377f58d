import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Schematic  # noqa: E402

s = Schematic(__file__)
UNIT = ('res_high_po_0p35', 7)
TAPS = 32
units = []


def chain(nets, why):
    for lower, upper in zip(nets, nets[1:]):
        units.append((upper, lower, why))


def parallel(lower, upper, count, why):
    for copy in range(count):
        units.append((upper, lower, why))


# coarse string, bottom to top, in units of one resistor: 21.5 below the 1.2 v window, 2 between the windows,
# 25.75 above the 1.000 v window
chain(['BOT'] + [f'L{k}' for k in range(1, 22)], 'coarse unit')
parallel('L21', 'A0', 2, 'half unit: a pair, for the 5/12 tap at code 0')

# each window is a tapped sub-string of 31 units across a shunt, so one tap is a fraction of a unit
chain([f'A{k}' for k in range(TAPS)], 'window sub-string unit, 1.2 v range')
chain(['A0', 'X1', 'X2'], 'shunt of the 1.2 v window: 2.5 units against 31, a step of 0.075 unit')
parallel('X2', f'A{TAPS - 1}', 2, 'half unit of the shunt')
chain([f'A{TAPS - 1}', 'M1', 'B0'], 'coarse unit')
chain([f'B{k}' for k in range(TAPS)], 'window sub-string unit, 1.000 v range')
chain(['B0', 'Y1', 'Y2', f'B{TAPS - 1}'], 'shunt of the 1.000 v window: 3 units against 31, a step of 0.088 unit')
parallel(f'B{TAPS - 1}', 'U1', 2, 'half unit: a pair, for the 1/2 tap at code 0')
parallel('U1', 'U2', 4, 'quarter unit: a quad, for the 1/2 tap at code 0')
chain(['U2'] + [f'U{k}' for k in range(3, 27)] + ['VOUT'], 'coarse unit')

PER_ROW = 32
for index, (plus, minus, why) in enumerate(units):
    if index == 0:
        why = ('unit 0.35 x 7 um, about 8 kohm: 54.3 units give 2.3 ua at 1 v and a step of 0.325 % of vout in '
               'either range; the narrowest device has the least spread capacitance for the wake; every unit the same, '
               'so the ratio holds over temperature')
    s.res(200 * (index % PER_ROW), 300 * (index // PER_ROW), f'R{index + 1}', UNIT[0], UNIT[1], plus, minus,
          'VSS', why)
row = 300 * (len(units) // PER_ROW + 1)
for k, side in enumerate(('left', 'right')):
    s.res(200 * k, row, f'R{len(units) + k + 1}', UNIT[0], UNIT[1], 'VSS', 'VSS', 'VSS',
          f'dummy at the {side} end of the string')
s.mos('n', 500, row, 'M1', 'nfet_01v8', 12, 0.15, 2, 'BOT', 'EN_I', 'VSS', 'VSS',
      'cut-off: ron about 80 ohm, under 2e-4 of the string at every corner')
s.mim(900, row, 'C1', 16, 16, 'FB', 'VOUT',
      'feed-forward: ct x rt = (cfb + c_load) x rb at the 1/2 tap; a mismatch leaves a slow tail in the wake')
s.mim(1500, row, 'C3', 11, 11, 'FB', 'CR',
      '0.24 pf added to fb in the 1.2 v range, so that ct/(ct + cb) follows the 5/12 tap')
s.mos('n', 1800, row, 'M6', 'nfet_01v8', 1, 0.15, 1, 'CR', 'RANGE_I', 'VSS', 'VSS', 'switch of c3, minimum')
s.wire_load(1200, row, 'C2', '20f', 'FB', 'VSS', 'wire load, fb strap inside the divider')

# input buffers on vin
row += 300
INPUTS = ['RANGE', 'TRIM4', 'TRIM3', 'TRIM2', 'TRIM1', 'TRIM0']
for k, pin in enumerate(INPUTS):
    x = 300 * k
    why = 'input buffer, minimum size: a static level' if k == 0 else 'input buffer'
    s.mos('p', x, row, f'MP{2 * k + 1}', 'pfet_01v8', 0.42, 0.35, 1, f'{pin}_B', pin, 'VIN', 'VIN', why)
    s.mos('n', x, row + 150, f'MN{2 * k + 1}', 'nfet_01v8', 0.42, 0.35, 1, f'{pin}_B', pin, 'VSS', 'VSS', why)
    s.mos('p', x, row + 300, f'MP{2 * k + 2}', 'pfet_01v8', 0.42, 0.35, 1, f'{pin}_I', f'{pin}_B', 'VIN', 'VIN',
          'true phase for the selector')
    s.mos('n', x, row + 450, f'MN{2 * k + 2}', 'nfet_01v8', 0.42, 0.35, 1, f'{pin}_I', f'{pin}_B', 'VSS', 'VSS',
          'true phase for the selector')

# tap selector: a binary tree of transmission gates a window, then the range switch
# tap k of a window sits at code 15 - k, so its address is TRIM4 and the other four bits inverted
ADDRESS = [('TRIM0_B', 'TRIM0_I'), ('TRIM1_B', 'TRIM1_I'), ('TRIM2_B', 'TRIM2_I'), ('TRIM3_B', 'TRIM3_I'),
           ('TRIM4_I', 'TRIM4_B')]
gates = 0


def tgate(x, y, a, b, on, off, why):
    global gates
    gates += 1
    s.mos('n', x, y, f'MSN{gates}', 'nfet_01v8', 1, 0.15, 1, a, on, b, 'VSS', why)
    s.mos('p', x, y + 150, f'MSP{gates}', 'pfet_01v8', 1, 0.15, 1, b, off, a, 'VIN', why)


row += 750
for window, (taps, tree) in enumerate((('B', 'SB'), ('A', 'SA'))):
    nets = [f'{taps}{k}' for k in range(TAPS)]
    for level, (high, low) in enumerate(ADDRESS):
        outputs = [f'{tree}{level}_{k}' for k in range(len(nets) // 2)] if len(nets) > 2 else [f'FB{window + 1}']
        for k, out in enumerate(outputs):
            x = 200 * (2 * k) * 2 ** level
            first = window == 0 and level == 0 and k == 0
            why = ('selector, w 1 um: under 3 kohm at fb, against 114 kohm of string; only gate current flows'
                   if first else 'selector')
            tgate(x, row, nets[2 * k], out, low, high, why)
            tgate(x + 200, row, nets[2 * k + 1], out, high, low, 'selector')
        nets = outputs
        row += 300
tgate(0, row, 'FB1', 'FB', 'RANGE_B', 'RANGE_I', 'range switch, same as the selector')
tgate(200, row, 'FB2', 'FB', 'RANGE_I', 'RANGE_B', 'range switch')

# minimum load, the same current in both ranges
row += 300
s.res(0, row, 'RL1', 'res_high_po_0p35', 25, 'VOUT', 'BL1', 'VSS',
      'minimum load at 1.000 v: about 25 kohm, 40 ua, keeps the follower out of deep subthreshold at 50 ua')
s.mos('n', 500, row, 'M2', 'nfet_01v8', 4, 0.15, 1, 'BL1', 'RANGE_B', 'BS1', 'VSS',
      'range switch of the load, ron about 200 ohm')
s.mos('n', 800, row, 'M3', 'nfet_01v8', 4, 0.15, 1, 'BS1', 'EN_I', 'VSS', 'VSS',
      'load cut-off, its own switch so the string sees no shared drop')
row += 300
s.res(0, row, 'RL2', 'res_high_po_0p35', 30.3, 'VOUT', 'BL2', 'VSS',
      'minimum load at 1.200 v: 20 % longer, the same 40 ua')
s.mos('n', 500, row, 'M4', 'nfet_01v8', 4, 0.15, 1, 'BL2', 'RANGE_I', 'BS2', 'VSS', 'as m2')
s.mos('n', 800, row, 'M5', 'nfet_01v8', 4, 0.15, 1, 'BS2', 'EN_I', 'VSS', 'VSS', 'as m3')

s.pins([('iopin', 'VIN'), ('iopin', 'VOUT'), ('opin', 'FB'), ('iopin', 'VSS'), ('ipin', 'EN_I'),
        ('ipin', 'RANGE'), ('ipin', 'TRIM4'), ('ipin', 'TRIM3'), ('ipin', 'TRIM2'), ('ipin', 'TRIM1'),
        ('ipin', 'TRIM0')])
s.write(sys.argv[1])
