import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Schematic  # noqa: E402

s = Schematic(__file__)
s.mos('n', 0, 0, 'M1', 'nfet_01v8', 2, 1, 1, 'NG', 'NG', 'VSS', 'VSS',
      'unit side of the pair, l 1 keeps ng fast for the 0.3 us start')
s.mos('n', 300, 0, 'M2', 'nfet_01v8', 16, 1, 8, 'PG', 'NG', 'NS', 'VSS',
      'k = 8 fingers of m1: about 74 mv across rs')
rs = ['NS', 'S1', 'S2', 'S3', 'VSS']
for k in range(4):
    s.res(600 + 200 * k, 0, f'R{k + 1}', 'res_high_po_0p69', 155, rs[k], rs[k + 1], 'VSS',
          'rs 296 k in four units: 0.25 ua a branch, so the core stays small beside the ea tail' if k == 0
          else 'same unit as r1')
s.mos('p', 0, -300, 'M3', 'pfet_01v8', 0.5, 3, 1, 'NG', 'PG', 'VIN', 'VIN',
      'mirror unit at 0.25 ua, l 3 trades matching (6 % sigma) against start time')
s.mos('p', 300, -300, 'M4', 'pfet_01v8', 0.5, 3, 1, 'PG', 'PG', 'VIN', 'VIN', 'same unit as m3')
s.mos('p', 600, -300, 'M5', 'pfet_01v8', 11.5, 3, 23, 'IB_EA', 'PG', 'VIN', 'VIN',
      '23 units of m3: 5.75 ua to the ea, 7.3 ua at ff 85 c')
s.mos('p', 0, -600, 'M6', 'pfet_01v8', 0.42, 0.15, 1, 'PG', 'EN_I', 'VIN', 'VIN',
      'sleep: holds pg at vin, minimum size')
s.mos('n', 300, -600, 'M7', 'nfet_01v8', 0.42, 0.15, 1, 'NG', 'ENB_I', 'VSS', 'VSS',
      'sleep: holds ng at vss, minimum size')
s.mos('p', 600, -600, 'M8', 'pfet_01v8', 0.42, 0.15, 1, 'ARM', 'EN_I', 'VIN', 'VIN',
      'sleep: arms the start-up, minimum size')
s.mim(900, -600, 'C1', 4, 4, 'ARM', 'VIN',
      'lifts arm with a vin ramp: 32 ff against about 6 ff, twice what the fast ramp needs at ss')
s.mos('n', 0, -900, 'M9', 'nfet_01v8', 0.42, 2, 1, 'PG', 'ARM', 'KICK', 'VSS',
      'start-up pull on pg, l 2 keeps the peak near 7x the final current')
s.mos('n', 300, -900, 'M10', 'nfet_01v8', 0.42, 0.15, 1, 'KICK', 'EN_I', 'VSS', 'VSS',
      'opens the start-up path in sleep, minimum size')
s.mos('n', 600, -900, 'M11', 'nfet_01v8', 4, 1, 1, 'ARM', 'NG', 'VSS', 'VSS',
      'twice m1: ends the kick 30-60 ns after en')
s.wire_load(0, 300, 'C2', '20f', 'PG', 'VSS', 'wire load, pg across the mirror')
s.wire_load(200, 300, 'C3', '10f', 'NG', 'VSS', 'wire load, ng')
s.wire_load(400, 300, 'C4', '30f', 'IB_EA', 'VSS', 'wire load, route to the ea')
s.pins([('iopin', 'VIN'), ('iopin', 'VSS'), ('ipin', 'EN_I'), ('ipin', 'ENB_I'), ('opin', 'IB_EA')])
s.write(sys.argv[1])
