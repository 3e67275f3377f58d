Design notes
============

Each failure met while building the first circuit is kept here with its cause and its fix. Figures are from
``signoff sim signoff/jaldo.toml BENCH --corner CORNER`` on the schematic unless a note names another run.

Kit figures that differ from the plan
-------------------------------------

The plan took the native device's VGS as 0.10-0.18 V. The kit's nfet_03v3_nvt at VSB 1 V gives a VGS at 5 mA of
0.056 V (ff 85 C), 0.146 V (tt) and 0.228 V (ss -20 C) for the chosen array (``pass_iv``), and about -0.09 to
+0.07 V at the amplifier's input currents. The amplifier's tail therefore sits at 0.43-0.59 V, which leaves it far
more headroom than planned.

Final VG at 1 mA runs from 0.98 V (ff 85 C) to 1.16 V (ss -20 C), not from 1.12 V to 1.27 V. A pre-charge to an
absolute 1.15 V is therefore above the final level at ff, and the wake peaks at 1.08 V there against the 1.1 V
ceiling. The level was kept because it is still below the ceiling and it gives the fastest slow-corner wake.

pfet_01v8_lvt has a threshold mismatch of about 10.9 mV um, not the 5.9 mV um of pfet_01v8, and the native device's
effective figure is about 8.2 mV um. The booster's dead band is budgeted with these values.

The first minimum-load resistor was drawn as 20 squares of res_high_po for 40 kOhm and drew 134 uA. The kit's
res_high_po is about 325 Ohm per square, so the resistor is now 114 squares of the 0.35 um device.

Booster oscillation during wake
-------------------------------

With the booster's outputs connected, VOUT rang through the wake (settling 3.15 us, peak 1.574 V at tt). The band
mirrors used L = 8 um and put poles near 1 MHz inside the loop, their nodes collapsed when the error was large, and
the output was an on/off current of 70 uA into about 14 pF at VG, so it overdrove VG in both directions. With the
two output devices removed the same circuit settled in 0.91 us with a 1.018 V peak. The booster was reworked as
below.

Tracking error at the end of the light-load ramp
------------------------------------------------

In the cycle bench the error where the circuit regulates was 30.06 mV at tt, against 30 mV, at the end of the
10 us ramp from 5 mA down to 50 uA. Below about 0.5 mA the follower works in weak inversion, so VG must fall by
n UT ln 10 (about 80 mV) in the last microsecond of the ramp, at up to 0.3 V/us. The amplifier charges 14 pF at VG
with an input error of about 15 mV at FB, which is 30 mV at VOUT. Other windows of the cycle were within 1.5 mV.

Three attempts were run at tt on the same circuit:

1. An ideal 80 kOhm minimum load at VOUT: 27.1 mV at tt, 30.2 mV at ff 85 C.
2. An ideal 40 kOhm minimum load: 24.7 mV at tt, 27.5 mV at ff 85 C.
3. The same load in the divider cell as a res_high_po resistor with its own NMOS switch on EN_I: 24.9 mV at tt,
   22.8 mV at ss -20 C and 27.2 mV at ff 85 C.

The third is the design. It costs 25 uA of ground current (41 uA at tt against 60 uA), it is cut in sleep, and it
raises the follower's current at 50 uA load, which also lifts the output pole and the phase margin at light load
(66.2 degrees at tt, from 60.9 degrees). After the bias was reduced (below), the load was raised to 30 uA
(33 kOhm), which gives 25.3 mV at tt, 23.2 mV at ss and 27.7 mV at ff, with 45.5 uA of ground current at tt.

Metastable pre-charge latch in the DC sweep
-------------------------------------------

The first mismatch run of ``dc`` gave VOUT of 0.85-0.88 V in 7 of 90 samples at ss -20 C and ff 85 C. At those
sweep points the solver had settled the pre-charge latch at its metastable point, with PE at 0.78 V, so the
pre-charge divider loaded VG and the pull-up was half on. In regulation VG sits below the pre-charge level, so the
cross-coupled latch had two DC states and the sweep could land on either, or between them. Nodesets did not hold
it, because the sweep restarts its operating point at each supply step.

The latch was replaced by a one-shot: the ARM node is charged in sleep, discharged when VG reaches its level, and
held low in regulation by a leak of a few tens of nA from an NMOS biased at VREF, so ARM has one DC state. A first
leak made from a native device at VGS 0 drew 1.4 uA at ff 85 C and ended the pre-charge early, so the leak device
was changed. The mismatch run then gave 0.992-1.009 V at ss and ff.

Booster rework
--------------

The reworked booster keeps the native pair and sets its band edges by mirror ratios, but its mirrors use L = 2 um,
its output current tapers with the error at about 0.5 uA/mV, and a replica of one pass finger at a quarter width
(gate VG, source VOUT) limits both outputs in proportion to the pass current. These failures were met on the way,
each in the whole circuit at tt unless named.

1. The first sink stop drove a large NMOS gate from a copy of the replica's nanoamp current, so the limit lagged
   by microseconds. VG fell to 0.84 V at 50 uA and VOUT cycled by 65 mV. The limit is now a PMOS driven directly
   from the replica's small diode node.
2. Limit cycles with a period of 210-290 ns appeared at 0.5 mA and 5 mA whenever the output's slope near the band
   edge exceeded about 0.5 uA/mV. The comparison nodes collapsed to the rails and took 100 ns to recover, and the
   input mirror nodes had poles at 3-5 MHz from the pair's drain capacitance at 0.1-0.3 uA. Clamps now hold the
   comparison nodes just below conduction, bleeds of about 30 nA turn the output mirrors off within 100 ns, and a
   170 fF lead from VOUT to the FB-side mirror node cuts the booster's phase lag at 2 MHz from about 40 to 18
   degrees. The slope is held at 0.5 uA/mV, so the peak current is 14-25 uA at 100 mV beyond the edge instead of
   the planned 50-100 uA.
3. The output mirrors gave a gain of about 55 instead of 160, because narrow diode devices and wide output fingers
   do not match at these widths. Every mirror now uses 1 um fingers.
4. Leakage of 0.24 uA from the sink inside the band moved VOUT by 4 mV, since the amplifier's transconductance is
   only about 0.12 uA/mV. The bleeds and clamp levels now keep the outputs below a few nA inside the band.
5. At ff 85 C the sink leaked 0.8-1.7 uA at zero error, because its comparison node sat within 0.15 V of VIN with
   lvt devices and pushed the ratio device into triode. The loop gain collapsed and the wake oscillated. The sink
   mirror and clamp use standard-threshold devices.
6. A first lead capacitor on FB loaded the divider and gave a 21 mV rebound after the wake. The lead is taken from
   VOUT. A second lead on the VREF-side node was dropped, because the VOUT rise at wake lifted that node above VIN
   and fired the sink the wrong way.
7. After the step from 5 mA to 50 uA the booster's source current near its edge lifted VOUT again by 20-26 mV, and
   at ff a sink limit of three replica currents pulled VG 60 mV below its light-load level. Both limits are now one
   replica current.
8. The replica's header switch with L = 0.15 um leaked at ff 85 C, and its drop at 5 mA starved the sink. It is now
   W 8 um, L 0.5 um.
9. The boost bench first held VOUT at a fixed 1.0 V, which gave the replica a wrong VGS at the other corners. The
   bench now drives the pass array from its own supply, so the replica sees each corner's own VGS.

Booster offset under mismatch
-----------------------------

The first mismatch run of the dc bench with the reworked booster failed the row boost_idle in 6 of 30 samples at
every corner: in those samples the booster drove 120-280 nA into or out of VG somewhere in the line and load sweep.
The band's centre had a sigma of 4.2-4.6 mV, mostly from the L = 2 um mirror devices, since pfet_01v8_lvt mismatch
is about 10.9 mV um. The band edges printed by the boost bench are where the output reaches 5 uA, and the booster
already conducts 100 nA some 6-7 mV inside them because of the taper.

The mirrors went to L = 8 um, which brings each lvt device's share to about 0.75 mV at FB, and the centre sigma to
about 2 mV (boost bench, 30 samples at each corner). Because the longer mirrors moved the band out to -18.4/+19.8
mV at tt, the first gain stage went from x4 to x8 and the edge ratios to 1.18 and 1.19. At ff 85 C body effect
lifted the sink clamp's level shifter, so the sink passed 20 nA inside the band, and its clamp mirror went from x40
to x120. Bleed and clamp bias devices follow the mirrors at L = 12 um. With L = 20 um the bleeds left the boost
bench without an operating point in sleep at ss -20 C, and mirrors of L = 12 um slowed the wake at tt to 1.62 us,
so both were rejected. A first gain of x6 gave a faster wake at ff (1.36 us) but pushed the band to +16.7 mV at ss.

boost_idle now holds in all 30 samples at every corner. The cost at first was a slower wake at ff 85 C, 1.65 us
against 0.93 us before. The idle edges are still narrower than the booster's and the amplifier's 3-sigma offsets
and the systematic error added together, about 13 mV, so this stays open in the pending list.

Observations without a row
--------------------------

The cycle's wake at 50 uA peaks at 1.150 V at ff 85 C, and the 100 ns step from 5 mA to 50 uA peaks at 1.164 V
(tt) and 1.180 V (ff). The wake ceiling of 1.1 V is a row at 1 mA only, and the cycle's windows leave 2 us after
each fast edge out, so no row sees these peaks. The datasheet lists them.

Crossings of temperature and supply
-----------------------------------

The cycle, wake, step and block benches were run at every process corner with the temperature at -20 C and 85 C
and VIN at 1.62 V and 1.98 V (``signoff sim ... --at temp=-20,85 --at vdd=1.62,1.98``). At -20 C and 1.98 V the
cycle error was 47-52 mV at every process, 2 us after the step from 0.5 mA to 5 mA. The booster's sink stayed on
for 2 us after the error had reversed, because its bleed was a 0.42 um wide NMOS whose threshold rises when cold,
so it passed about 1 nA and the output mirror's gate discharged only through its diode. VOUT then swung by 50 mV
while the two outputs took turns.

1. Bleeds of W 1 um and L 20 um, matched in width to the mirrors, fixed the cold cases (20-23 mV), but at ff 85 C
   and 1.98 V the booster then cycled source against sink at 1.4 MHz for 4 us after the step (48.4 mV).
2. With those bleeds the output mirrors were halved (x12 source, x13 sink). The cycle error is then 20-32 mV over
   all twelve crossings, the wake takes 0.68-0.99 us everywhere, and the ff corner's wake takes 0.72 us.

The cost of the halved outputs is a smaller peak current, 5.5-14.5 uA at 100 mV beyond the band, and an output
that reaches 5 uA only 21-56 mV from the centre. The band rows now take the dead band as the error at which the
booster first conducts 100 nA, which is the edge that matters for the idle booster. That edge lies at -8.1 to
-8.4 mV and +7.5 to +8.8 mV, inside the planned window of 10-15 mV, and stayed on the pending list until the dead
band was reworked (see below).

Three crossings still miss. At 85 C and 1.62 V the cycle error at the end of the light-load ramp is 30.3 mV (tt)
and 31.8 mV (ss), and 31.3 mV at ss, 85 C and 1.98 V, because the follower's subthreshold slope grows with
temperature. Three attempts were run on the cycle at these crossings, and none was kept:

1. A minimum load of 40 uA instead of 30 uA gave 28.7 mV (tt) and 30.3 mV (ss) at 85 C and 1.62 V, with 54.3 uA of
   ground current at tt against 60 uA.
2. The booster's sink moved from VG to VOUT, without its replica limit, so that it discharges the output when VOUT
   is high: 29.6 mV (tt) and 30.9 mV (ss) at 85 C and 1.62 V.
3. The same with the sink's output mirror at x40 instead of x13: 29.8 mV (tt) and 31.4 mV (ss).

At the same crossing the undershoot was 120.6 mV (tt) and 121.0 mV (ss) against 120 mV. These cases stayed on the
pending list until the amplifier was resized (see below).

Amplifier gain at light load
----------------------------

The amplifier's gain at 50 uA load was 52.0 dB at ff 85 C against the 54 dB budget in a bench with an ideal 6 uA
tail and an ideal divider, because VG falls to 0.87 V there and the output cascode's margin shrinks. With the ea
bench on the reference block and the divider cell, as it now runs, the figure is 53.5 dB. Widening the cascode bias diode (M12, W 1.2 to 2 um) lowered VCAS
and gave 54.1 dB at ff, with every device saturated by at least 29.5 mV at ss -20 C, but the cycle error at the
hot crossings rose by about 0.5 mV (30.2 mV at tt, 85 C and 1.98 V), so it was not kept. The amplifier was later
resized (see below), which closed the row.

Amplifier resized
-----------------

On the extracted core the amplifier's gain at 50 uA was still 53.84 dB at ff 85 C, and at 85 C the cycle error
missed at tt and ss (30.2-32.4 mV) and the undershoot at 1.62 V (120.4-122.5 mV). An operating point at ff 85 C
and 50 uA showed where the gain goes: the output conductance at VG is 94 nS from the cascode side and 43 nS from
the lvt mirror, and the cascode M4 sits at VDS 151 mV against VDSAT 68 mV, so its gm/gds is only 50. The gain rests
on M4's headroom, not on the mirror. A longer lvt mirror (L 15, W 75 um), tried in an operating point only, gave
53.88 dB and pulled f_u at ff down to 0.69 MHz.

Four attempts were run with the amplifier as a schematic, against the same schematic unchanged (tt, ss, ff):

1. Longer cascodes, M3 and M4 from W 40 L 2 to W 80 L 4 um: 54.64 dB at ff, but the four times larger gates slowed
   the cascode bias at wake, so the wake took 1.77, 2.15 and 1.88 us and function_all reached 37.8 mV at ss. Not
   kept.
2. Tail at 1.5 times the bias current (M7 W 4 to 6 um) with Cc doubled to hold f_u: 55.78 dB at ff, because the
   larger tail raises the cascodes' VGS and M4 keeps more VDS. function_all fell from 27.5 to 23.4 mV, the undershoot
   from 113.8 to 97.6 mV at ff and psrr_1m rose to 15.6-15.8 dB, for 57.3 uA of ground current at tt. Kept.
3. Tail at 1.75 times with Cc 6.5 pF, sized for rejection: psrr_1m 16.8-17.3 dB, still short of 20 dB, with 59.0 uA
   of ground current at tt. Not kept.
4. A low-pass on the mirror's supply, about 20 kOhm of res_high_po and 5 pF of MIM: psrr_1m moved by 0.1 dB, and the
   0.1 V it drops cost psrr_10k 2.4 dB at ss. Not kept.

Attempt 2 was drawn: the tail M7 is W 6 um in three fingers of 2 um beside its diode M8, W 4 um in two, interleaved
as M7 M8 M7 M8 M7 with dummies, and Cc is four MIM units. Drawn with W 26 L 25 um units (5.2 pF), the extracted
loop's unity-gain frequency at ss was 0.698 MHz against the 0.7 MHz budget, because three matched fingers of 2 um
carry about 16% less current than the single 6 um finger of the schematic attempt. The units are now W 26 L 24 um
(5.0 pF), which gives 0.720 MHz at ss and 0.890 MHz at ff.

Wake block current at the fast corner
-------------------------------------

The wake block drew 2.70 uA in regulation at ff 85 C and 1.98 V against its 2 uA budget. A breakdown of its
supply current in the boost bench gave 1.75 uA in the booster's five mirror branches, 0.28 uA in the replica,
0.28 uA in the clamps and about 0.33 uA of off-state leakage in four PMOS devices of L = 0.15 um (the EN buffer,
the comparator's load header and two inverters). Those four devices now use L = 0.35 um, and the booster's tail
resistor went from about 1.0 to 1.4 MOhm (0.45 uA at tt). The block draws 1.32, 0.96 and 1.85 uA at tt, ss and ff, the
dead band moved in by about 0.5 mV, and the crossings gave the same results as before.

EN glitch filter
----------------

In regulation at 1 mA an EN low pulse of 50 ns emptied VG through the clamp and VOUT fell to 0.35-0.40 V at every
corner. EN now drives a filter node EF: a 2 um PMOS charges it within about 1 ns when EN rises, so a wake is
never delayed, and a 0.5/20 um NMOS discharges its 0.8 pF MIM when EN falls. ENB_I and EN_I follow EF, so sleep
starts 139 ns after EN falls at ff -20 C 1.98 V (the fastest crossing), 198 ns at ff 85 C, 245 ns at tt and 345 ns at
ss -20 C. ``glitch`` holds VOUT within 3.7-9.7 mV of 1.000 V through low pulses of 30, 60 and 100 ns at 1 mA and
5 mA at the three corners, and a 30 ns high pulse from sleep returns the circuit to sleep with VG clamped. These
figures are from the schematic. On the extracted wake block, with the charge device at W 4 um and L 0.35 um (see
the core layout below), the filter time is 183 ns at ff -20 C 1.98 V, 262 ns at ff 85 C, 326 ns at tt 85 C and
466 ns at ss -20 C 1.62 V.

The first filter device, W 0.42 um and L 20 um, left the whole circuit without an operating point at ss -20 C:
ngspice reported a singular matrix at that device's inner drain node. W 0.5 um with the same length converges at
every corner. The inverter that EF drives first used L 0.15 um for its PMOS, whose off leakage raised the wake
block's current at ff 85 C to 2.00 uA. It now uses L 0.35 um, as the EN inverter does, and the block draws 1.85 uA.

Pre-charge level from a replica
-------------------------------

The pre-charge used to stop at an absolute VG of 1.15 V, which lies 0.17 V above the final VG at 50 uA at ff 85 C,
so a wake at 50 uA peaked at 1.150 V there. The level detector now watches the source RS of a native replica of 20
pass fingers (W 400 um, L 0.6 um) whose gate is VG. A 1:1 res_high_po divider of about 250 kOhm from RS is its only
load, so the replica runs at about 4 uA, near half of the pass array's current density at 50 uA (90 uA with the
minimum load). The pre-charge stops when RS reaches 2 x VREF, that is when VG reaches the level at which the pass
array would hold 1.000 V at a light load, less about 30 mV for the halved density. The replica's header is on only
while pre-charging, and the divider's switch holds RS at 0 V in sleep. The comparator pair went from W 10 to W 20
um for its offset.

With the comparator's loads at W 8 um and L 1 um (for their offset), the pre-charge ended within 2 ns at ff 85 C:
the loads' gate charge left PD low as the header turned on, so the output mirror drove PG high before the pair had
decided. Loads of W 4 um did the same at L 0.5 and L 1 um; W 2 um at L 1 um start cleanly at every corner and are
kept. A PMOS holding PD at VIN between wakes also removed the race, but it fed 10-23 uA through the native pair,
which conducts at VGS 0, into the pull-down on PG, so it was dropped.

Wake figures after the change (schematic, ``wake`` and ``wake_light``):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 mA settle
     - 1 mA peak
     - 50 uA settle
     - 50 uA peak
   * - tt 27 C 1.8 V
     - 0.54 us
     - 1.005 V
     - 0.51 us
     - 1.005 V
   * - ss -20 C 1.62 V
     - 0.77 us
     - 0.999 V
     - 0.38 us
     - 1.002 V
   * - ff 85 C 1.98 V
     - 0.95 us
     - 1.024 V
     - 0.90 us
     - 1.015 V

Over 30 mismatch samples the wake at 1 mA peaks at 1.009-1.056 V and settles in 0.75-1.47 us at ff 85 C, and
peaks at 0.995-1.005 V and settles in 0.72-0.82 us at ss -20 C. The wake at 50 uA peaks at 1.009-1.019 V and
settles in 0.86-0.96 us at ff 85 C (``signoff sim ... --samples 30``, schematic).

Passives against transistors (``cross/passives.toml``, ss with res and cap low, ff with both high, at -20 and
85 C and 1.62 and 1.98 V, schematic) left the wake rows met, the highest peak being 1.0895 V at ss, res and cap low,
85 C and 1.62 V. There the pre-charge stops about 0.15 V below the final VG at 1 mA, and the booster and the
amplifier carry VG about 0.1 V past it before the loop settles.

Booster dead band
-----------------

The booster first passed 100 nA at -7.2 to -8.1 mV and +6.6 to +9.1 mV at FB, inside the 10-15 mV the band needs to
clear the booster's and the amplifier's 3-sigma offsets and the systematic error. The edges are set by the ratios of
M21 (source) and M22 (sink) to their mirror units. Three attempts were run on the schematic at the three corners:

1. Both ratios at 1.30: the lower edge went to -11.7 to -12.7 mV, the upper edge to +9.9 to +10.2 mV, short at ff
   85 C.
2. Both ratios at 1.45: the upper edge went to +13.1 to +13.8 mV, but the lower edge to -16.2 to -18.0 mV, past
   the window. The sink side needs the larger ratio, because the lvt mirror's body effect moves its edge less.
3. Source at 1.30 and sink at 1.38: -11.7 to -12.7 mV and +11.7 to +12.1 mV, kept.

On the extracted wake block the edges are -11.5 to -11.9 mV and +12.4 to +13.3 mV. boost_idle over 30 mismatch
samples at each corner is at most 0.27 nA, and the cycle, wake and step figures moved by less than 0.01 mV.

Core layout
-----------

``layout/jaldo_core.tcl`` draws the three cells with the kit's device generators and places them as
``jaldo_core``. The wake block is two halves placed side by side, the enable and pre-charge half (164 x 54 um) and the
booster (199 x 87 um), joined by short straps, 370 x 91 um in all. The core is 434 x 163 um with its pins. The amplifier is 130 x 68 um and the pass array 49 x 109 um. The
core passes Magic's full rules and the kit's KLayout deck, and each cell and the core match their schematics in
LVS (929 devices in the flattened core). The failures met while drawing it:

1. A guard ring alone failed Magic's LU.2 rule (diffusion more than 15 um from a substrate tap) with 178 errors in
   the pass array, and did the same in both halves of the wake block. A tap strip runs between the pass array's
   columns, and substrate rows run beside the booster's NMOS rows and across the enable half.
2. LVS compares resistor lengths, and a serpentine of the generator extracts 0.36-0.70 um short at each bend, so
   the comparator's tail first came out at 98.3 um against 100 um. The legs are drawn longer so that the sense
   divider extracts at 135.0 um and the tail at 100.0 um.
3. The MIM generator with two units in y places the second unit 27 um away from its bounding box. The amplifier's
   script offsets it.
4. The comparator's output PG carries 18 fF of risers, which delay the end of the pre-charge, so VG stops 52 mV
   higher at tt and 62 mV higher at ff 85 C than on the schematic (1.015 V against 0.963 V at tt, 1 mA). The wake
   rows stay met, the highest peak being 1.027 V at 50 uA.
5. The pass array's VG wiring (541 fF) and the amplifier's (169 fF) lower the unity-gain frequency at ss -20 C from
   0.82 to 0.73 MHz (``ea``) and slow VG at the end of the light-load ramp, so the cycle error at ff 85 C rose from
   27.9 to 29.7 mV against 30 mV. The minimum load went from 30 to 40 uA, which gives 28.0 mV there, and ground
   current at tt rose from 45 to 54 uA against 60 uA.
6. The extracted booster sinks only 4.75 uA at 100 mV beyond the band at ss -20 C, where its replica limit holds,
   so the 5 uA points of the ``boost`` bench fell outside its sweep and voided the run. The bench now prints the
   currents at 100 mV and the 100 nA edges only.
7. In sleep at ff 85 C the wake block drew 0.40 uA, most of it the off leakage of two PMOS devices of L 0.15 um: the
   filter's charge device and the EN_I inverter. Both now use L 0.35 um, and the whole circuit sleeps at 0.16 uA.
   With the charge device at W 2 um the clamp then released 18.7 ns after EN at ss -20 C against 20 ns, so it is
   W 4 um (11.3 ns).

The inter-block wire loads in ``netlist/jaldo.spice`` are estimates from the placed straps at about 0.1 fF/um, and
everything inside the three cells comes from extraction (capacitance only).

Run times on the extracted core
-------------------------------

The first whole ``signoff run signoff/jaldo.toml`` on the extracted core took 11 min 8 s on 8 cores, 500 s of it
for the rows and 166 s for the planted fault, against about 2 min on the schematic. The longest single runs were
``glitch`` (three regulators, up to 227 s a corner), ``cycle`` (194 s), ``step`` (55 s) and each of the 90 ``dc``
mismatch samples (up to 39 s), with eight runs sharing the cores. Every other bench took under 20 s a run.

With the model, the sequencer and its flow, the ``.ci/run`` of commit 6c7d8ee took 12 min 22 s on 8 cores in a clean
clone: 468 s for the rows of ``signoff/jaldo.toml``, 171 s for its four planted faults, about a minute for the core's
DRC, LVS and row, and about a minute for the tests. The model bench takes about 85 s a corner, the stock flow about
75 s and the mixed-signal run about 55 s.

Crossings on the extracted core
-------------------------------

``make crossings`` was run on the extracted core of commit 387c7d4, with the resized amplifier: the benches of the
rows and of the blocks at every process with the temperature at -20 C and 85 C and VIN at 1.62 V and 1.98 V, and the
shortest bench of each block, the wake, the step and the glitch bench with the passives against the transistors
(``cross/passives.toml``: ss with res and cap low, ff with both high, at the same temperatures and supplies). The
run took 27 minutes on 8 cores. The crossings leave out the dc mismatch bench and the sleep bench, so vout_low,
vout_high and sleep_current were not run there.

Every locked row holds at every crossing, stretch rows aside. The closest are function_all at 29.3 mV (ss, 85 C,
1.62 V, against 30 mV), the undershoot at 108.1 mV (ff with res and cap high, 85 C, 1.62 V, against 120 mV) and the
wake at 1.63 us (ss, 85 C, 1.62 V, against 2 us). Before the amplifier was resized the cycle missed at 85 C at tt
and ss (30.2-32.4 mV) and the undershoot at 85 C and 1.62 V (120.4-122.5 mV); the attempts on those are recorded
below. The highest wake peak is 1.059 V (ss with res and cap low, 85 C, 1.62 V).

The project's own budget rows miss at these crossings, while the locked rows they serve hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst crossing
     - Figure
     - Budget
   * - boost_band_low
     - ff with res and cap high, -20 C, 1.98 V
     - -7.3 mV
     - -15 to -10 mV
   * - boost_band_high
     - ss with res and cap low, 85 C, 1.62 V
     - +17.4 mV
     - 10 to 15 mV
   * - ea_unity_slow
     - ff with res and cap high, 85 C, 1.62 V
     - 0.58 MHz
     - at least 0.7 MHz
   * - ea_unity_fast
     - ss with res and cap low, -20 C, 1.98 V
     - 1.12 MHz
     - at most 1.1 MHz
   * - bias_current
     - ss with res and cap low, 85 C, 1.98 V
     - 8.68 uA
     - at most 8 uA
   * - pass_vgs_step
     - ss with res and cap low, 85 C, 1.62 V
     - 116.7 mV
     - at most 110 mV

The dead band's edges scale with temperature and with the booster's tail resistor, the unity-gain frequency with
the bias current and Cc, and the VGS step with the follower's subthreshold slope. Ground current, a row of the
typical corner only, reaches 65.2 uA at ff 85 C 1.98 V with the resized amplifier's 1.5 times tail. No attempt was
made on these budget rows, and they stay on the pending list.

Attempts on the rows still missed
---------------------------------

Undershoot at 85 C and 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the amplifier was resized, the undershoot at 85 C and 1.62 V was 120.4-122.5 mV against 120 mV. In the step
bench the lowest VOUT comes at the end of the 100 ns edge (101 ns at ss, 85 C, 1.62 V), so only what happens inside
the edge sets the row. A probe run at that crossing, with the wake block and the amplifier as schematics so that
their currents can be read, showed VG falling by 35.5 mV during the edge while the amplifier sourced only
0.5-2.4 uA into VG, since its L = 10 um mirror is slow to follow. The booster's source did not conduct until about
150 ns, so it acts on the recovery and never on the peak. The follower itself accounts for the remaining 87 mV, so
VG's share of the dip is 29%, more than the 15-20% the plan assumed.

Three attempts were run at tt, ss and ff at 85 C and 1.62 V, at ff with res and cap high, and at the three corners,
each with the changed cell as schematic against a baseline of the same cell as schematic. None was kept.

1. Pass array twice as wide, W 8000 um in 400 fingers: pass_vgs_step at ss, 85 C, 1.62 V fell from 116.8 to
   104.1 mV, but the undershoot at the crossing rose from 120.1, 120.7, 118.9 and 121.1 mV to 124.7, 125.0, 123.8
   and 124.8 mV (tt, ss, ff, ff with res and cap high), because the doubled gate charge pulls VG down further during
   the edge. f_u fell to 0.51-0.59 MHz and the cycle error rose to 31.6, 28.8 and 34.9 mV.
2. Minimum load raised from about 40 uA to about 125 uA: the undershoot at the crossing fell to 114.5-117.8 mV and
   the cycle error to 16.0-18.3 mV, but the ground current at tt was 140.4 uA against 60 uA.
3. Booster lead C3 raised from 170 fF to 510 fF: the source conducted about 30 ns sooner, still after the peak, the
   undershoot moved by 0.1 mV and the wake at tt slowed from 0.58 to 0.81 us.

The amplifier's resize, with its tail at 1.5 times the bias current, lets the amplifier source more current into VG
during the edge, and closes the row there: 105.4-107.7 mV at 85 C and 1.62 V.

Undershoot of 90 mV (stretch)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three attempts above also reached no lower than 95.4 mV at the corners (the larger minimum load, at ss), and
the resized amplifier gives 87.2-99.2 mV on the extracted core, so the stretch row is met at ss only. A lower VGS
step needs more gm per current in the follower at the same gate charge, which a wider array does not give, or a
path at VG that answers within the 100 ns edge without forming a second loop with the amplifier.

Rejection of 20 dB at 1 MHz (stretch)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 MHz VOUT follows VG within 0.4 dB. With the pass array's drain on a quiet supply the rejection at 1 MHz rises
from 11.9 to 27.9 dB at ff, and with the amplifier's own supply quiet it moves by 0.15 dB, so the coupling is the
pass array's Cgd from VIN against what holds VG: Cc and the loop's transconductance. Attempts 2, 3 and 4 of the
amplifier's resize were aimed at it as well: the resize (Cc doubled with 1.5 times the tail) gives 15.0-15.2 dB on
the extracted core, Cc 6.5 pF with 1.75 times the tail gave 16.8-17.3 dB with 59.0 uA of ground current, and a
low-pass on the mirror's supply moved it by 0.1 dB. Reaching 20 dB needs the coupling at VG cut to about a third, or
about 14 pF more at VG with a matching tail current, which the ground current row does not allow.

Power sequencer
---------------

The sequencer's first cut released its reset straight from rst_n. A release inside a flop's recovery window could
let the state register leave reset a clock before the wake counter, so the reset now passes through a two-flop
synchroniser that asserts at once and releases on the clock (L1 in the design review). Its testbench around the
model found no other failure in the first cut, but its reading of the off time was off by one: EN stays low for
OFF_CYCLES plus one clock, three clocks in all, because the off count ends in the sleep state and only the next
clock can start a wake. The comment in the RTL and the datasheet give three clocks.

A request shorter than the wake raises EN for one or two clocks from sleep, which no transistor bench had driven,
since the glitch bench drives EN high for only 30 ns from sleep. The mixed-signal run now starts with a request of
600 ns: EN is high for 500 ns, VOUT rises to about 1.0 V and falls back once the EN filter has expired, and the full
wake that follows settles as usual.

Synthesis merges READY and island_rst_n into one register, because their next state is the same.

Real-number model
-----------------

The model's first cut let the booster join the wake after the pre-charge, and its wake came out 25% fast at ff. A
probe of the transistor wake at tt showed why: after the fast pre-charge ramp the divider's feed-forward capacitor
holds FB above VOUT/2 (0.533 V against 0.473 V where the pre-charge ends, still 8 mV high 0.16 us later), so FB sits
near the dead band's edge while VOUT is tens of millivolts low and the booster stays idle. The model's wake now
leaves the booster out and settles from the pre-charge level at the loop's unity-gain frequency once the bias has
started (L5 in the design review).

The first cut also gave an undershoot of 58-71 mV against 99-114 mV on the transistors, a rejection at 1 MHz of
52-56 dB against 12 dB, and VOUT 32-40 mV high at the end of the 10 us ramps to 50 uA in the sequencer's testbench,
against 24-28 mV in the transistors' cycle bench. Block runs showed three causes, and each is now an equation with
its parameter from a block run at the corner:

- The booster answers an FB step beyond its band only after about 0.5 us (514 ns to half its static current on the
  source side at tt), through its L = 8 um mirrors, and the amplifier's output current saturates near its tail
  current (4.3 uA at tt). The first cut let both act at once and recovered three times too fast.
- VIN reaches VOUT through the pass device's Cgd and the amplifier's mirror with an open-loop gain that levels off
  at about 0.30 above 30 kHz, instead of falling with the loop's pole.
- Each step of a load ramp reached VOUT at once in the model, while the follower lets VOUT move only at its output
  time constant (about 30 ns at 90 uA, about 1 ns at 5 mA), during which the loop already corrects.

With these, the model's undershoot came within 11% of the transistors' and both rejection figures within 0.8 dB,
and its wake error stayed within 9% at the three corners.

After the amplifier was resized, the model's wake came out 19% slow at tt and 27% at ff, while ss stayed within 2%.
The transistors settled after the pre-charge at about 1.4 times the loop's unity-gain frequency. The bias run shows
why: the reference current overshoots to about ten times its final value 30 ns after EN and is still 1.9-2.3 times
its final value at 0.2 us and 1.16-1.27 times at 0.4 us, so the amplifier's gm and slew are higher than in
regulation while the wake settles. The model now scales its loop rate and slew by that ratio, read from the bias
run at 0.2, 0.4, 0.6, 0.8, 1 and 2 us after EN, and its wake error is 2.9-4.7%. The model's wake, sleep and recovery steps were first cancelled
by a generation count read in forked blocks, which Icarus can resolve to the latest call's locals. The wake and the
sleep are now named blocks that the opposite EN edge disables, and each recovery step is matched by its due time. A
test drops EN in the middle of the pre-charge and checks that VOUT stays asleep.

The planted fault in the bias block (the amplifier's mirror leg with 46 fingers instead of 23) moves the model's
figures with the circuit. In a run of the model bench on a patched copy of the final design at the three corners,
the model's wake went from 0.571, 0.834 and 0.419 us to 0.206, 0.307 and 0.171 us (tt, ss, ff), because the
unity-gain frequency and slew from the block runs doubled, its undershoot from 83, 80 and 89 mV to 65, 63 and 69 mV,
and its burst current rose by 0.7-0.9 uA to 101.9-102.7 uA. The transistors' wake went to 0.652, 0.590 and
0.687 us, slower at tt and ff, because the faster loop rings after the pre-charge. The model's wake equation holds
near the design's own loop and not for one twice as fast, so model_wake fails on that copy too (48-75%), and its
agreement is a figure of this design.

Trimmed divider
---------------

The first trimmed string stepped one unit a code. Both ranges need a step of 0.30-0.35% of VOUT, and since a step
of one unit is 1/m of the output, with m the units below the tap, the code-0 tap needs about 300 units below it at
1/2 and 250 at 5/12. The two ranges' LSBs then differ by the ratio of the taps (1.2), wider than the 0.30-0.35%
window allows, so the 1.200 V window stepped by a pair and a triple of units in parallel (5/6 of a unit). That
string had 747 units of res_high_po_1p41 (l 2 um, about 740 Ohm) for 2.2 uA at 1 V. Its contact heads dominate
both its resistance and its capacitance to the substrate, about 1.1 pF spread along 450 kOhm, and the FB pole with
the old 0.5 pF feed-forward capacitor fell to 5.3 MHz (tt). A 2 pF capacitive divider from VOUT to FB to VSS moved
it to 33-175 MHz, but the wake at 1 mA then took 1.44 us at tt against 0.54 us before: the capacitive ratio did not
equal the resistive one, and the difference decayed at the divider's own time constant, about 0.4 us.

A step can instead be a fraction of a unit. Each window is a sub-string of 31 units, tapped at its 32 nodes, across
a shunt of a few units of the coarse string (3 units at 1/2, 2.5 units at 5/12), so a step is 0.088 or 0.075 of a
unit and the whole string is 54.3 unit-equivalents with 125 units. A half and a quarter unit (a pair and a quad) set
the code-0 taps within 0.5 mV of 1/2 and 5/12. With res_high_po_0p69 units (l 16 um) the wake still took 1.0-1.4 us
at the three corners, because the string's spread capacitance (about 0.45 pF) lagged the pre-charge ramp by 30-40 mV
at FB and VOUT overshot to 1.07 V. The units are now res_high_po_0p35 of l 7 um (about 8.3 kOhm), the narrowest
device and so the least capacitance for the same resistance. Its cost is ratio mismatch, about 2.3% a unit in the
kit's model: VOUT's 3-sigma bounds over line and load widened from 0.992-1.008 V to 0.990-1.011 V at tt (dc bench, 30
samples). That is above the 0.3% that the plan budgets for the ratio's 3-sigma mismatch, and the untrimmed rows
keep 19 mV of margin.

The feed-forward capacitor had been sized against 0.5 pF assumed at FB. A small-signal run of the amplifier and the
wake block with FB driven gives 0.31-0.33 pF between 0.5 and 1.5 MHz at tt, and the wake is sharply sensitive to the
balance: C1 of 11, 14, 16, 19 and 22 um squares gave 1.06, 1.04, 0.50, 0.99 and 1.48 us at tt, the undersized ones
with an overshoot to 1.03-1.09 V. C1 is 16 um square (0.51 pF) and the div bench's load is 0.33 pF. At 5/12 the same
capacitor holds FB 20% high through the ramp and the 1.200 V wake took 1.39 us at tt and ss, so a capacitor is
switched onto FB in that range. With 0.13 pF the 1.200 V wake at 1 mA (1.2 kOhm) took 0.86, 1.24 and 0.70 us at tt,
ss and ff and 1.77 us at ss 85 C 1.62 V, and with 0.24 pF, the design, 0.75, 1.11 and 0.64 us and 1.84 us there. The
wake at 1.000 V is 0.50, 0.73 and 0.54 us (``signoff sim signoff/jaldo.toml wake --at range=0,1``).

Trim pins
---------

The first bench pins drove each TRIM bit as ``v = {expression} * v(vin)`` from a B source. ngspice pastes a braced
expression into a B source as text, without its parentheses, so only the last term of ``floor(code / 2) - 2 *
floor(code / 4)`` was multiplied by VIN. With trim = 3, TRIM1 sat at 1.0 V and TRIM0 at -0.6 V. Code 0 drives every
term at 0 V, so no untrimmed bench saw it, and the div bench found it by reading every code back from the pins. Each
bit is now a parameter of its own, which the B source multiplies by VIN.

Divider bench
-------------

The div bench steps the code with alterparam and reset at -20, 27 and 85 C in one run, with ``option temp`` between
analyses. A reset drops a temperature set by ``option temp``, so the first version ran every code at the deck's own
temperature. The temperature is now set again after each reset, and a 1 kOhm resistor with tc1 = 1e-3, off the
divider, shows it in every run: the trim figures are printed only when its current at each temperature agrees with
separate runs at that temperature within 1 nA and every code reads back from the pins.

With EN low the string's lower nodes charge slowly through the string, so the leakage read 10-20 us after EN fell
was still settling at ss -20 C (22 nA on the 747-unit string). The bench now reads it from 60 to 80 us.

Trim search
-----------

The first trim bench stepped every code with alterparam and reset. A reset reloads the kit's models, and every
operating point of the whole regulator needs gmin stepping (236 Newton iterations, about 1 s), so 32 codes, two
reference levels and two ranges took 2 min 43 s a sample. ``option rshunt=1e12`` cut the iterations to 97 but moved
VOUT by 0.14 mV, and ``gmin=1e-10`` moved it by 4.5 mV, so neither is used. The code and the range are now control
voltages changed with alter, without a reset. Code 0 runs first, the code that an ideal string predicts from its
VOUT is taken as the centre, and the five codes around it run as a DC sweep. The code nearest the level is taken,
and the run fails when a neighbour of the chosen code was not simulated. On the nominal tt run this gave the same
codes and the same errors within 10 uV as the full scan. A sample takes about 30 s of one core for both ranges.

The 1.200 V range
-----------------

The benches take the range from the deck parameter ``range`` in ``benches/pins.sp``, which also defines the
range's output level (1.000 or 1.200 V) once. Nodesets start VOUT at that level and VG 0.15 V above it, and resistive
loads are sized as currents at that level, so the wake's 1 mA load is 1.2 kOhm and the ground-current bench's 50 uA
load is 24 kOhm in the 1.200 V range. The cycle measurement judges VOUT against the level of the range that the
sign-off passes in SIGNOFF_RANGE. The range-aware benches give the same 1.000 V figures as before to every printed
digit at tt. The loop bench also prints the loop gain at 10 Hz for the row loop_gain12, because its gain at 1 kHz
lies above the dominant pole at 5 mA and reads up to 0.8 dB low.

At ss -20 C, 1.62 V and 5 mA in the 1.200 V range VG settles at 1.464 V, 0.156 V below VIN. The loop gain at 10 Hz
falls to 19.7 dB (26.3 dB at tt and 30.5 dB at ff, also at 1.62 V) against 40 dB, and the rejection at 10 kHz to
21.5 dB. The smallest VDS - VDSAT over the amplifier's devices is still 28.4 mV at 5 mA, and the lvt output device
keeps 97 mV at 1 mA (333 mV at 1.000 V), yet the amplifier's gain at 1 mA falls from 55.9 to 42.2 dB, because the
output resistance of that long device falls well before its margin reaches zero. The saturation row is therefore
met while the gain row misses. Swept at ss -20 C, the loop gain reaches 40 dB at VIN 1.75 V and the rejection at
1.74 V, so from 1.75 V the range meets every row. The amplifier and the pass array were not changed in this step,
and both rows are pending with the headroom as their reason.

On the 747-unit string the 1.200 V wake at 1 mA took 2.24 us at tt and 2.73 us at ss, also at higher supplies, so
it was not headroom. The 2 pF over 1.46 pF capacitive divider gave FB 0.58 of each fast VOUT edge against 5/12 for
the taps, so the amplifier and the booster saw only 12-17 mV of error while VOUT rose, and the last 0.2 V closed with
the string's time constant. Three attempts on copies of the run decks showed where the fix belongs. A pre-charge
set for the 1.200 V level took 2.23 us, because FB overshot through the feed-forward and the booster pulled VOUT back.
0.70 pF more on FB gave 1.80 us at tt but 2.71 us at ss 85 C 1.62 V, and 1.34 pF (a capacitive ratio of 5/12) gave
1.44 us there. The present divider switches its own capacitor onto FB in the 1.200 V range (see the trimmed divider
above).

Power sequencer
---------------

The sequencer's testbench instantiated the sequencer with its own copies of the wake and off counts, so the counts
that were built were never simulated (H6 in the design review). It now instantiates the sequencer as built, holds
READY against the 2 us wake limit, and holds every low EN against 1.5 times the EN filter's slowest sleep entry, that
is 699 ns against the built 750 ns. A wake count typed as 2 is a planted fault aimed at logic_bench. One of the test
mutants, a wake of eight clocks, puts READY exactly 2.0 us after EN and meets the limit, so that mutant now uses six
clocks.

RANGE and TRIM come from registers that load only while EN is low and stays low on the next clock, so a code never
changes in regulation and every wake starts on the code it regulates at. The testbench requests a new range and trim
in regulation and checks that the outputs wait for the next sleep. At 60% utilisation the flow failed detailed
placement after clock-tree synthesis, because hold buffers were added on the new request inputs. At 50% it routes
with no violation.

The mixed-signal run drives RANGE and TRIM from the sequencer's registers and includes a release with the request
back within the off time, so EN is low for exactly the minimum three clocks after regulation. After the EN filter
expires the clamp takes VG from about 1.05 V to some 45 mV within 0.1 us and then slowly on to 0 V, so a sleep entry
is counted as VG falling under 100 mV while EN is low.

Real-number model
-----------------

The model's recovery steps were matched to their due time within 2 fs of absolute time, which fails near 8 s of
simulated time, where doubles are 1.8 fs apart (H7). The model now runs on a 1 fs time unit and compares whole ticks
of ``$time``, and a test runs the same wake and load step at 1 us and at 10.5 s and finds the same output. The burst
record checks VOUT at the end of every burst against 1% of the model's own DC value.

The model takes RANGE and TRIM through a table of the divider's ratio at every code from a block run, carries FB's
excess over that ratio as a state (FB sits at VOUT in sleep with the cut-off open, and the feed-forward capacitor
lifts it on a fast edge), sleeps at the level where the clamped array still carries the load, and settles through
the loop's second pole from the loop run. On the 747-unit string this matched the transistors' wake (5.2% and 1.6%
at tt in the two ranges), where a model with FB loaded by 0.5 pF alone came out 35% slow.

On the present string the transistors wake in 0.50, 0.73 and 0.54 us at tt, ss and ff, and the model misses
model_wake at every corner. Three attempts, each at tt on the clean design:

1. The model as fitted to the 747-unit string, its feed-forward share and relaxation from the loaded divider run:
   0.772 against 0.502 us (53.8%).
2. The amplifier's view of FB's error carried through the pre-charge by the second pole, so that the loop starts
   from the error it has seen: 0.657 against 0.502 us (30.9%), and 55.2% at ss and 34.6% at ff (model fast).
3. The booster joining the wake's settling once FB leaves its band: 0.669 us (33%).

A probe of the transistor wake at tt shows why. After the pre-charge ends (0.27 us) FB stays within 4 mV of VREF,
yet VG keeps rising at about 0.25 V/us for another 0.25 us, because the amplifier's output stage still delivers about
1.9 uA, four to five times what its transconductance gives for that error, while its internal nodes recover from
slewing through the pre-charge. The model has no such recovery, so it reaches 0.984 V early and then crawls at the
loop's small-signal rate. Its crossing of the 1% band is also sensitive: a feed-forward share of 0.55, 0.58, 0.64 and
0.70 gives 0.34, 0.36, 0.66 and 0.77 us. model_wake and model_wake12 are pending. Because the model row misses, ``make
model-params`` refuses to write new parameter files, the committed ones predate the divider table, and the sequencer's
testbench cannot run on them, so logic_bench and the two faults aimed at it are pending too. With parameter files from
the runs of attempt 2, kept outside the project, the testbench gives no failure at the three corners and 131 on the
short wake count.

On the copy with the doubled amplifier mirror, the final model misses by 15.4% (tt), 64.4% (ss) and 46.5% (ff) in
the 1.000 V range, and by 19.1%, 42.0% and 6.2% in the 1.200 V range. The second pole (3.4 MHz at tt on that copy)
moved its wake by about 1%.

Icarus has no associative arrays with string keys, does not match literal text after ``%d`` in ``$sscanf``, and
returned 1 from ``$isunknown`` of a known concatenation, so the model's parameter reader works around each.

Crossings of the 1.200 V range and the trim
-------------------------------------------

``make crossings-range`` ran the benches of the 1.200 V rows on the final divider at every process, at -20 and 85 C
and at 1.62 and 1.98 V, with RANGE high. The loop gain at 5 mA and the rejection at 10 kHz miss at every crossing at
1.62 V (19.5-30.5 dB and 21.3-31.7 dB) and are met at every one at 1.98 V. The wake takes 1.84 us at ss 85 C 1.62 V,
the slowest crossing, and peaks at 1.282 V at ff 85 C 1.62 V. The undershoot reaches 115.7 mV at ss 85 C 1.62 V,
the phase margin is at least 65.2 degrees, the line drop at most 4.1 mV and the amplifier's smallest saturation
margin 27.7 mV. The output without mismatch stays within 1.1942-1.2009 V. Ground current, a row at tt only, reaches
65.6 uA at ff 85 C 1.98 V.

The trim bench ran at the same crossings of process and temperature in both ranges (``make crossings``, 10 samples
each, judged at VIN 1.62 and 1.98 V in every run). The trimmed output holds within 2.75 mV in the 1.000 V range at
every crossing. In the 1.200 V range it misses at ss -20 C (4.8-6.7 mV over the samples) and in some samples at
tt -20 C (up to 5.3 mV), always at VIN 1.62 V and 5 mA where the headroom is least, and holds within 4.7 mV at
ss 85 C and 4.2 mV at ff.

Run times with the trim and the 1.200 V range
---------------------------------------------

The ``.ci/run`` of commit f95edb4 took 32 min 16 s on 8 cores, while crossing runs outside CI took about three of
them: 1541 s for the rows of ``signoff/jaldo.toml``, 316 s for its five planted faults, under a minute for the core's
configuration and 21 s for the tests. The longest single runs were ``cycle`` and ``glitch`` (6.5-7 min a corner),
then ``step``, ``dropout``, ``model`` (3.7 min at tt alone) and ``cosim`` (1.3 min a corner). The mismatch runs are the
largest share of the work: 120 ``dc`` runs of about 45 s each (30 samples at three corners in the 1.000 V range and
10 in the 1.200 V range) and 30 ``trim`` runs of about 30 s each for both ranges. The div bench steps 32 codes at
three temperatures in one run of about 55 s. A second ``.ci/run`` of commit 1227505, with nothing else running on the
machine, took 25 min 24 s: 1158 s for the rows and 297 s for the faults.

The div bench ran at the same crossings in both ranges, also at 1.62 and 1.98 V (24 runs). Every trim row and the FB
pole hold at each: LSB 0.3248-0.3296%, worst step 1.104 LSB, span at least -4.94% and +5.13%, drift at most
0.088 mV, and the FB pole at least 13.2 MHz (ff, 85 C, 1.98 V, 1.200 V range).
