# jaldo

jaldo is a capless low-dropout regulator IP on SKY130. It turns the 1.8 V rail into a 1.000 V island for the
baseband and packet memory of a duty-cycled radio, from 50 uA to 5 mA, with 100 pF of MIM as its only output
capacitance. It is back in regulation within 2 us of EN and draws at most 2 uA in sleep. The pass device is a
native NMOS source follower (nfet_03v3_nvt) driven from VIN, so its gate needs no charge pump. A RANGE pin selects
1.200 V instead, and a 5-bit trim moves the output in steps of about 0.33%.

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
                                       │ trimmed  │              │ 100 pF MIM │
                                       │ tap, min │              └──────┬─────┘
                                       └────┬─────┘                     │
            VSS ────────────────────────────┴───────────────────────────┘
```

| port | direction | function |
|---|---|---|
| VIN | supply | 1.62-1.98 V rail |
| VOUT | output | 1.000 V island (1.200 V with RANGE high), 50 uA to 5 mA |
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

Every figure below is from the `.ci/run` of commit f95edb4, run in a clean clone with an empty HOME and the system
Python first on PATH on 2026-12-25 (32 min 16 s on 8 cores, which crossing runs outside CI shared), at the three
corners of the specification. Its `signoff run signoff/core.toml` (DRC, LVS and the core's own row) gave SIGNOFF
PASS, and its `signoff run signoff/jaldo.toml` gave SIGNOFF OPEN, every miss being on the pending list; 171 tests
passed. `make results` prints the table (scripts/results_table.py) from that run's
build/signoff/jaldo/spec/values.csv. The netlist column says where a row's figure comes from: `extracted` rows ran
on the extracted layout of the amplifier, wake block and pass array, with the reference, divider and output
capacitor as schematics, `schematic` rows ran on schematic cells alone, `model, extracted` rows ran the real-number
model against the extracted circuit, and `logic` rows judge the power sequencer alone. A row over a list of
conditions shows the worst value at each corner, and a row with mismatch shows the range of its 3-sigma bounds or its
worst sample. Rows named with 12 are the 1.200 V range, and rows from ea_gain down are the project's own block
budgets and datasheet figures.

The misses are listed in `signoff/pending` with their reasons. In the 1.200 V range at VIN 1.62 V the loop gain, the
rejection at 10 kHz (21.3-31.7 dB) and the trimmed output at ss miss for want of headroom at VG, and the range meets
every row from VIN 1.75 V. The real-number model's wake misses its agreement with the transistors on the present
divider, so its parameter files for the sequencer's testbench are not regenerated and logic_bench gives no value. Two
stretch rows are missed and printed.

| row | condition | limit | tt 27 C 1.8 V | ss -20 C 1.62 V | ff 85 C 1.98 V | netlist | result |
|---|---|---|---|---|---|---|---|
| vout_low | VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch | 0.97 to 1.03 V | 0.9903 to 1.009 | 0.9896 to 1.008 | 0.9909 to 1.009 | extracted | met |
| vout_high | VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch | 0.97 to 1.03 V | 0.9916 to 1.01 | 0.9911 to 1.01 | 0.9922 to 1.011 | extracted | met |
| line_drop | VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load | <= 10 mV | 0.546 | 0.6351 | 0.4954 | extracted | met |
| ground_current | ground current, VIN current less load current, 50 uA load | <= 60 uA | 56.79 |  |  | extracted | met |
| sleep_current | VIN current in sleep, no load, 85 C, from a transient | <= 2 uA | 0.03097 | 0.01019 | 0.1652 | extracted | met |
| undershoot | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge | <= 120 mV | 93.62 | 88.45 | 101.6 | extracted | met |
| undershoot_stretch | VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge (stretch) | <= 90 mV | 93.62 | 88.45 | 101.6 | extracted | stretch, missed |
| wake_time | EN rising to VOUT within 1% of its final value for good, 1 mA load | <= 2 us | 0.5019 | 0.7276 | 0.5375 | extracted | met |
| wake_overshoot | highest VOUT during wake-up, 1 mA load | <= 1.1 V | 1.007 | 1.005 | 1.007 | extracted | met |
| psrr_10k | ripple rejection VIN to VOUT at 10 kHz, 5 mA load | >= 40 dB | 51.44 | 47.25 | 53.42 | extracted | met |
| psrr_1m | ripple rejection VIN to VOUT at 1 MHz, 5 mA load (stretch) | >= 20 dB | 13.71 | 13.72 | 13.64 | extracted | stretch, missed |
| function_typ | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, typical corner | <= 30 mV | 23.77 |  |  | extracted | met |
| function_all | whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, every corner | <= 30 mV | 23.77 | 22.26 | 25.46 | extracted | met |
| phase_margin | phase margin of the regulation loop, at 50 uA and at 5 mA | >= 45 deg | 68.66 | 73.62 | 64 | extracted | met |
| bias_start | reference current within 10% of its final value, from EN rising and from a VIN ramp with EN high | <= 1 us | 0.5099 | 0.5603 | 0.4584 | schematic | met |
| model_wake | wake-up time of the real-number model against the transistors, same corner | <= 15 % | 30.89 | 55.18 | 34.56 | model, extracted | missed |
| burst_current | model: average VIN current over 1000 bursts, 200 us at 5 mA in a 10 ms period (stretch; the load alone averages 100 uA) | <= 103 uA | 101.2 | 101 | 101.6 | model, extracted | met |
| logic_bench | failed checks of the self-checking bench of the control logic around the model | <= 0 |  |  |  |  | no value |
| logic_reset | outputs of the control logic that are unknown after reset, in Icarus | <= 0 | 0 |  |  | logic | met |
| logic_setup | worst setup slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns | 3.341 |  |  | logic | met |
| logic_hold | worst hold slack of the routed control logic, slow and fast corners, 5% derate | >= 0 ns | 0.1485 |  |  | logic | met |
| logic_route | routing and DRC violations of the routed control logic | <= 0 | 0 |  |  | logic | met |
| vout12_low | 1.200 V range: VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch | 1.164 to 1.236 V | 1.188 to 1.207 | 1.186 to 1.204 | 1.189 to 1.209 | extracted | met |
| vout12_high | 1.200 V range: VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch | 1.164 to 1.236 V | 1.191 to 1.211 | 1.19 to 1.211 | 1.191 to 1.212 | extracted | met |
| line_drop12 | 1.200 V range: VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load | <= 10 mV | 2.439 | 4.088 | 1.806 | extracted | met |
| ground_current12 | 1.200 V range: ground current, VIN current less load current, 50 uA load | <= 60 uA | 57.19 |  |  | extracted | met |
| undershoot12 | 1.200 V range: VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge | <= 120 mV | 100.4 | 95.07 | 108.3 | extracted | met |
| wake12_time | 1.200 V range: EN rising to VOUT within 1% of its final value for good, 1 mA load | <= 2 us | 0.749 | 1.114 | 0.6368 | extracted | met |
| wake12_overshoot | 1.200 V range: highest VOUT during wake-up, 1 mA load | <= 1.32 V | 1.209 | 1.204 | 1.21 | extracted | met |
| psrr12_10k | 1.200 V range: ripple rejection VIN to VOUT at 10 kHz, 5 mA load | >= 40 dB | 46.29 | 21.3 | 50.96 | extracted | missed |
| phase_margin12 | 1.200 V range: phase margin of the regulation loop, at 50 uA and at 5 mA | >= 45 deg | 69.85 | 74.77 | 65.25 | extracted | met |
| ea_gain | amplifier dc gain, loop at 1 mA load | >= 54 dB | 58.11 | 55.87 | 58.07 | extracted | met |
| ea_gain_light | amplifier dc gain, loop at 50 uA load | >= 54 dB | 58.05 | 56.56 | 55.54 | extracted | met |
| ea_saturation | smallest VDS - VDSAT over the amplifier's devices at 1 mA load | >= 0 mV | 61 | 47.94 | 74.95 | extracted | met |
| ea_saturation12 | 1.200 V range: smallest VDS - VDSAT over the amplifier's devices, VIN 1.62 V, 5 mA load | >= 0 mV | 55.65 | 27.73 | 71.1 | extracted | met |
| loop_gain12 | 1.200 V range: loop gain at 10 Hz, VIN 1.62 V, 5 mA load | >= 40 dB | 26.2 | 19.52 | 30.35 | extracted | missed |
| ea_unity_slow | loop unity-gain frequency at 1 mA, slow corner | >= 0.7 MHz |  | 0.7285 |  | extracted | met |
| ea_unity_fast | loop unity-gain frequency at 1 mA, fast corner | <= 1.1 MHz |  |  | 0.8866 | extracted | met |
| pass_vgs | pass array VGS at 5 mA, VSB 1 V | <= 0.35 V | 0.146 | 0.2289 | 0.05537 | extracted | met |
| pass_vgs_step | pass array VGS(5 mA) - VGS(0.5 mA), VSB 1 V | <= 110 mV | 97.8 | 92.31 | 107.1 | extracted | met |
| bias_current | reference current block, all VIN current | <= 8 uA | 6.087 | 5.086 | 7.606 | schematic | met |
| div_pole | divider's FB pole, at least 8 times the 1.1 MHz unity-gain frequency | >= 8.8 MHz | 38.47 | 1000 | 16.72 | schematic | met |
| boost_idle | largest booster current into or out of VG over line and load, in every mismatch sample | <= 100 nA | 0.01209 | 0.01234 | 0.1817 | extracted | met |
| boost_band_low | booster's lower dead-band edge at FB, where it first sources 100 nA | -15 to -10 mV | -11.53 | -11.6 | -11.89 | extracted | met |
| boost_band_high | booster's upper dead-band edge at FB, where it first sinks 100 nA | 10 to 15 mV | 12.95 | 13.33 | 12.43 | extracted | met |
| wake_idle_current | wake block's VIN current in regulation, booster idle | <= 2 uA | 1.367 | 1.004 | 1.897 | extracted | met |
| clamp_release | EN rising to the VG clamp's release | <= 20 ns | 6.164 | 11.26 | 4.232 | extracted | met |
| glitch_hold | worst \|VOUT - 1.000 V\| through EN low pulses of 30, 60 and 100 ns in regulation, 1 mA and 5 mA | <= 30 mV | 6.697 | 3.581 | 10.47 | extracted | met |
| glitch_sleep_vg | VG from 10 us after a 30 ns EN high pulse from sleep, no load: the clamp holds it | <= 20 mV | 0.7566 | 0.6392 | 0.9654 | extracted | met |
| glitch_sleep_current | VIN current from 10 us after a 30 ns EN high pulse from sleep, no load: back in sleep | <= 2 uA | 0.6545 | 0.576 | 0.9214 | extracted | met |
| wake_light_time | EN rising to VOUT within 1% of its final value for good, 50 uA load | <= 2 us | 0.4041 | 0.8427 | 0.6861 | extracted | met |
| wake_light_overshoot | highest VOUT during wake-up, 50 uA load | <= 1.1 V | 1.011 | 1.018 | 1.005 | extracted | met |
| dropout_1ma | lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 1 mA: below the lowest supply | <= 1.62 V | 1.262 | 1.304 | 1.244 | extracted | met |
| dropout_5ma | lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 5 mA: below the lowest supply | <= 1.62 V | 1.322 | 1.356 | 1.3 | extracted | met |
| output_noise | output noise 10 Hz to 100 kHz at 1 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT) | <= 100 uV | 39.17 | 37.63 | 40.97 | extracted | met |
| output_noise_heavy | output noise 10 Hz to 100 kHz at 5 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT) | <= 100 uV | 39.16 | 37.59 | 40.97 | extracted | met |
| cosim_vout | sequencer in Icarus driving EN, RANGE and TRIM of the transistors: worst \|VOUT - level\| while READY is high, outside 2 us after a load edge | <= 30 mV | 0.494 | 0.9331 | 1.429 | extracted | met |
| cosim_sleep_entry | low EN pulses from the sequencer after which VG of the transistors never fell under 100 mV: sleep entries missed | <= 0 | 0 | 0 | 0 | extracted | met |
| cosim_ready_margin | READY's delay after EN less the transistors' own settling to 1% of VOUT's value for good, least over the wakes | >= 0 us | 1.913 | 1.587 | 1.642 | extracted | met |
| model_wake12 | wake-up time of the real-number model against the transistors in the 1.200 V range, 1 mA, same corner | <= 15 % | 7.097 | 16.05 | 31.22 | model, extracted | missed |
| burst_misses | model: bursts out of 1000 whose VOUT is not within 1% of the model's dc value at the burst's end | <= 0 | 0 | 0 | 0 | model, extracted | met |
| trim_lsb | trim step, (V(+15) - V(-16)) / 31 over V(0), where V(code) = 0.5 V over the divider's ratio, 27 C | 0.3 to 0.35 % | 0.3248 to 0.3296 | 0.3248 to 0.3295 | 0.3248 to 0.3295 | schematic | met |
| trim_steps | the trim step farthest from one LSB over the 31 steps at 27 C, signed, so a step backwards is negative | 0.5 to 1.5 LSB | 1.102 to 1.104 | 1.102 to 1.104 | 1.102 to 1.104 | schematic | met |
| trim_span_low | V(-16) / V(0) - 1, 27 C | <= -4.5 % | -4.943 | -4.943 | -4.942 | schematic | met |
| trim_span_high | V(+15) / V(0) - 1, 27 C | >= 4.5 % | 5.126 | 5.126 | 5.126 | schematic | met |
| trim_drift | largest move of any code's V(code) from 27 C to -20 C or 85 C | <= 1 mV | 0.03824 | 0.03463 | 0.08828 | schematic | met |
| vout_trimmed | worst \|VOUT - level\| at VIN 1.62 and 1.98 V, 50 uA and 5 mA, both ranges, VREF 3% low and high, with the code found at 27 C, 1.8 V and 1 mA, in every mismatch sample | <= 5 mV | 4.567 | 6.716 | 3.425 | model, extracted | missed |

The ea bench runs the amplifier on the reference block and the divider cell, with the loop broken at FB. div_pole
prints 1000 MHz where the feed-forward capacitor gives the divider a phase lead instead of a lag. The glitch rows hold
EN low for 30, 60 and 100 ns in regulation and high for 30 ns from sleep, and the wake_light rows repeat the wake at
50 uA. The wake rows start from the sleep operating point and load VOUT with a resistor that draws the row's current
at the range's level: 1 kOhm for 1 mA, 20 kOhm for 50 uA and 1.2 kOhm for the 1 mA of the 1.200 V range. A load that
draws its full current while VOUT is still rising wakes more slowly. The model rows compare the real-number model,
with its parameters from block runs at the same corner, against a transistor wake; the logic rows run the sequencer's
testbench around the model, its reset test in Icarus and the stock OpenROAD flow, and cosim_vout runs the sequencer in
Icarus against the transistors.

## Use

```
make demo     # the whole circuit through sleep, wake, load and sleep at typical, plotted to build/cycle_tt.png
make test     # the measurement scripts' tests and the schematic scripts' check
```

Both install the Python packages of `requirements.txt` into a virtual environment under `build/venv` first, so they also
work where the system Python refuses `pip install`. The project needs `signoff`, the project's sign-off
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
