jaldo datasheet
===============

jaldo is a capless low-dropout regulator on SKY130 that supplies a 1.000 V island from the 1.62-1.98 V rail. Its
pass device is an array of native NMOS transistors (nfet_03v3_nvt) working as a source follower, with its gate
driven from VIN by a single-stage error amplifier. The native device's threshold is near zero, so the gate needs no
charge pump, and the follower's output pole stays high enough that 100 pF of MIM on chip is the only output
capacitance. A wake block clamps the gate in sleep and pre-charges it on enable, so the output is back in
regulation within 2 us.

The amplifier, the wake block and the pass array are drawn, and every figure in this datasheet is from their
extracted netlists (capacitance only) with the reference, divider and output capacitor as schematics and estimated
wire loads between the blocks, unless a table says otherwise.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VIN
     - supply
     - 1.62-1.98 V rail, also the supply of every block
   * - VOUT
     - output
     - 1.000 V or 1.200 V, 50 uA to 5 mA, 100 pF on chip
   * - VREF
     - input
     - 0.5 V reference, up to 10 kOhm source resistance
   * - EN
     - input
     - CMOS level from VIN, high to regulate
   * - RANGE
     - input
     - CMOS level from VIN, low for 1.000 V and high for 1.200 V; changed only while EN is low
   * - TRIM4..TRIM0
     - input
     - CMOS levels from VIN, output trim in two's complement from -16 to +15, 0 untrimmed; changed only while EN
       is low
   * - VSS
     - ground
     -

Operation
---------

In regulation the amplifier compares FB, a tap of a res_high_po divider on VOUT, with VREF and drives VG. The tap is
set by RANGE and TRIM (see below), and at code 0 it is 1/2 of VOUT for 1.000 V and 5/12 for 1.200 V. The dominant
pole is at VG, and the second is at VOUT at gm of the pass array over 100 pF. The figures in this datasheet hold with
no capacitance on VOUT but the 100 pF on chip, because capacitance that the island adds lowers the second pole and
the phase margin with it. The divider cell also carries a 40 uA minimum load in either range, so the follower never
runs below 90 uA.

Sleep starts only after EN has stayed low for longer than a filter time, 183 ns at ff, -20 C and 1.98 V, where
its discharge device is strongest, and 466 ns at ss -20 C 1.62 V, so a low pulse on EN of up to 100 ns leaves VOUT
regulated. A rising EN acts at once.
When sleep starts, the bias, amplifier, booster, divider and minimum load are cut and VG is clamped to VSS. The native
array still conducts at VGS 0, so an unloaded VOUT is held by that current against the output's leakage and moves
only slowly. Sleep current is read over the last 100 us of a 1 ms transient, from VOUT at 0 V and at 1 V.

When EN rises, the clamp releases within about 11 ns and a pull-up charges VG while the bias starts. A native
replica of 20 pass fingers follows VG into a 1:1 resistor divider, and the pre-charge ends when the replica's source
reaches 2 x VREF, that is when VG reaches the level that would hold VOUT at 1.000 V at light load. The booster and
the amplifier settle the rest, so the wake is about as fast at 50 uA as at 1 mA, and VOUT peaks at 1.018 V at
most in either case at the three corners. The wake-up times are into a resistive load (1 kOhm for 1 mA, 20 kOhm for
50 uA and 1.2 kOhm for 1 mA in the 1.200 V range), from the sleep operating point. A load that draws its full
current while VOUT is still rising wakes more slowly.

A booster in the wake block helps the amplifier when FB leaves a dead band around VREF. A small native pair
compares FB with VREF, and mirror ratios set the band's edges, where the booster first conducts 100 nA, near
+-12 mV at FB. Beyond an edge the booster sources or sinks current at VG that grows with the error, to 4.8-14 uA
at 100 mV. A replica of one pass finger (gate VG, source VOUT) limits both outputs to about the replica's current,
so at light load the booster can neither pull VG far below its light-load level nor lift it far above. Inside the
band the booster is idle, so the amplifier alone sets VOUT and the phase margin.

Trim and output range
---------------------

RANGE selects the output level and TRIM4..TRIM0 a tap around it, 32 codes in two's complement from -16 to +15,
code 0 being the untrimmed tap and a positive code raising VOUT. Both are static inputs: they must be changed only
while EN is low, and the power sequencer loads them from its registers only then. The divider is one string of 125
identical res_high_po_0p35 units. Each range's taps lie on a sub-string of 31 units across a shunt of a few units of
the string, so a step is a fraction of a unit and every unit is the same device, which keeps the ratio of each code
over temperature. The selector is a tree of transmission gates that carries only the amplifier's gate current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - RANGE low (1.000 V)
     - RANGE high (1.200 V)
   * - Step (LSB), average over the 31 steps
     - 0.325% of VOUT
     - 0.330% of VOUT
   * - Largest step
     - 1.10 LSB
     - 1.10 LSB
   * - Span at code -16 and +15
     - -4.94% and +5.13%
     - -5.01% and +5.20%
   * - Largest move of a code between 27 C and -20 C or 85 C
     - 0.05 mV
     - 0.09 mV
   * - VOUT after a trim, worst over the corners
     - 2.8 mV
     - 6.7 mV (at ss -20 C, 1.62 V, 5 mA)

These are from the div bench and the trim bench (``signoff sim signoff/jaldo.toml div|trim``) on the design of
the run named under the electrical characteristics. The trim is found once, at 27 C, VIN 1.8 V and 1 mA, by stepping
the code until VOUT is nearest its level, and then holds over line, load and temperature. The trim bench does this
for 10 mismatch samples with VREF 3% low and 3% high (codes -11 to -8 and +7 to +11) and judges VOUT at VIN 1.62 and
1.98 V and at 50 uA and 5 mA. The span covers the reference's 3% and the untrimmed 3-sigma error.

The output for each code at tt is below, as the divider sets it with an ideal amplifier and VREF of 0.500 V (the
model bench's divider run). The amplifier's offset adds a fraction of a millivolt.

.. list-table::
   :header-rows: 1

   * - Code
     - VOUT, RANGE low
     - VOUT, RANGE high
     - Code
     - VOUT, RANGE low
     - VOUT, RANGE high
   * - -16
     - 0.9508
     - 1.1398
     - 0
     - 1.0002
     - 1.1999
   * - -15
     - 0.9537
     - 1.1434
     - 1
     - 1.0035
     - 1.2039
   * - -14
     - 0.9567
     - 1.1470
     - 2
     - 1.0068
     - 1.2079
   * - -13
     - 0.9597
     - 1.1506
     - 3
     - 1.0101
     - 1.2119
   * - -12
     - 0.9627
     - 1.1543
     - 4
     - 1.0134
     - 1.2160
   * - -11
     - 0.9657
     - 1.1579
     - 5
     - 1.0168
     - 1.2200
   * - -10
     - 0.9688
     - 1.1616
     - 6
     - 1.0201
     - 1.2242
   * - -9
     - 0.9718
     - 1.1653
     - 7
     - 1.0235
     - 1.2283
   * - -8
     - 0.9749
     - 1.1691
     - 8
     - 1.0269
     - 1.2324
   * - -7
     - 0.9780
     - 1.1729
     - 9
     - 1.0304
     - 1.2366
   * - -6
     - 0.9811
     - 1.1766
     - 10
     - 1.0338
     - 1.2409
   * - -5
     - 0.9842
     - 1.1805
     - 11
     - 1.0373
     - 1.2451
   * - -4
     - 0.9874
     - 1.1843
     - 12
     - 1.0408
     - 1.2494
   * - -3
     - 0.9906
     - 1.1882
     - 13
     - 1.0444
     - 1.2537
   * - -2
     - 0.9938
     - 1.1921
     - 14
     - 1.0479
     - 1.2580
   * - -1
     - 0.9970
     - 1.1960
     - 15
     - 1.0515
     - 1.2624

In the 1.200 V range the headroom at VIN 1.62 V falls from 0.62 V to 0.42 V, and at ss -20 C and 5 mA VG settles 0.16
V below VIN. The loop gain at 5 mA then falls to 19.5 dB and the rejection at 10 kHz to 21.3 dB, and a trimmed output
sits up to 6.7 mV low. At VIN 1.62 V the loop gain (19.5-30.5 dB) and the rejection at 10 kHz (21.3-31.7 dB) miss at
every process, at -20 C and at 85 C, and both are met at 1.98 V. The 1.200 V range meets every row from VIN 1.75 V at
ss -20 C. Its output, line drop, undershoot, wake and phase margin are met over the whole supply range at every
corner. Ground current is a row at tt only, and reaches 65.6 uA at ff 85 C 1.98 V in this range. The pre-charge ends
at the 1.000 V level in either range, and the loop and the booster carry VOUT the last 0.2 V.

Power sequencer
---------------

``rtl/jaldo_ctrl.sv`` sequences the island from the always-on domain, on the always-on 4 MHz clock. A request
(req) asserts EN. READY, the island's reset release and its isolation release follow exactly 10 clocks (2.5 us)
after EN rises, which covers the 2 us wake limit with two clocks to spare. When the request falls, READY drops and
the island's reset and isolation are asserted in the same clock, and EN falls one clock later. EN then stays low
for at least three clocks (750 ns), longer than the EN filter at every corner, so every low EN is a whole sleep
entry and every wake starts from sleep. A request that falls during the wake drops EN two to three clocks later,
and the island is not released. One that falls in the last two clocks of the wake is still seen high by the state
machine when the count ends, because it passes two synchroniser flops first. READY, island_rst_n and iso are then
released for one or two clocks before they are asserted again, and EN falls one clock after that. Every output
comes from a register, so none of them glitches.

RANGE and TRIM come from registers that load range_request and trim_request only while EN is low and stays low on
the next clock, so a code never changes in regulation and every wake starts on the code it regulates at. A request to
change them in regulation waits for the next sleep. Reset sets both to 0 (1.000 V, untrimmed).

The request is synchronised by two flops. The reset is asserted at once and released through a two-flop
synchroniser, so rst_n may be released at any time against the clock. A 4 MHz clock was chosen because the wake
count must resolve the 2 us wake: a 32 kHz clock would hold READY back by up to 30 us, 15% of a 200 us burst.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - always-on clock, 4 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - req
     - input
     - request for the island's supply, asynchronous
   * - en
     - output
     - to the regulator's EN
   * - ready
     - output
     - VOUT is in regulation
   * - island_rst_n
     - output
     - the island's reset, active low
   * - iso
     - output
     - the island's isolation, active high
   * - range_request, trim_request[4:0]
     - input
     - the output range and trim code wanted for the next wake, synchronous to clk
   * - range, trim[4:0]
     - output
     - to the regulator's RANGE and TRIM4..TRIM0, loaded only while EN is low

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - Time at 4 MHz
   * - req rising to EN rising
     - 2 to 3
     - 0.5 to 0.75 us
   * - EN rising to READY, island_rst_n and iso released
     - 10
     - 2.5 us
   * - req falling to READY low, island_rst_n and iso asserted
     - 2 to 3
     - 0.5 to 0.75 us
   * - READY low to EN falling
     - 1
     - 0.25 us
   * - EN low, least
     - 3
     - 0.75 us

Through the stock OpenROAD flow on sky130hd (``flow/run.sh``), the sequencer synthesises to 75 cells, 23 of them
flops, placed at 50% utilisation on a die of 45.6 x 45.6 um, and routes with no violation. With a 5% derate, its
worst setup slack over the slow and fast corners is 3.34 ns, set by the 5 ns bound on its outputs, and its worst hold
slack is 0.15 ns, in the CI run named below. Its testbench around the model (``tb/jaldo_ctrl_tb.sv``) runs with
each corner's model parameters, and a mixed-signal run in ngspice (``benches/cosim.sp``) drives the transistors' EN,
RANGE and TRIM from the sequencer in Icarus through a short request, a full burst with a load step, a release with the request back within the off time and a second
wake. VOUT stays within 0.49, 0.93 and 1.43 mV of its level (tt, ss, ff) while READY is high, outside 2 us after
each load edge, every low EN is a whole sleep entry, and READY comes 1.59 us or more after the transistors have
settled. Until the model's wake agrees with the transistors again, the testbench around the model runs only in the
project's own tests, on a parameter file of its own (see the end of this datasheet).

Electrical characteristics
--------------------------

Every figure in this section is from the ``.ci/run`` of commit f95edb4, run in a clean clone with an empty HOME on
2026-12-25 (32 min 16 s on 8 cores), whose ``signoff run`` gave SIGNOFF PASS for the drawn core and SIGNOFF OPEN for
the whole regulator, every miss being on the pending list (see the end of this datasheet). Min and max are
taken over the three corners of the specification (tt 27 C 1.8 V, ss -20 C 1.62 V with res and cap high, ff 85 C
1.98 V with res and cap low), and typical is tt. A row with one value holds at tt only. The table is printed by
``scripts/characteristics.py`` from that run's folder. Dropout and output noise come from the project's own benches
(``benches/dropout.sp``, ``benches/noise.sp``) and rows of the project's own. The noise is from .noise with every
resistor's noise included and the reference's 10 kOhm source made silent.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Output voltage, mean -3 sigma
     - VIN 1.62-1.98 V, 50 uA-5 mA, untrimmed, 30 mismatch samples
     - 0.9896
     - 0.9903
     - 0.9909
     - V
   * - Output voltage, mean +3 sigma
     - VIN 1.62-1.98 V, 50 uA-5 mA, untrimmed, 30 mismatch samples
     - 1.01
     - 1.01
     - 1.011
     - V
   * - Line regulation
     - VOUT at VIN 1.8 V less at 1.62 V, 5 mA
     - 0.4954
     - 0.546
     - 0.6351
     - mV
   * - Lowest VIN in regulation
     - VOUT within 1% of its value at VIN 1.8 V, 1 mA
     - 1.244
     - 1.262
     - 1.304
     - V
   * - Lowest VIN in regulation
     - VOUT within 1% of its value at VIN 1.8 V, 5 mA
     - 1.3
     - 1.322
     - 1.356
     - V
   * - Ground current
     - VIN current less load current, 50 uA
     -
     - 56.79
     -
     - uA
   * - Sleep current
     - EN low, no load, 85 C
     - 0.01019
     - 0.03097
     - 0.1652
     - uA
   * - Wake-up time
     - EN rising to VOUT within 1%, 1 mA as a 1 kOhm resistor
     - 0.5019
     - 0.5019
     - 0.7276
     - us
   * - Wake-up time
     - EN rising to VOUT within 1%, 50 uA as a 20 kOhm resistor
     - 0.4041
     - 0.4041
     - 0.8427
     - us
   * - Peak VOUT in wake-up
     - 1 mA as a 1 kOhm resistor
     - 1.005
     - 1.007
     - 1.007
     - V
   * - Peak VOUT in wake-up
     - 50 uA as a 20 kOhm resistor
     - 1.005
     - 1.011
     - 1.018
     - V
   * - Undershoot
     - load step 0.5 to 5 mA, 100 ns edge
     - 88.45
     - 93.62
     - 101.6
     - mV
   * - Ripple rejection
     - 10 kHz, 5 mA
     - 47.25
     - 51.44
     - 53.42
     - dB
   * - Ripple rejection
     - 1 MHz, 5 mA
     - 13.64
     - 13.71
     - 13.72
     - dB
   * - Phase margin
     - 50 uA and 5 mA, lowest
     - 64
     - 68.66
     - 73.62
     - deg
   * - Output noise
     - 10 Hz to 100 kHz, 1 mA, reference noise excluded
     - 37.63
     - 39.17
     - 40.97
     - uV rms
   * - Output noise
     - 10 Hz to 100 kHz, 5 mA, reference noise excluded
     - 37.59
     - 39.16
     - 40.97
     - uV rms
   * - VOUT error through an EN glitch
     - EN low for 30-100 ns, 1 mA and 5 mA
     - 3.581
     - 6.697
     - 10.47
     - mV
   * - Average VIN current, model
     - bursts of 200 us at 5 mA every 10 ms
     - 101
     - 101.2
     - 101.6
     - uA

Load transients outside the rows
--------------------------------

The cycle bench also shows edges that no row judges, because its error is taken 2 us after each fast edge. These
peaks were read from the cycle waveforms of the CI run named below (build/signoff/jaldo/spec/cycle).

.. list-table::
   :header-rows: 1

   * - Event (100 ns edges)
     - tt 27 C 1.8 V
     - ss -20 C 1.62 V
     - ff 85 C 1.98 V
   * - VOUT low after 0.5 to 5 mA
     - 0.908 V
     - 0.912 V
     - 0.902 V
   * - VOUT high after 5 to 0.5 mA
     - 1.097 V
     - 1.090 V
     - 1.106 V
   * - VOUT high after 5 mA to 50 uA
     - 1.145 V
     - 1.135 V
     - 1.160 V
   * - VOUT high in a wake at 50 uA
     - 1.014 V
     - 1.011 V
     - 1.013 V

A load that needs VOUT below 1.1 V at every moment must not drop from 5 mA to light load in 100 ns.

Real-number model
-----------------

``model/jaldo_model.sv`` is a real-number SystemVerilog model of the regulator for system simulation. Its ports
are ``en`` (logic), ``vin`` and ``iload`` (real inputs, V and A) and ``vout`` and ``iin`` (real outputs, V and A).
It is event-driven: it acts on EN edges and on changes of the load and the supply, and during a wake or a recovery
it schedules its own events, a quarter of a time constant apart, with one on the edge of the 1% band. Its
parameters are read at time zero from the file named by ``+params=FILE``, one name and value a line, and a missing
file, an unreadable line, a missing or repeated name or a value outside its physical range stops the simulation.

Its equations follow the circuit.

- Wake: the clamp releases, VG ramps to the pre-charge level at the pull-up's constant current and VOUT follows it,
  then the error settles as exp(-2 pi f_u t) from the later of the pre-charge's end and the bias's start. The
  booster is left out of the wake, because the divider's feed-forward capacitor holds FB near the dead band's edge
  after the pre-charge ramp.
- DC output: (VREF + offset) / ratio, less the follower's VGS change from the 1 mA point divided by 1 + T0, plus
  the supply gain times the change of VIN divided by 1 + T0, with T0 = A0 x ratio x a_f.
- Load step: VOUT moves by -a_f dVGS (1 + a_f Cgs / C_VG), where dVGS is the pass array's VGS change between the two
  currents. The step reaches VOUT at the follower's output time constant, C_out a_f (dVGS / d ln I) / I. The error
  recovers at ``S tanh(2 pi f_u |e| / S)``, where S = a_f I_EA,max / C_VG is the amplifier's slew, plus the booster's
  current a_f I_boost(e_FB) / C_VG once the FB error has been outside the dead band for the booster's delay. A high
  VOUT falls no faster than the load and the divider discharge C_out, since the follower cannot sink.
- Ripple rejection at 5 mA: ``|1 + T0 + j f/f_p| / |a_s + j (f/f_p) a_hf|``, where a_s is the open-loop gain from VIN
  to VOUT at low frequency and a_hf the floor it reaches above the loop's pole.
- Supply current: the sleep current in sleep; the load plus the ground current, interpolated in the log of the load
  between 50 uA and 5 mA, in regulation; C_out dVOUT/dt and the charge of C_VG added during a wake.

The parameters come from block runs at the same corner, made by ``scripts/model_bench.py`` (the ``model`` bench)
through the netlists that every other bench uses, with the amplifier, wake block and pass array extracted.

.. list-table::
   :header-rows: 1

   * - Block run (benches/model)
     - Circuit
     - Parameters
   * - pass.sp
     - pass array, source held at 1 V
     - VGS at 50 uA to 10 mA, Cgs
   * - cout.sp
     - output capacitor
     - C_out
   * - loop.sp
     - amplifier on its bias, pass array, divider, C_out, loop broken at FB
     - divider ratio and current, offset, A0, a_f, f_u, f_p, supply gains, C_VG, T0 and f_p at 5 mA
   * - slew.sp
     - amplifier with VG held at its 1 mA level, FB 100 mV off
     - I_EA,max
   * - bias.sp
     - reference loaded by the amplifier
     - bias start time
   * - wake.sp
     - wake block driving the amplifier, pass array, C_out, divider and 1 kOhm
     - clamp release, pre-charge time, VG and VOUT where the pre-charge ends
   * - boost.sp
     - wake block with VG held at its 1 mA level, FB swept and stepped
     - dead band, booster current at 20-100 mV, booster delay
   * - ground.sp, sleep.sp
     - whole regulator, transients
     - ground current at 50 uA and 5 mA, sleep current

The same command then runs the model (``model/jaldo_model_run.sv``) and a transistor wake at 1 mA on the same
netlist, and prints the model's wake error against the transistors as an absolute percentage. It also records the
average VIN current over 1000 bursts of 200 us at 5 mA in a 10 ms period, with sleep between. ``make
model-params`` copies each corner's parameter file into ``model/params``, where the sequencer's testbench reads them.

The model's figures beside the transistors' at each corner, from the same run. The transistors' wake and VOUT come
from the model bench's own transistor run, and undershoot and rejection from the step and psrr rows on the
extracted core. The model's DC output is anchored at the 1 mA point of the loop run, so at 1 mA the two agree by
construction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_27C_1v80: model / transistors
     - ss_m20C_1v62: model / transistors
     - ff_85C_1v98: model / transistors
   * - Wake-up time at 1 mA
     - us
     - 0.6569 / 0.5019
     - 1.129 / 0.7276
     - 0.3518 / 0.5375
   * - VOUT at 1 mA
     - V
     - 1 / 1
     - 0.9993 / 0.9993
     - 1.001 / 1.001
   * - Undershoot, 0.5 to 5 mA in 100 ns
     - mV
     - 94.58 / 93.62
     - 88.65 / 88.45
     - 103.1 / 101.6
   * - Ripple rejection at 10 kHz, 5 mA
     - dB
     - 48.27 / 51.44
     - 45.3 / 47.25
     - 49.46 / 53.42
   * - Ripple rejection at 1 MHz, 5 mA
     - dB
     - 15.2 / 13.71
     - 14.74 / 13.72
     - 15.22 / 13.64

Curves
------

The curves are made by ``make plots`` on the extracted core, at the three corners unless a title names one. They
come from ``signoff sim`` runs of the same benches as the sign-off rows, made on 2026-12-25 on the circuit of commit
f95edb4, and the burst current from the model bench at tt in the same run. The VOUT curves against load and VIN are
the dc bench without mismatch.

.. image:: plots/wake.png

.. image:: plots/step.png

.. image:: plots/regulation.png

.. image:: plots/rejection.png

.. image:: plots/loop.png

.. image:: plots/cycle_tt.png

.. image:: plots/burst.png

Sign-off rows
-------------

Every row of the specification and the project's own block budgets, from the same run, printed by
``scripts/results_table.py`` with ``--rst``. The netlist column says whether a row's bench holds the drawn cells
(``extracted``), only schematic cells, the model with the extracted cells (``model, extracted``) or the logic alone.
A row over a list of conditions shows the worst value at each corner, and a row with mismatch shows the range of its
3-sigma bounds or its worst sample.

.. list-table::
   :header-rows: 1

   * - row
     - condition
     - limit
     - tt 27 C 1.8 V
     - ss -20 C 1.62 V
     - ff 85 C 1.98 V
     - netlist
     - result
   * - vout_low
     - VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch
     - 0.97 to 1.03 V
     - 0.9903 to 1.009
     - 0.9896 to 1.008
     - 0.9909 to 1.009
     - extracted
     - met
   * - vout_high
     - VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch
     - 0.97 to 1.03 V
     - 0.9916 to 1.01
     - 0.9911 to 1.01
     - 0.9922 to 1.011
     - extracted
     - met
   * - line_drop
     - VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load
     - <= 10 mV
     - 0.546
     - 0.6351
     - 0.4954
     - extracted
     - met
   * - ground_current
     - ground current, VIN current less load current, 50 uA load
     - <= 60 uA
     - 56.79
     -
     -
     - extracted
     - met
   * - sleep_current
     - VIN current in sleep, no load, 85 C, from a transient
     - <= 2 uA
     - 0.03097
     - 0.01019
     - 0.1652
     - extracted
     - met
   * - undershoot
     - VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge
     - <= 120 mV
     - 93.62
     - 88.45
     - 101.6
     - extracted
     - met
   * - undershoot_stretch
     - VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge (stretch)
     - <= 90 mV
     - 93.62
     - 88.45
     - 101.6
     - extracted
     - stretch, missed
   * - wake_time
     - EN rising to VOUT within 1% of its final value for good, 1 mA load
     - <= 2 us
     - 0.5019
     - 0.7276
     - 0.5375
     - extracted
     - met
   * - wake_overshoot
     - highest VOUT during wake-up, 1 mA load
     - <= 1.1 V
     - 1.007
     - 1.005
     - 1.007
     - extracted
     - met
   * - psrr_10k
     - ripple rejection VIN to VOUT at 10 kHz, 5 mA load
     - >= 40 dB
     - 51.44
     - 47.25
     - 53.42
     - extracted
     - met
   * - psrr_1m
     - ripple rejection VIN to VOUT at 1 MHz, 5 mA load (stretch)
     - >= 20 dB
     - 13.71
     - 13.72
     - 13.64
     - extracted
     - stretch, missed
   * - function_typ
     - whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, typical corner
     - <= 30 mV
     - 23.77
     -
     -
     - extracted
     - met
   * - function_all
     - whole circuit, sleep-wake-load-sleep-wake cycle: worst \|VOUT - 1.000 V\| where it regulates, every corner
     - <= 30 mV
     - 23.77
     - 22.26
     - 25.46
     - extracted
     - met
   * - phase_margin
     - phase margin of the regulation loop, at 50 uA and at 5 mA
     - >= 45 deg
     - 68.66
     - 73.62
     - 64
     - extracted
     - met
   * - bias_start
     - reference current within 10% of its final value, from EN rising and from a VIN ramp with EN high
     - <= 1 us
     - 0.5099
     - 0.5603
     - 0.4584
     - schematic
     - met
   * - model_wake
     - wake-up time of the real-number model against the transistors, same corner
     - <= 15 %
     - 30.89
     - 55.18
     - 34.56
     - model, extracted
     - missed
   * - burst_current
     - model: average VIN current over 1000 bursts, 200 us at 5 mA in a 10 ms period (stretch; the load alone averages 100 uA)
     - <= 103 uA
     - 101.2
     - 101
     - 101.6
     - model, extracted
     - met
   * - logic_bench
     - failed checks of the self-checking bench of the control logic around the model
     - <= 0
     -
     -
     -
     -
     - no value
   * - logic_reset
     - outputs of the control logic that are unknown after reset, in Icarus
     - <= 0
     - 0
     -
     -
     - logic
     - met
   * - logic_setup
     - worst setup slack of the routed control logic, slow and fast corners, 5% derate
     - >= 0 ns
     - 3.341
     -
     -
     - logic
     - met
   * - logic_hold
     - worst hold slack of the routed control logic, slow and fast corners, 5% derate
     - >= 0 ns
     - 0.1485
     -
     -
     - logic
     - met
   * - logic_route
     - routing and DRC violations of the routed control logic
     - <= 0
     - 0
     -
     -
     - logic
     - met
   * - vout12_low
     - 1.200 V range: VOUT, lowest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean-3sigma of mismatch
     - 1.164 to 1.236 V
     - 1.188 to 1.207
     - 1.186 to 1.204
     - 1.189 to 1.209
     - extracted
     - met
   * - vout12_high
     - 1.200 V range: VOUT, highest over line 1.62-1.98 V and load 50 uA-5 mA, untrimmed, mean+3sigma of mismatch
     - 1.164 to 1.236 V
     - 1.191 to 1.211
     - 1.19 to 1.211
     - 1.191 to 1.212
     - extracted
     - met
   * - line_drop12
     - 1.200 V range: VOUT at VIN 1.8 V less VOUT at VIN 1.62 V, 5 mA load
     - <= 10 mV
     - 2.439
     - 4.088
     - 1.806
     - extracted
     - met
   * - ground_current12
     - 1.200 V range: ground current, VIN current less load current, 50 uA load
     - <= 60 uA
     - 57.19
     -
     -
     - extracted
     - met
   * - undershoot12
     - 1.200 V range: VOUT undershoot, load step 0.5 to 5 mA, 100 ns edge
     - <= 120 mV
     - 100.4
     - 95.07
     - 108.3
     - extracted
     - met
   * - wake12_time
     - 1.200 V range: EN rising to VOUT within 1% of its final value for good, 1 mA load
     - <= 2 us
     - 0.749
     - 1.114
     - 0.6368
     - extracted
     - met
   * - wake12_overshoot
     - 1.200 V range: highest VOUT during wake-up, 1 mA load
     - <= 1.32 V
     - 1.209
     - 1.204
     - 1.21
     - extracted
     - met
   * - psrr12_10k
     - 1.200 V range: ripple rejection VIN to VOUT at 10 kHz, 5 mA load
     - >= 40 dB
     - 46.29
     - 21.3
     - 50.96
     - extracted
     - missed
   * - phase_margin12
     - 1.200 V range: phase margin of the regulation loop, at 50 uA and at 5 mA
     - >= 45 deg
     - 69.85
     - 74.77
     - 65.25
     - extracted
     - met
   * - ea_gain
     - amplifier dc gain, loop at 1 mA load
     - >= 54 dB
     - 58.11
     - 55.87
     - 58.07
     - extracted
     - met
   * - ea_gain_light
     - amplifier dc gain, loop at 50 uA load
     - >= 54 dB
     - 58.05
     - 56.56
     - 55.54
     - extracted
     - met
   * - ea_saturation
     - smallest VDS - VDSAT over the amplifier's devices at 1 mA load
     - >= 0 mV
     - 61
     - 47.94
     - 74.95
     - extracted
     - met
   * - ea_saturation12
     - 1.200 V range: smallest VDS - VDSAT over the amplifier's devices, VIN 1.62 V, 5 mA load
     - >= 0 mV
     - 55.65
     - 27.73
     - 71.1
     - extracted
     - met
   * - loop_gain12
     - 1.200 V range: loop gain at 10 Hz, VIN 1.62 V, 5 mA load
     - >= 40 dB
     - 26.2
     - 19.52
     - 30.35
     - extracted
     - missed
   * - ea_unity_slow
     - loop unity-gain frequency at 1 mA, slow corner
     - >= 0.7 MHz
     -
     - 0.7285
     -
     - extracted
     - met
   * - ea_unity_fast
     - loop unity-gain frequency at 1 mA, fast corner
     - <= 1.1 MHz
     -
     -
     - 0.8866
     - extracted
     - met
   * - pass_vgs
     - pass array VGS at 5 mA, VSB 1 V
     - <= 0.35 V
     - 0.146
     - 0.2289
     - 0.05537
     - extracted
     - met
   * - pass_vgs_step
     - pass array VGS(5 mA) - VGS(0.5 mA), VSB 1 V
     - <= 110 mV
     - 97.8
     - 92.31
     - 107.1
     - extracted
     - met
   * - bias_current
     - reference current block, all VIN current
     - <= 8 uA
     - 6.087
     - 5.086
     - 7.606
     - schematic
     - met
   * - div_pole
     - divider's FB pole, at least 8 times the 1.1 MHz unity-gain frequency
     - >= 8.8 MHz
     - 38.47
     - 1000
     - 16.72
     - schematic
     - met
   * - boost_idle
     - largest booster current into or out of VG over line and load, in every mismatch sample
     - <= 100 nA
     - 0.01209
     - 0.01234
     - 0.1817
     - extracted
     - met
   * - boost_band_low
     - booster's lower dead-band edge at FB, where it first sources 100 nA
     - -15 to -10 mV
     - -11.53
     - -11.6
     - -11.89
     - extracted
     - met
   * - boost_band_high
     - booster's upper dead-band edge at FB, where it first sinks 100 nA
     - 10 to 15 mV
     - 12.95
     - 13.33
     - 12.43
     - extracted
     - met
   * - wake_idle_current
     - wake block's VIN current in regulation, booster idle
     - <= 2 uA
     - 1.367
     - 1.004
     - 1.897
     - extracted
     - met
   * - clamp_release
     - EN rising to the VG clamp's release
     - <= 20 ns
     - 6.164
     - 11.26
     - 4.232
     - extracted
     - met
   * - glitch_hold
     - worst \|VOUT - 1.000 V\| through EN low pulses of 30, 60 and 100 ns in regulation, 1 mA and 5 mA
     - <= 30 mV
     - 6.697
     - 3.581
     - 10.47
     - extracted
     - met
   * - glitch_sleep_vg
     - VG from 10 us after a 30 ns EN high pulse from sleep, no load: the clamp holds it
     - <= 20 mV
     - 0.7566
     - 0.6392
     - 0.9654
     - extracted
     - met
   * - glitch_sleep_current
     - VIN current from 10 us after a 30 ns EN high pulse from sleep, no load: back in sleep
     - <= 2 uA
     - 0.6545
     - 0.576
     - 0.9214
     - extracted
     - met
   * - wake_light_time
     - EN rising to VOUT within 1% of its final value for good, 50 uA load
     - <= 2 us
     - 0.4041
     - 0.8427
     - 0.6861
     - extracted
     - met
   * - wake_light_overshoot
     - highest VOUT during wake-up, 50 uA load
     - <= 1.1 V
     - 1.011
     - 1.018
     - 1.005
     - extracted
     - met
   * - dropout_1ma
     - lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 1 mA: below the lowest supply
     - <= 1.62 V
     - 1.262
     - 1.304
     - 1.244
     - extracted
     - met
   * - dropout_5ma
     - lowest VIN that keeps VOUT within 1% of its value at VIN 1.8 V, 5 mA: below the lowest supply
     - <= 1.62 V
     - 1.322
     - 1.356
     - 1.3
     - extracted
     - met
   * - output_noise
     - output noise 10 Hz to 100 kHz at 1 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT)
     - <= 100 uV
     - 39.17
     - 37.63
     - 40.97
     - extracted
     - met
   * - output_noise_heavy
     - output noise 10 Hz to 100 kHz at 5 mA, rms, reference noise excluded (printed for the datasheet; 100 uV is 0.01% of VOUT)
     - <= 100 uV
     - 39.16
     - 37.59
     - 40.97
     - extracted
     - met
   * - cosim_vout
     - sequencer in Icarus driving EN, RANGE and TRIM of the transistors: worst \|VOUT - level\| while READY is high, outside 2 us after a load edge
     - <= 30 mV
     - 0.494
     - 0.9331
     - 1.429
     - extracted
     - met
   * - cosim_sleep_entry
     - low EN pulses from the sequencer after which VG of the transistors never fell under 100 mV: sleep entries missed
     - <= 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - cosim_ready_margin
     - READY's delay after EN less the transistors' own settling to 1% of VOUT's value for good, least over the wakes
     - >= 0 us
     - 1.913
     - 1.587
     - 1.642
     - extracted
     - met
   * - model_wake12
     - wake-up time of the real-number model against the transistors in the 1.200 V range, 1 mA, same corner
     - <= 15 %
     - 7.097
     - 16.05
     - 31.22
     - model, extracted
     - missed
   * - burst_misses
     - model: bursts out of 1000 whose VOUT is not within 1% of the model's dc value at the burst's end
     - <= 0
     - 0
     - 0
     - 0
     - model, extracted
     - met
   * - trim_lsb
     - trim step, (V(+15) - V(-16)) / 31 over V(0), where V(code) = 0.5 V over the divider's ratio, 27 C
     - 0.3 to 0.35 %
     - 0.3248 to 0.3296
     - 0.3248 to 0.3295
     - 0.3248 to 0.3295
     - schematic
     - met
   * - trim_steps
     - the trim step farthest from one LSB over the 31 steps at 27 C, signed, so a step backwards is negative
     - 0.5 to 1.5 LSB
     - 1.102 to 1.104
     - 1.102 to 1.104
     - 1.102 to 1.104
     - schematic
     - met
   * - trim_span_low
     - V(-16) / V(0) - 1, 27 C
     - <= -4.5 %
     - -4.943
     - -4.943
     - -4.942
     - schematic
     - met
   * - trim_span_high
     - V(+15) / V(0) - 1, 27 C
     - >= 4.5 %
     - 5.126
     - 5.126
     - 5.126
     - schematic
     - met
   * - trim_drift
     - largest move of any code's V(code) from 27 C to -20 C or 85 C
     - <= 1 mV
     - 0.03824
     - 0.03463
     - 0.08828
     - schematic
     - met
   * - vout_trimmed
     - worst \|VOUT - level\| at VIN 1.62 and 1.98 V, 50 uA and 5 mA, both ranges, VREF 3% low and high, with the code found at 27 C, 1.8 V and 1 mA, in every mismatch sample
     - <= 5 mV
     - 4.567
     - 6.716
     - 3.425
     - model, extracted
     - missed

Layout
------

The regulation core is drawn by ``layout/jaldo_core.tcl`` in Magic with the kit's device generators, and
``make layout`` writes its cells and GDS into ``build/layout``. The amplifier sits above the left end of the wake
block and the pass array at the right, joined by straps for VG, FB, VREF, VOUT, VIN and VSS. Each cell has a
substrate guard ring on VSS, and n-wells tapped to VIN.

.. image:: plots/core_layout.png

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - jaldo_ea
     - 159 x 68 um
     - input pair in groups of five fingers, ABBA, with native dummies on VSS; cascodes ABBA in pairs; lvt mirror in
       two rows, ABBAB over BAABA; tail and its mirror diode in fingers of 2 um, interleaved 3:2 with dummies;
       Cc in four units
   * - jaldo_wake
     - 370 x 91 um
     - booster pair in single fingers, ABBA five times; its mirrors with dummies; comparator pair ABBA in pairs;
       sense divider as one serpentine placed twice
   * - jaldo_pass
     - 49 x 109 um
     - ten rows of 20 fingers in two columns, VG fed at both ends of every row, no dummies
   * - jaldo_core
     - 434 x 163 um, pins included
     - the three cells and their straps

Every native dummy has drain, source and gate on VSS on a diffusion of its own, because a native device conducts
at VGS 0.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - jaldo_bias
     - beta-multiplier current reference with start-up and power-down switches, IB_EA out
   * - jaldo_ea
     - native input pair, NMOS cascodes, lvt PMOS mirror load, tail at 1.5 times IB_EA, 5.0 pF of MIM
       compensation at VG
   * - jaldo_pass
     - 200 fingers of nfet_03v3_nvt, W 4000 um, L 0.6 um
   * - jaldo_div
     - one string of 125 res_high_po_0p35 units with two tapped windows and dummies, a transmission-gate selector
       on RANGE and TRIM with input buffers, cut-off switch, feed-forward MIM and a MIM switched in by RANGE,
       40 uA minimum load in two legs
   * - jaldo_wake
     - EN buffer with its glitch filter, VG clamp, VG pre-charge with its replica of 20 pass fingers, comparator and
       one-shot, VG booster with its dead band and its replica of a pass finger (this cell also takes VOUT)
   * - jaldo_cout
     - 100 pF of cap_mim_m3_1 from VOUT to VSS

What the sign-off leaves out
----------------------------

``signoff/core.toml`` ends in SIGNOFF PASS and ``signoff/jaldo.toml`` in SIGNOFF OPEN in the run named above. These
items are outside what it signs, and ``signoff/pending`` lists each with its figure:

- Two stretch rows are printed and missed: the undershoot of 90 mV (88.5-101.6 mV, met at ss only) and rejection of
  20 dB at 1 MHz (13.6-13.7 dB). Their attempts are in the design notes.
- The crossings of temperature, supply and passives are run outside CI by ``make crossings``. On the extracted core
  before the trimmed divider every locked row held there, while six of the project's own block budgets miss (the booster's dead-band edges, the loop's unity-gain
  frequency window, the reference's current and the pass array's VGS step). The mismatch sweep of VOUT and the sleep
  current were not run at the crossings.
- In the 1.200 V range at VIN 1.62 V the loop gain at 5 mA (19.5-30.5 dB against 40 dB), the rejection at 10 kHz
  (21.3-31.7 dB) and the trimmed output at ss (up to 6.7 mV against 5 mV) miss for want of headroom at VG. The range
  meets them from VIN 1.75 V.
- The real-number model's wake differs from the transistors' by 31-55% in the 1.000 V range and up to 31% in the
  1.200 V range, against 15%. Its parameter files for the sequencer's testbench are therefore not regenerated, and
  that testbench (logic_bench) and the two planted faults aimed at it wait for the model.

The model is compared with the transistors on its wake time only, which is the row. Its other figures are shown
beside the transistors' above and gate nothing. Ground current is a row at tt only and reaches 65.2 uA at ff 85 C
1.98 V. The output noise is from .noise on the operating point, so the booster and the sequencer's clock add none.
