jaldo datasheet
===============

jaldo is a capless low-dropout regulator on SKY130 that supplies a 1.000 V island from the 1.62-1.98 V rail. Its
pass device is an array of native NMOS transistors (nfet_03v3_nvt) working as a source follower, with its gate
driven from VIN by a single-stage error amplifier. The native device's threshold is near zero, so the gate needs no
charge pump, and the follower's output pole stays high enough that 100 pF of MIM on chip is the only output
capacitance. A wake block clamps the gate in sleep and pre-charges it on enable, so the output is back in
regulation within about a microsecond.

Every figure in this datasheet is from the schematic with estimated wire loads. No block has been laid out yet.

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
     - 1.000 V, 50 uA to 5 mA, 100 pF on chip
   * - VREF
     - input
     - 0.5 V reference, up to 10 kOhm source resistance
   * - EN
     - input
     - CMOS level from VIN, high to regulate
   * - VSS
     - ground
     -

Operation
---------

In regulation the amplifier compares FB, half of VOUT from a res_high_po divider, with VREF and drives VG. The
dominant pole is at VG, and the second is at VOUT at gm of the pass array over 100 pF. The divider cell also
carries a 30 uA minimum load, so the follower never runs below 80 uA.

When EN falls, the bias, amplifier, booster, divider and minimum load are cut and VG is clamped to VSS. The native
array still conducts at VGS 0, so an unloaded VOUT is held by that current against the output's leakage and moves
only slowly. Sleep current is read over the last 100 us of a 1 ms transient, from VOUT at 0 V and at 1 V.

When EN rises, the clamp releases within a few ns and a pull-up charges VG to an absolute level near 1.15 V, set by
a comparator against VREF, while the bias starts. The pre-charge ends when VG reaches the level, and the amplifier
settles the rest.

A booster in the wake block helps the amplifier when FB leaves a dead band around VREF. A small native pair
compares FB with VREF, and mirror ratios set the band's edges, where the booster first conducts 100 nA, near
+-8 mV at FB. Beyond an edge the booster sources or sinks current at VG that grows with the error, to 5.5-14.5 uA
at 100 mV. A replica of one pass finger (gate VG, source VOUT) limits both outputs to about the replica's current,
so at light load the booster can neither pull VG far below its light-load level nor lift it far above. Inside the
band the booster is idle, so the amplifier alone sets VOUT and the phase margin.

Characteristics
---------------

RESULTS_TABLE

Plots
-----

The plots are made by ``make plots`` from the schematic at the three corners and are committed in doc/plots.

.. image:: plots/cycle_tt.png

.. image:: plots/wake.png

.. image:: plots/step.png

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - jaldo_bias
     - beta-multiplier current reference with start-up and power-down switches, IB_EA out
   * - jaldo_ea
     - native input pair, NMOS cascodes, lvt PMOS mirror load, MIM compensation at VG
   * - jaldo_pass
     - 200 fingers of nfet_03v3_nvt, W 4000 um, L 0.6 um
   * - jaldo_div
     - two interleaved res_high_po strings with dummies, cut-off switch, feed-forward MIM, 30 uA minimum load
   * - jaldo_wake
     - EN buffer, VG clamp, VG pre-charge with its one-shot, VG booster with its dead band and its replica of a
       pass finger (this cell also takes VOUT)
   * - jaldo_cout
     - 100 pF of cap_mim_m3_1 from VOUT to VSS
