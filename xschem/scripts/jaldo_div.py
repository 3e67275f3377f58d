import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import Schematic  # noqa: E402

s = Schematic(__file__)
UL = 56
top = ['VOUT'] + [f'T{k}' for k in range(1, 8)] + ['FB']
bot = ['FB'] + [f'B{k}' for k in range(1, 8)] + ['BOT']
for k in range(8):
    why = ('8 units of 0.69 x 56 um a string: 310 um2 for 0.27 % ratio at 3 sigma, 2.3 ua at 1 v'
           if k == 0 else 'same unit as r1, interleaved with the lower string')
    s.res(200 * k, 0, f'R{k + 1}', 'res_high_po_0p69', UL, top[k], top[k + 1], 'VSS', why)
for k in range(8):
    why = 'same unit as r1' if k else 'lower string, same unit as r1'
    s.res(200 * k, 300, f'R{k + 9}', 'res_high_po_0p69', UL, bot[k], bot[k + 1], 'VSS', why)
s.res(0, 600, 'R17', 'res_high_po_0p69', UL, 'VSS', 'VSS', 'VSS', 'dummy at the left end of the row')
s.res(200, 600, 'R18', 'res_high_po_0p69', UL, 'VSS', 'VSS', 'VSS', 'dummy at the right end of the row')
s.mos('n', 500, 600, 'M1', 'nfet_01v8', 12, 0.15, 2, 'BOT', 'EN_I', 'VSS', 'VSS',
      'cut-off: ron about 80 ohm, below r/2000 of the lower string at every corner')
s.res(0, 900, 'R19', 'res_high_po_0p35', 25, 'VOUT', 'BL', 'VSS',
      'minimum load: about 25 kohm, 40 ua at 1 v, keeps the follower out of deep subthreshold at 50 ua')
s.mos('n', 500, 900, 'M2', 'nfet_01v8', 2, 0.15, 1, 'BL', 'EN_I', 'VSS', 'VSS',
      'bleeder cut-off, its own switch so the string sees no shared drop')
s.mim(900, 600, 'C1', 16, 16, 'FB', 'VOUT',
      'feed-forward: ct x rt = (cfb + c_load) x rb, bottom plate on vout')
s.wire_load(1200, 600, 'C2', '20f', 'FB', 'VSS', 'wire load, fb strap inside the divider')
s.pins([('iopin', 'VOUT'), ('opin', 'FB'), ('iopin', 'VSS'), ('ipin', 'EN_I')])
s.write(sys.argv[1])
