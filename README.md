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
testbenches are ngspice decks in `benches/`. The datasheet is `doc/datasheet.rst`, the review of the plan is
`doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.rst`.

## Results

RESULTS_TABLE

## Use

```
make demo     # the whole circuit through sleep, wake, load and sleep at typical, plotted to build/cycle_tt.png
make test     # the measurement scripts' tests and the schematic scripts' check
```

The project needs `signoff`, the project's sign-off command, installed on the PATH, with ngspice, xschem and the
SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages, builds the netlists, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`. Only a run
whose last line is SIGNOFF PASS is signed off. Until then, every item that is not met or not built is listed in
`signoff/pending` with its reason.
