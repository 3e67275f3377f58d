# jaldo

jaldo is a capless low-dropout regulator IP on SKY130. It turns the 1.8 V rail into a 1.000 V island for the
baseband and packet memory of a duty-cycled radio, from 50 uA to 5 mA, with 100 pF of MIM as its only output
capacitance. It is back in regulation within 2 us of EN and draws at most 2 uA in sleep. The pass device is a
native NMOS source follower (nfet_03v3_nvt) driven from VIN, so its gate needs no charge pump.

```
            VIN ────────────────────────────┬───────────────────────────┐
                                            │                           │
   EN ─► jaldo_wake ── EN_I, ENB_I ─► all   │                     ┌─────┴─────┐
         EN buffer, VG clamp,               │                     │ jaldo_pass│
         VG pre-charge, VG booster ──┐      │                     │  native   │
                                     ▼      │               VG    │  follower │
   jaldo_bias ── IB_EA ─► jaldo_ea ──┴──────┼──────────────────► ─┤           │
   beta multiplier        native pair,      │                     └─────┬─────┘
                          cascode, Cc       │                           │
                             ▲  ▲           │                           ├──────────► VOUT 1.000 V
                     VREF ───┘  │           │                           │
                    0.5 V       │ FB   ┌────┴─────┐              ┌──────┴─────┐
                                └──────┤ jaldo_div│              │ jaldo_cout │
                                       │ 1:1, min │              │ 100 pF MIM │
                                       │ load     │              └──────┬─────┘
                                       └────┬─────┘                     │
            VSS ────────────────────────────┴───────────────────────────┘
```

| port | direction | function |
|---|---|---|
| VIN | supply | 1.62-1.98 V rail |
| VOUT | output | 1.000 V island, 50 uA to 5 mA |
| VREF | input | 0.5 V reference from the system |
| EN | input | high to regulate, low to sleep |
| VSS | ground | |

The leaf cells are xschem schematics in `xschem/`, the top level is hand SPICE in `netlist/jaldo.spice`, and the
testbenches are ngspice decks in `benches/`. The regulation core (amplifier, wake block and pass array) is drawn by
`layout/jaldo_core.tcl`, which `make layout` runs in Magic to write the cells' .mag files and the core's GDS into
`build/layout` (a picture is in `doc/plots/core_layout.png`). `signoff/jaldo.toml` simulates every row on the
extracted netlists of those three cells, with the reference, divider and output capacitor as schematics, and
`signoff/core.toml` checks DRC and LVS of the three cells and of the placed core. The datasheet is
`doc/datasheet.rst`, the review of the plan is `doc/design_review.rst`, and the failures met while designing are in
`doc/design_notes.rst`.

## Results

Every figure below is from the schematic with estimated wire loads, at the three corners of the specification,
from the `signoff run signoff/jaldo.toml` that `.ci/run` made in a clean clone, with an empty HOME, on
2026-12-25, of the commit that last changed this README.
`make results` prints the table (scripts/results_table.py) from that run's build/signoff/jaldo/spec/values.csv.
A row over a list of conditions shows the worst value at each corner, and a row with mismatch shows the range of
its 3-sigma bounds or its worst sample. Rows from ea_gain down are the project's own block budgets. The run's
verdict is SIGNOFF OPEN, because every row that is missed or not built stands in `signoff/pending`, which also
lists the crossings of temperature and supply that miss. The design is not signed off.

| row | condition | limit | tt 27 C 1.8 V | ss -20 C 1.62 V | ff 85 C 1.98 V | result |
|---|---|---|---|---|---|---|
| vout_low | VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch | 0.97 to 1.03 V | 0.9919 to 1.008 | 0.9913 to 1.008 | 0.9925 to 1.009 | met |
| vout_high | VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch | 0.97 to 1.03 V | 0.9933 to 1.01 | 0.9928 to 1.009 | 0.994 to 1.011 | met |
| line_drop | VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load | <= 10 mV | 0.5541 | 0.6396 | 0.5031 | met |
| ground_current | ground current, VIN current less load current, 50 uA load | <= 60 uA | 45.08 |  |  | met |
| sleep_current | VIN current in sleep, no load, 85 C, from a transient | <= 2 uA | 0.04539 | 0.01016 | 0.3096 | met |
| undershoot | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge | <= 120 mV | 103.8 | 98.54 | 112.1 | met |
| undershoot_stretch | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge (stretch) | <= 90 mV | 103.8 | 98.54 | 112.1 | stretch, missed |
| wake_time | EN rising to VOUT within 1% of its final value for good, 1 mA load | <= 2 us | 0.2781 | 0.6889 | 0.7946 | met |
| wake_overshoot | highest VOUT during wake-up, 1 mA load | <= 1.1 V | 1.018 | 0.9994 | 1.068 | met |
| psrr_10k | ripple rejection VIN to VOUT at 10 kHz, 5 mA load | >= 40 dB | 47.94 | 45.46 | 49.21 | met |
| psrr_1m | ripple rejection VIN to VOUT at 1 MHz, 5 mA load (stretch) | >= 20 dB | 13.34 | 13.32 | 13.17 | stretch, missed |
| function_typ | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, typical corner | <= 30 mV | 25.25 |  |  | met |
| function_all | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, every corner | <= 30 mV | 25.25 | 23.18 | 27.68 | met |
| phase_margin | phase margin of the regulation loop, at 50 uA and at 5 mA | >= 45 deg | 67.37 | 71.96 | 63.34 | met |
| bias_start | reference current within 10% of its final value, from EN rising and from a VIN ramp with EN high | <= 1 us | 0.5099 | 0.5603 | 0.4584 | met |
| model_wake | wake-up time of the real-number model against the transistors, same corner | <= 15 % |  |  |  | not built |
| burst_current | model: average VIN current over 1000 bursts, 200 us at 5 mA in a 10 ms period (stretch; the load alone averages 100 uA) | <= 103 uA |  |  |  | not built |
| logic_bench | failed checks of the self-checking bench of the control logic around the model | <= 0 |  |  |  | not built |
| logic_reset | outputs of the control logic that are unknown after reset, in Icarus | <= 0 |  |  |  | not built |
| logic_setup | worst setup slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns |  |  |  | not built |
| logic_hold | worst hold slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns |  |  |  | not built |
| logic_route | routing and DRC violations of the routed control logic | <= 0 |  |  |  | not built |
| ea_gain | amplifier dc gain, loop at 1 mA load | >= 54 dB | 57.77 | 55.88 | 57.45 | met |
| ea_gain_light | amplifier dc gain, loop at 50 uA load | >= 54 dB | 57.67 | 56.41 | 53.53 | missed |
| ea_saturation | smallest VDS - VDSAT over the amplifier's devices at 1 mA load | >= 0 mV | 73.07 | 56.47 | 91.83 | met |
| ea_unity_slow | loop unity-gain frequency at 1 mA, slow corner | >= 0.7 MHz |  | 0.7719 |  | met |
| ea_unity_fast | loop unity-gain frequency at 1 mA, fast corner | <= 1.1 MHz |  |  | 0.8742 | met |
| pass_vgs | pass array VGS at 5 mA, VSB 1 V | <= 0.35 V | 0.1458 | 0.2283 | 0.05554 | met |
| pass_vgs_step | pass array VGS(5 mA) - VGS(0.5 mA), VSB 1 V | <= 110 mV | 97.88 | 92.4 | 107.2 | met |
| bias_current | reference current block, all VIN current | <= 8 uA | 6.087 | 5.086 | 7.606 | met |
| div_pole | divider's FB pole, at least 8 times the 1.1 MHz unity-gain frequency | >= 8.8 MHz | 73.47 | 1000 | 26.2 | met |
| boost_idle | largest booster current into or out of VG over line and load, in every mismatch sample | <= 100 nA | 0.006775 | 3.097e-05 | 0.3756 | met |
| boost_band_low | booster's lower dead-band edge at FB, where it first sources 100 nA | -15 to -10 mV | -7.751 | -7.691 | -8.111 | missed |
| boost_band_high | booster's upper dead-band edge at FB, where it first sinks 100 nA | 10 to 15 mV | 7.313 | 7.748 | 6.598 | missed |
| wake_idle_current | wake block's VIN current in regulation, booster idle | <= 2 uA | 1.32 | 0.9594 | 1.85 | met |
| clamp_release | EN rising to the VG clamp's release | <= 20 ns | 0.937 | 1.087 | 0.84 | met |

The ea bench runs the amplifier on the reference block and the divider cell, with the loop broken at FB. div_pole prints 1000 MHz where the
feed-forward capacitor gives the divider a phase lead instead of a lag. The crossings of temperature and supply
(`make crossings`) are run outside CI, and their misses are listed in `signoff/pending`.

## Use

```
make demo     # the whole circuit through sleep, wake, load and sleep at typical, plotted to build/cycle_tt.png
make test     # the measurement scripts' tests and the schematic scripts' check
```

Both install the Python packages of `requirements.txt` first. The project needs `signoff`, the project's sign-off
command, installed on the PATH, with ngspice, xschem, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`.
`.ci/run` installs the Python packages, builds the netlists and the layout, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending` and runs `make test`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then, every item that is not met or not built is listed in `signoff/pending`
with its reason.

| view | where |
|---|---|
| schematics of the leaf cells | `xschem/*.sch` (netlists by `make netlists` in `build/xschem`) |
| top-level netlist | `netlist/jaldo.spice`, and `netlist/jaldo_core.spice` for the placed core |
| layout of the core | `layout/jaldo_core.tcl`, built by `make layout` into `build/layout` |
| testbenches | `benches/*.sp` |
