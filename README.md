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
| RANGE | input | output level: low 1.000 V, high 1.200 V; CMOS from VIN, changed only while EN is low |
| TRIM4..TRIM0 | input | output trim, two's complement from -16 to +15 steps of about 0.33%, 0 untrimmed; CMOS from VIN, changed only while EN is low |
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

Every figure below is from the `.ci/run` of commit 6c7d8ee, run in a clean clone with an empty HOME on 2026-12-25
(12 min 22 s on 8 cores), at the three corners of the specification. Its `signoff run signoff/jaldo.toml` and its
`signoff run signoff/core.toml` (DRC, LVS and the core's own row) both gave SIGNOFF PASS. `make results` prints the
table (scripts/results_table.py) from that run's build/signoff/jaldo/spec/values.csv. The netlist column says where
a row's figure comes from: `extracted` rows ran on the extracted layout of the amplifier, wake block and pass array,
with the reference, divider and output capacitor as schematics, `schematic` rows ran on schematic cells alone,
`model, extracted` rows ran the real-number model against the extracted circuit, and `logic` rows judge the power
sequencer alone. A row over a list of conditions shows the worst value at each corner, and a row with mismatch shows
the range of its 3-sigma bounds or its worst sample. Rows from ea_gain down are the project's own block budgets and
datasheet figures. Two stretch rows are missed and printed. They, the project's own budget rows that miss at the
crossings of temperature, supply and passives (run outside CI by `make crossings`), and the later trimmed divider
are listed in `signoff/pending`.

| row | condition | limit | tt 27 C 1.8 V | ss -20 C 1.62 V | ff 85 C 1.98 V | netlist | result |
|---|---|---|---|---|---|---|---|
| vout_low | VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch | 0.97 to 1.03 V | 0.992 to 1.006 | 0.9913 to 1.006 | 0.9925 to 1.007 | extracted | met |
| vout_high | VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch | 0.97 to 1.03 V | 0.9934 to 1.008 | 0.9929 to 1.007 | 0.9939 to 1.008 | extracted | met |
| line_drop | VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load | <= 10 mV | 0.5561 | 0.6454 | 0.5051 | extracted | met |
| ground_current | ground current, VIN current less load current, 50 uA load | <= 60 uA | 56.76 |  |  | extracted | met |
| sleep_current | VIN current in sleep, no load, 85 C, from a transient | <= 2 uA | 0.0305 | 0.009732 | 0.1647 | extracted | met |
| undershoot | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge | <= 120 mV | 91.87 | 87.15 | 99.23 | extracted | met |
| undershoot_stretch | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge (stretch) | <= 90 mV | 91.87 | 87.15 | 99.23 | extracted | stretch, missed |
| wake_time | EN rising to VOUT within 1% of its final value for good, 1 mA load | <= 2 us | 0.5449 | 0.8675 | 0.4316 | extracted | met |
| wake_overshoot | highest VOUT during wake-up, 1 mA load | <= 1.1 V | 1.004 | 0.9995 | 1.011 | extracted | met |
| psrr_10k | ripple rejection VIN to VOUT at 10 kHz, 5 mA load | >= 40 dB | 48.73 | 45.56 | 50.29 | extracted | met |
| psrr_1m | ripple rejection VIN to VOUT at 1 MHz, 5 mA load (stretch) | >= 20 dB | 15.2 | 15.02 | 15.22 | extracted | stretch, missed |
| function_typ | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, typical corner | <= 30 mV | 22.83 |  |  | extracted | met |
| function_all | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, every corner | <= 30 mV | 22.83 | 21.39 | 24.43 | extracted | met |
| phase_margin | phase margin of the regulation loop, at 50 uA and at 5 mA | >= 45 deg | 72.34 | 77.07 | 67.87 | extracted | met |
| bias_start | reference current within 10% of its final value, from EN rising and from a VIN ramp with EN high | <= 1 us | 0.5099 | 0.5603 | 0.4584 | schematic | met |
| model_wake | wake-up time of the real-number model against the transistors, same corner | <= 15 % | 4.693 | 3.84 | 2.903 | model, extracted | met |
| burst_current | model: average VIN current over 1000 bursts, 200 us at 5 mA in a 10 ms period (stretch; the load alone averages 100 uA) | <= 103 uA | 101.5 | 101.1 | 101.8 | model, extracted | met |
| logic_bench | failed checks of the self-checking bench of the control logic around the model | <= 0 | 0 |  |  | logic | met |
| logic_reset | outputs of the control logic that are unknown after reset, in Icarus | <= 0 | 0 |  |  | logic | met |
| logic_setup | worst setup slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns | 3.284 |  |  | logic | met |
| logic_hold | worst hold slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns | 0.1609 |  |  | logic | met |
| logic_route | routing and DRC violations of the routed control logic | <= 0 | 0 |  |  | logic | met |
| ea_gain | amplifier dc gain, loop at 1 mA load | >= 54 dB | 58.11 | 55.87 | 58.07 | extracted | met |
| ea_gain_light | amplifier dc gain, loop at 50 uA load | >= 54 dB | 58.05 | 56.56 | 55.51 | extracted | met |
| ea_saturation | smallest VDS - VDSAT over the amplifier's devices at 1 mA load | >= 0 mV | 61 | 47.94 | 74.95 | extracted | met |
| ea_unity_slow | loop unity-gain frequency at 1 mA, slow corner | >= 0.7 MHz |  | 0.7196 |  | extracted | met |
| ea_unity_fast | loop unity-gain frequency at 1 mA, fast corner | <= 1.1 MHz |  |  | 0.8902 | extracted | met |
| pass_vgs | pass array VGS at 5 mA, VSB 1 V | <= 0.35 V | 0.146 | 0.2289 | 0.05537 | extracted | met |
| pass_vgs_step | pass array VGS(5 mA) - VGS(0.5 mA), VSB 1 V | <= 110 mV | 97.8 | 92.31 | 107.1 | extracted | met |
| bias_current | reference current block, all VIN current | <= 8 uA | 6.087 | 5.086 | 7.606 | schematic | met |
| div_pole | divider's FB pole, at least 8 times the 1.1 MHz unity-gain frequency | >= 8.8 MHz | 73.47 | 1000 | 26.2 | schematic | met |
| boost_idle | largest booster current into or out of VG over line and load, in every mismatch sample | <= 100 nA | 0.01212 | 0.01232 | 0.1817 | extracted | met |
| boost_band_low | booster's lower dead-band edge at FB, where it first sources 100 nA | -15 to -10 mV | -11.53 | -11.6 | -11.89 | extracted | met |
| boost_band_high | booster's upper dead-band edge at FB, where it first sinks 100 nA | 10 to 15 mV | 12.95 | 13.33 | 12.43 | extracted | met |
| wake_idle_current | wake block's VIN current in regulation, booster idle | <= 2 uA | 1.367 | 1.004 | 1.897 | extracted | met |
| clamp_release | EN rising to the VG clamp's release | <= 20 ns | 6.164 | 11.26 | 4.232 | extracted | met |
| glitch_hold | worst \|VOUT - 1.000 V\| through EN low pulses of 30, 60 and 100 ns in regulation, 1 mA and 5 mA | <= 30 mV | 6.089 | 3.667 | 9.123 | extracted | met |
| glitch_sleep_vg | VG from 10 us after a 30 ns EN high pulse from sleep, no load: the clamp holds it | <= 20 mV | 0.7563 | 0.6384 | 0.9636 | extracted | met |
| glitch_sleep_current | VIN current from 10 us after a 30 ns EN high pulse from sleep, no load: back in sleep | <= 2 uA | 0.6571 | 0.5747 | 0.9211 | extracted | met |
| wake_light_time | EN rising to VOUT within 1% of its final value for good, 50 uA load | <= 2 us | 0.2838 | 0.6194 | 0.3791 | extracted | met |
| wake_light_overshoot | highest VOUT during wake-up, 50 uA load | <= 1.1 V | 1.01 | 1.011 | 1.01 | extracted | met |
| dropout_1ma | lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 1 mA: below the lowest supply | <= 1.62 V | 1.261 | 1.304 | 1.244 | extracted | met |
| dropout_5ma | lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 5 mA: below the lowest supply | <= 1.62 V | 1.322 | 1.355 | 1.299 | extracted | met |
| output_noise | output noise 10 Hz to 100 kHz at 1 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT) | <= 100 uV | 33.33 | 31.84 | 34.81 | extracted | met |
| output_noise_heavy | output noise 10 Hz to 100 kHz at 5 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT) | <= 100 uV | 33.32 | 31.81 | 34.81 | extracted | met |
| cosim_vout | sequencer in Icarus driving EN of the transistors: worst \|VOUT - 1.000 V\| while READY is high, outside 2 us after a load edge | <= 30 mV | 0.1655 |  |  | extracted | met |

The ea bench runs the amplifier on the reference block and the divider cell, with the loop broken at FB. div_pole
prints 1000 MHz where the feed-forward capacitor gives the divider a phase lead instead of a lag. The glitch rows
hold EN low for 30, 60 and 100 ns in regulation and high for 30 ns from sleep, and the wake_light rows repeat the
wake at 50 uA. The model rows compare the real-number model, with its parameters from block runs at the same
corner, against a transistor wake; the logic rows run the sequencer's testbench around the model, its reset test in
Icarus and the stock OpenROAD flow, and cosim_vout runs the sequencer in Icarus against the transistors.

## Use

```
make demo     # the whole circuit through sleep, wake, load and sleep at typical, plotted to build/cycle_tt.png
make test     # the measurement scripts' tests and the schematic scripts' check
```

Both install the Python packages of `requirements.txt` first. The project needs `signoff`, the project's sign-off
command, installed on the PATH, with ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, the OpenROAD flow
scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages, builds the
netlists, the layout and the sequencer for the mixed-signal run, runs `signoff run` on every configuration in
`signoff/`, prints `signoff/pending` and runs `make test`. Only a run whose last line is SIGNOFF PASS is signed off.
Until then, every item that is not met or not built is listed in `signoff/pending` with its reason.

| view | where |
|---|---|
| schematics of the leaf cells | `xschem/*.sch` (netlists by `make netlists` in `build/xschem`) |
| top-level netlist | `netlist/jaldo.spice`, and `netlist/jaldo_core.spice` for the placed core |
| layout of the core | `layout/jaldo_core.tcl`, built by `make layout` into `build/layout` |
| testbenches | `benches/*.sp`, and `benches/model/*.sp` for the model's parameters |
| real-number model | `model/jaldo_model.sv`, its parameters made by `scripts/model_bench.py` at each corner |
| power sequencer | `rtl/jaldo_ctrl.sv`, its testbenches in `tb/` |
| sequencer's layout | `flow/run.sh`, the stock OpenROAD flow on sky130hd, into `build/flow` |
| datasheet, review, design notes | `doc/datasheet.rst`, `doc/design_review.rst`, `doc/design_notes.rst` |
