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
two output devices removed the same circuit settled in 0.91 us with a 1.018 V peak. The fix is described under
the booster rework below.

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
(66.2 degrees at tt, from 60.9 degrees).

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
