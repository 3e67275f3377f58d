Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked
concrete cases through it by reading the plan and the kit's model cards. A second review of the plan added cases S1
and S2. Changes to the architecture made while building, R1 to R6, were worked through the same way. Cases G1 to G7
come from a review of the first circuit, run on its own netlists at the three corners, and of the revised plan
for the EN filter, the tracking pre-charge and the layout of the core. Cases L1 to L5 come from working the power
sequencer's sequences and the model's wake through the first cut of each, in its testbench and against the
transistors. Cases H1 to H14 come from a review of the drawn core, the model and the sequencer at the three corners
as built, and of the plan for the trim, the 1.200 V range, the sleep header and the drawing of the whole IP, with
short schematic runs of the reviewer's own.
Each finding below was fixed in the plan or the design, or is marked as open with the work that closes it. The last
column names the bench or test that shows the fix, or the one that will once its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss -20 C and 1.62 V a 1.8 V NMOS input pair needs 0.50-0.63 V of VGS with VREF at 0.5 V, so its tail
       node reaches 0 V, and a standard PMOS mirror leaves its diode node at 0.40 V. The amplifier starves.
     - high
     - Native input pair (nfet_03v3_nvt, VGS 0.10-0.18 V) and an lvt PMOS mirror.
     - ``ea`` bench at ss -20 C 1.62 V and ff 85 C 1.98 V: tail VDS and each device's saturation margin.
   * - F2
     - With a mirror load and a tail to ground, VG follows VIN with a gain of one. Cc rolls off the loop gain and
       that coupling at the same pole, so rejection is 1 + T0, only 32 dB with 38 dB of amplifier gain.
     - high
     - A0 of at least 54 dB at every corner (NMOS cascodes, long-L PMOS load), with the budget written as 1 + T0.
     - ``ea`` bench prints A0 and the VIN-to-VG gain; ``psrr`` at every corner.
   * - F3
     - At ss -20 C, 1.62 V and 5 mA the systematic offset 2(VG - VX)/A0 is 22.5 mV at 38 dB of gain. With
       9.5 mV of mismatch VOUT falls to 0.968 V.
     - high
     - The gain of F2, and the term carried in the error budget at 2.5 mV or less.
     - ``dc`` bench over line and load with 30 mismatch samples a corner, and its VG and VOUT print.
   * - F4
     - At ff 85 C the native follower works in moderate inversion, so a frozen gate loses 108-142 mV for a
       0.5 to 5 mA step. Cgs pulls VG down further, and a large Cc slows the loop.
     - high
     - Cc sized from f_u alone, the pass width taken from the kit's ID-VGS at VSB 1 V, and an error-driven VG
       booster whose tail is a res_high_po resistor, so it needs no beta multiplier. The
       booster is weaker than planned (R4).
     - ``pass_iv`` prints the VGS step at every corner; ``step`` at every corner.
   * - F5
     - At ss -20 C and 1.62 V a timed pre-charge reaches only 76% of VG, f_u falls to 0.33-0.40 MHz and the
       wake takes 1.4-2.0 us. An overshoot costs little, since 1 mA discharges 100 pF at 10 V/us.
     - high
     - Pre-charge to a level near 1.15 V, the booster finishes the wake, and f_u is held between 0.7 MHz at ss
       and 1.1 MHz at ff.
     - ``wake`` at every corner; ``ea`` prints f_u at 1 mA, on the reference block, at every corner, and ``loop`` prints
       f_u and the phase margin of the whole circuit at 50 uA and 5 mA.
   * - F6
     - In the whole-circuit cycle a 0.5 to 5 mA step dips about 100 mV and a 5 mA to 50 uA step overshoots
       about 170 mV, so a 30 mV error taken everywhere fails by construction.
     - high
     - The error is taken from 2 us after EN rises and outside 2 us after each fast load edge. Slow ramps of
       10 us count as regulation.
     - Known-answer tests of the cycle measure: a 100 mV dip after an edge passes, a 35 mV error where it
       regulates is counted, a record with no enable edge fails.
   * - F7
     - In sleep at ff 85 C the native device conducts 2 mA with VOUT at 0 V, so VIN current is the charging
       tail of the output capacitor and VOUT creeps up. A short transient fails a sound design.
     - medium
     - Sleep current is read over the last 100 us of a 1 ms transient, with VOUT printed beside it.
     - ``sleep`` runs two copies, one starting with VOUT at 0 V and one at 1 V, and takes the larger current.
   * - F8
     - With EN high and VIN ramping, the beta multiplier cannot conduct below about 0.75 V, so a start time
       counted from the start of a long ramp fails.
     - medium
     - VIN ramps of 100 ns and 10 us, timed from VIN at 95% of its final value.
     - ``start`` at every corner, with the EN edge and both ramps.
   * - F9
     - A signed model error judged only by its magnitude when negative gives a figure whose sign means nothing.
     - low
     - The model command prints the absolute error.
     - ``tests/test_model.py``: known answers of the comparison, and a faster and a slower model in both orders
       give the same positive error; model_wake at every corner.
   * - S1
     - At ff 85 C a 5 mA to 50 uA step leaves FB above the dead band for 0.3 us, and a booster sinking 50 uA
       pulls VG to ground at 5 V/us. VG overshoots on its way back and VOUT can hunt around the band, while
       every row that uses heavier loads still passes.
     - high
     - The booster's current tapers with the error at about 0.5 uA/mV, and a replica of one pass finger limits
       its sink and source to about one replica current, so the sink stops near VG's light-load level. The cycle
       bench has a 100 ns step from 5 mA to 50 uA at 87 us and a wake at 50 uA at 105 us.
     - ``cycle`` at every corner (function_all). The waveforms at 87 us and 105 us were read at the three corners
       and settle after one undershoot.
   * - S2
     - With a 10 mV dead band, 3-sigma offsets of 9 mV in the booster and 4.5 mV in the amplifier, and 2.5 mV of
       systematic error, the amplifier's balance point can sit outside the band. The booster then overrides the
       amplifier and joins a loop compensated without it, which a DC sweep does not see.
     - high
     - The booster's mirrors use L = 8 um, so its band centre has a sigma of about 2 mV, and its edge ratios
       (1.30 on the source side, 1.38 on the sink side) put the point where it first conducts 100 nA at about
       -12 and +12 mV at FB. The dc mismatch run fails any sample in which the booster drives more than 100 nA
       into or out of VG anywhere over line and load.
     - ``boost_idle`` (dc, 30 mismatch samples at every corner); ``boost`` prints the 100 nA edges
       (boost_band_low, boost_band_high).
   * - R1
     - A minimum load of 30 uA is added in the divider cell, cut in sleep by its own switch. At 50 uA the follower
       then carries 80 uA, so its output pole and the end of a falling ramp are less severe. The case worked
       through was ground current at tt (45.5 uA against 60 uA) and sleep current with the switch's leakage at ff
       85 C and 1.98 V.
     - medium
     - Kept, since it fixes the cycle's ramp-end error of 30.06 mV at tt.
     - ``iq`` at tt, ``sleep`` at every corner, ``cycle`` at every corner, ``div`` prints the string and load
       current.
   * - R2
     - The pre-charge latch had two DC states in regulation, so a DC sweep could settle it half on and load VG.
       It is replaced by a one-shot whose ARM node is held low in regulation by a leak of tens of nA. The case
       worked through was a leak strong enough to end the pre-charge before VG reaches its level at ff 85 C.
     - high
     - The leak is an NMOS biased at VREF, about 40 nA at ff 85 C against 200 fF on ARM.
     - ``dc`` with 30 mismatch samples at every corner; ``wake`` at every corner.
   * - R3
     - The wake block takes VOUT as a port, for a replica of one pass finger at a quarter width (gate VG, source
       VOUT) that limits the booster's outputs to about the replica's current. The cases worked through were the
       replica's own current into VOUT (1/800 of the load) and its header's leakage in sleep at ff 85 C.
     - medium
     - Kept, since it stops the sink near VG's light-load level (S1). The header is an L = 0.5 um PMOS cut by
       ENB_I.
     - ``sleep`` at every corner; ``cycle`` at every corner, with its 100 ns step to 50 uA and its wake at 50 uA.
   * - R4
     - The booster's output reaches 5.5-13 uA at 100 mV beyond its band instead of the planned 50-100 uA, and its
       band is taken where it first conducts 100 nA. With 50-100 uA, or with twice the present output, the
       booster and the amplifier formed a second loop that cycled at 1.4 MHz after a load step at ff 85 C.
     - medium
     - Kept. The step's undershoot is set by the follower before the booster acts, and the wake meets its rows
       without a stronger booster.
     - ``step``, ``wake`` and ``cycle`` at every corner; the crossings of temperature and supply recorded in the
       design notes.
   * - R5
     - The minimum load goes from 30 to 40 uA, because the extracted core left the cycle row 0.3 mV of margin at
       ff 85 C. The cases worked through were ground current at tt (54 uA against 60 uA, against a plan budget
       that adds up to 63 uA at its worst) and the booster's dead band, which the extra follower current narrows
       by less than 1 mV.
     - medium
     - Kept. The budget's worst case is above the limit, but the row is held at tt, where the bias and the amplifier
       draw 6.1 and 5.5 uA instead of their 8 uA budgets.
     - ``iq`` at tt; ``cycle`` and ``boost`` at every corner.
   * - R6
     - The amplifier's tail goes to 1.5 times IB_EA (8.3 uA at tt) with Cc at 5.0 pF, because its gain at 50 uA
       was 53.8 dB at ff 85 C and the cycle and the undershoot missed at 85 C. The cases worked through were
       ground current at tt (56.8 uA against 60 uA; the plan's 4-8 uA tail budget is left), the loop's unity-gain
       frequency window at ss and ff (0.72 and 0.89 MHz), the saturation margins at ss -20 C 1.62 V (47.9 mV at
       the least), the wake at every corner and the crossings.
     - medium
     - Kept. The tail leaves the plan's budget and the ground current at ff 85 C 1.98 V reaches 65.2 uA, but the row
       is held at tt, and every locked row now holds at every crossing.
     - ``iq`` at tt; ``ea``, ``loop``, ``cycle``, ``step`` and ``wake`` at every corner; ``make crossings``.
   * - G1
     - In regulation at 1 mA an EN low pulse of 50 ns lets the clamp empty VG within a few ns, and 1 mA
       discharges 100 pF at 10 V/us, so VOUT falls to 0.35-0.40 V at every corner.
     - high
     - Sleep is entered only after EN has stayed low for longer than a filter time (139 ns at the fastest
       crossing). A rising EN charges the filter node within about 1 ns, so a wake is never delayed.
     - ``glitch`` at every corner (glitch_hold, glitch_sleep_vg, glitch_sleep_current); ``boost`` prints the clamp
       release (clamp_release).
   * - G2
     - A wake at 50 uA at ff 85 C peaks at 1.150 V, because the pre-charge stops at an absolute VG of 1.15 V and
       the final VG there is 0.98 V. The wake rows run at 1 mA only.
     - high
     - The pre-charge level follows the pass device's own VGS through a native replica.
     - ``wake_light`` at every corner (wake_light_time, wake_light_overshoot).
   * - G3
     - A single small replica finger runs at ten times the light-load current density in the detector's divider,
       or needs a 2.4 MOhm divider whose tap lags the VG ramp by about 90 ns, and the detector's lvt loads add
       about 55 mV at 3 sigma on VG.
     - high
     - A replica of 20 pass fingers, enabled only while pre-charging, with a 1:1 divider of about 250 kOhm as
       its only load, so it runs at about half the pass array's density at 50 uA. The comparator pair is W 20 um
       and its loads W 2 um, L 1 um. The level stops at RS = 2 VREF.
     - ``wake`` and ``wake_light`` at every corner; a wake over 30 mismatch samples at ff 85 C and ss -20 C,
       recorded in the design notes.
   * - G4
     - Native dummies with the gate at VSS conduct about 0.5 uA/um at ff 85 C: beside the amplifier's tail or
       drains, beside the booster's pair or beside VIN in the pass array they add tail current, cut the gain,
       or pass current in sleep.
     - high
     - Every native dummy has drain, source and gate on VSS on a diffusion of its own. The pass array has no
       dummies.
     - ``ea``, ``boost`` and ``sleep`` on the extracted cells; vout_low and vout_high over mismatch on the
       extracted core.
   * - G5
     - Benches that read a device by its instance name find nothing once the cell is extracted, because
       extraction renumbers devices, so the booster's idle current and the amplifier's margins are never printed.
     - high
     - ``dc`` meters the wake block's VG pin with a 0 V source in a written-out top level. ``ea`` reads each
       margin from a kit device of the same size held at the amplifier's net voltages through buffers.
     - boost_idle and ea_saturation on the extracted cells at every corner; a test checks the written-out top
       levels against the netlist.
   * - G6
     - Only the three leaf cells are checked, so the straps and rings that place them as the core get neither
       DRC nor LVS.
     - medium
     - The assembled core is a cell of its own in ``signoff/core.toml``, with a schematic of its three
       instances. ``signoff/jaldo.toml`` keeps the three leaves.
     - DRC and LVS of ``core.toml``; the planted layout fault; core_wake on the extracted core.
   * - G7
     - Extraction keeps one device a finger, so the circuit grows about four times and so does every run.
     - low
     - None needed.
     - The bench times on the first extracted run are recorded in the design notes.
   * - L1
     - rst_n is released at any time against the 4 MHz clock. A release inside a flop's recovery window lets the
       state register leave reset a clock before the counter, so a wake can be counted short.
     - medium
     - A two-flop reset synchroniser inside jaldo_ctrl asserts reset at once and releases it on the clock.
     - ``ctrl_reset`` (reset in the middle of every state), ``ctrl`` (reset during a wake and in regulation), and
       the recovery and removal checks of the stock flow.
   * - L2
     - The regulator enters sleep only after EN has been low for the filter time, up to 466 ns at ss -20 C 1.62 V.
       An EN low for one clock (250 ns) is swallowed while the sequencer has dropped READY and restarts its count,
       and an EN that rises just after the filter expired starts a wake from a half-emptied VG that no bench has.
     - medium
     - EN stays low for at least three clocks (750 ns), longer than the filter at every corner, so every low EN is a
       whole sleep entry and every wake starts from sleep.
     - ``ctrl``: EN low time checked on every fall, and a request that returns during the off time.
   * - L3
     - A request shorter than the wake raises EN for one or two clocks from sleep, while the glitch bench drives
       only a 30 ns high pulse from sleep.
     - low
     - The mixed-signal run starts with a request of 600 ns, so EN is high for 500 ns and the circuit falls back
       to sleep before the full wake.
     - ``cosim`` on the transistors at tt (row cosim_vout), and ``ctrl`` with requests from 60 ns to 2.27 us.
   * - L4
     - A wake count set from the measured wake (0.75 us at ss) leaves no margin for a change that slows the wake
       while it still meets its 2 us limit, and READY would then release the island onto a VOUT still settling.
     - medium
     - The count covers the wake limit itself: 10 clocks, 2.5 us from EN rising.
     - ``ctrl``: READY, reset release and isolation release exactly 10 clocks after EN, and VOUT within
       1.000 V +-30 mV whenever READY is high, around the model at the three corners.
   * - L5
     - A model of the wake that lets the booster act after the pre-charge comes out 25% fast at ff. After the
       pre-charge ramp the divider's feed-forward capacitor holds FB above VOUT/2 (0.533 V against 0.473 V at tt),
       so FB sits near the dead band's edge while VOUT is still tens of millivolts low and the booster stays idle.
     - medium
     - The model's wake leaves the booster out and settles from the pre-charge level at the loop's unity-gain
       frequency once the bias has started.
     - model_wake at every corner.
   * - H1
     - In the 1.200 V range at ss -20 C, 1.62 V and 5 mA, VG settles about 0.16 V below VIN. The amplifier's
       output PMOS leaves saturation, the loop gain at 5 mA falls from 46.5 to 20.6 dB and the rejection at 10 kHz
       to 22 dB, and f_u falls to 0.60-0.65 MHz with the 5/12 ratio.
     - high
     - Open. The range is built with the amplifier and pass array unchanged and measured. The rows that miss at the
       low end of VIN stay pending with their figures, and the datasheet gives the supply from which the range
       meets every row. About 0.1 V more headroom at VG is the fix, from pass fingers added by RANGE or an output
       mirror in weak inversion.
     - The 1.200 V rows at every corner, with ea_saturation12 and loop_gain12 at 1.62 V and 5 mA, and the
       crossings at ss 85 C and tt -20 C (``make crossings``).
   * - H2
     - A single 40 uA minimum-load resistor draws 48 uA at 1.200 V, so the ground current reaches 64 uA at tt.
     - high
     - Two legs of the minimum load, switched by RANGE, draw the same 40 uA at either level.
     - ground_current12 at tt; ``div`` prints the minimum load's current in each range.
   * - H3
     - Window units shorter than the rest of the string drift against it with temperature, because the ends of
       res_high_po have no first-order temperature coefficient and its body has. A trim found at 27 C moves 3-4 mV
       at -20 C and 85 C.
     - medium
     - Every unit of the string is one device (res_high_po_0p35, l 7 um). The windows are tapped sub-strings of
       the same unit across shunts of whole units.
     - trim_drift in both ranges at every corner; vout_trimmed.
   * - H4
     - The 1.200 V rows and a trim bench over 30 samples, two reference errors, two ranges and full sweeps would
       take CI to 45-50 minutes.
     - medium
     - The trim bench searches the code in one ngspice session a sample with alterparam, on 10 fixed-seed samples,
       and judges only the four line and load extremes. The longer sweep is ``make trim-sweep``.
     - Each bench's time and the CI run's time in the design notes.
   * - H5
     - An LSB of 0.25% gives only +3.75% with 15 positive codes, short of the span that the reference's 3% and the
       untrimmed 3-sigma error need.
     - low
     - LSB between 0.30% and 0.35%, span at least -4.5% to +4.5% in each range.
     - trim_lsb, trim_steps, trim_span_low and trim_span_high in both ranges at every corner.
   * - H6
     - The sequencer's testbench used its own wake and off counts, so the counts that were built were never
       simulated. With 2 wake clocks and none off it still reported no failure.
     - high
     - The testbench instantiates the sequencer as built and holds READY no earlier than 2 us after EN and EN low
       no shorter than the filter's slowest sleep entry. The mixed-signal run is made at every corner.
     - logic_bench, with the planted fault of a wake count of 2 (pending until the model's wake agrees, so that new
       parameter files can be written); the testbench's own tests; ``cosim`` at every corner.
   * - H7
     - The model matched its recovery steps to their due time within 2 fs. Near 8 s of simulated time the spacing
       of doubles is 1.8 fs, so from about burst 800 the model stayed in its settling state.
     - medium
     - Recovery steps are timed from the start of their own phase, and the burst record checks VOUT at the end of
       every burst.
     - burst_misses (0) in the model bench; a test runs the model past 10 s.
   * - H8
     - The sequencer's testbench read parameter files that ``make model-params`` copied even from a failed run,
       and the model's DC output at 1 mA was shown as an agreement although it is set there.
     - medium
     - The parameter files say that they are generated and by what, the generator refuses a failed run, and the
       DC output is compared at 50 uA, 5 mA and VIN 1.62 V, with 1 mA named calibration.
     - The model bench's DC comparison; a test that ``make model-params`` refuses a failed run.
   * - H9
     - The pre-charge replica and the booster's limit replica sit 90-320 um from the pass array and are drawn at
       90 degrees to it, and the pre-charge level moves one for one with a VGS difference between them.
     - medium
     - Open. The replicas become rows of the pass array, in its orientation and pitch, with ports of their own,
       when the pass cell is redrawn.
     - Will be covered by the wake and light-wake rows over mismatch on the extracted pass cell and its LVS.
   * - H10
     - VREF runs beside ENB_I for 125 um of met2 (12.3 fF), so an EN edge couples about 22 fC into a reference
       with up to 10 kOhm of source resistance.
     - low
     - Open. A VSS shield between VREF or FB and every switching net, when the cells are redrawn.
     - Will be covered by the extracted coupling of VREF and FB to switching nets and by the wake rows.
   * - H11
     - ``pip install`` into a distribution's Python is refused where it is externally managed, which stops
       ``.ci/run`` and the README's commands.
     - medium
     - The Python packages are installed into a virtual environment under build, whose bin comes first on PATH.
     - ``.ci/run``, ``make test`` and ``make demo`` run in a clean clone with the system Python first on PATH.
   * - H12
     - In sleep with the island attached, the clamped native array still conducts at VGS = -VOUT. At 85 C an
       island leaking like 100 kOhm holds VOUT at 0.32-0.35 V and draws 3.3-3.7 uA from VIN.
     - high
     - Open. A pfet_01v8 header between VIN and the array's drains, off in sleep.
     - Will be covered by sleep rows with the island as 10 kOhm and 100 kOhm at 85 C, and the wake rows from an
       island at 0 V.
   * - H13
     - A header of about 3 Ohm at L 0.15 um leaks 47 uA at ff 85 C 1.98 V in sleep.
     - high
     - Open. The header at L 0.25-0.35 um, about 1 nA.
     - Will be covered by the island sleep rows at every corner.
   * - H14
     - A strong driver turns the header on in a few ns and VIN draws up to 73 mA, and VG is kicked by 0.26 V
       through the array's Cgd.
     - medium
     - Open. The header's drive is slowed so the inrush stays within 10 mA, and it turns on before the clamp
       releases.
     - Will be covered by the wake bench's peak VIN current and the header's turn-on time against the clamp
       release, at every corner.
