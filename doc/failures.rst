Design failures
===============

Each entry gives what was seen, its cause and the fix that went into the
circuit or the testbench.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With a long Md against a short Mref the output rose by 400 to
       1400 ppm/C in temperature sweeps of the whole circuit at tt, never
       falling below the bias tempco.
     - In this kit the threshold slope of a 1 to 4 um nfet against a 20 um
       one has the opposite sign to the one the compensation assumed, and it
       changes between length and width bins.
     - Md is the short device (W 2, L 1.8) and Mref the long one (2 x 10 um,
       W 3.5). The Md width is part of the tuning, since the slope moves by
       hundreds of ppm/C between 0.5 and 4 um.
   * - The Oguey current rises by about +1300 ppm/C with strong curvature
       in block runs at tt, not the +600 ppm/C of the budget.
     - The triode and its gate diode must sit in the 0.55 to 1 um width bin,
       where the mobility exponent is about -1.3.
     - The core compensates the slope. The box figure at tt is then set by
       the curvature of the bias, about 150 ppm/C.
   * - The Oguey stayed at zero current with PB pulled low.
     - PCAS stays near VDD without current, so the pfet cascodes never
       conduct.
     - A pfet from PCAS to VSS gated by PB. It is an lvt device in its own
       n-well tied to PCAS, because body effect left a standard pfet at about
       1 nA at ss, 0 C, 1.6 V.
   * - The Oguey gave only leakage with the triode and its gate diode of equal
       size, and moved by 8% across process with equal widths.
     - A solution needs the triode's W/L well above the gate diode's, and the
       active-width corner shifts both devices.
     - Triode W/L about 4.9 times the diode's, and a width ratio of 1.5 so
       that the width corner cancels to first order.
   * - A 30 nA start-up pull held for 100 us did not start the Oguey.
     - The triode gate node holds about 7.6 pF and needs about 5 pC before the
       loop sustains itself.
     - The injector is held until the Mref branch is sensed running, never
       released on a timer.
   * - The bank's source had only 68 Gohm at ff, 70 C.
     - A pfet cascode of L = 2 um, at the lower edge of its length bin.
     - L = 4 um.
   * - The CTAT follower had 48.6 degrees of phase margin in the stability
       testbench at tt.
     - The pfet load's mirror pole lies close to the unity crossing at
       20 kHz.
     - 1 pF of MIM on VCTAT moves the crossing to 9 kHz and gives 68 degrees
       at every corner.
   * - After the resize the output was still 16% high 2 ms after a 10 us
       ramp at tt (t90 2.4 ms), settling with a mode of about 1 ms.
     - The triode gate node carried about 900 um2 of long gates (7.7 pF)
       against a gate drive of 0.43 Ibias. Extra capacitance on that node
       alone slowed the mode in proportion, while 4 pF on PC or a second
       MIM on VCTAT changed nothing.
     - The gate drive is one pfet unit (about Ibias) and the gate diode 24
       segments in place of 52, at the same current density. The mode is
       now about 0.4 ms.
   * - With the faster gate drive the box tempco rose from 117 to 650 ppm/C
       at tt.
     - The Oguey slope moves with the length of the gate-diode stack, and
       Md cannot take it back: at L under 2 um it falls into the next length
       bin, where a shorter Md raises the slope (1350 ppm/C at 1.5 um).
     - The gate diode count sets the slope (least near 24 segments) and the
       Mref segment length, 6.4 um, trims the output back to 10 nA.
   * - A DC start-up whose sense device had its source on VSS released at
       VDD near 1.2 V on a 10 ms ramp at ff, 70 C, and the loops then fell
       to 0.07 nA and stayed there.
     - The PTAT loop ran on its own with Mref off (VCTAT at 20 mV) and VX
       at 0.6 V, so gate22 stood at 1.07 V and a sense device from VSS
       conducted strongly.
     - The sense device sits on VX like M22, so it carries current only with
       the Mref branch running, and release needs that current to pass a
       copy of the drive.
   * - The supply step moved the outputs by about 26% during its 1 us edge
       and by under 2% after it.
     - Displacement current through the drain junction and gate overlap of
       the bank's output cascodes (W 16/L 4 pfet, W 10/L 2 nfet), about
       6.6 fF at 0.35 V/us.
     - Cascodes of the same W/L but a quarter of the size. The source's
       cascode at L = 1 um has less output resistance at ff, 70 C than the
       earlier L = 4 um, and the line rows still hold.
   * - Mismatch by sensitivity stayed at 2.82% after the resize, against a
       design target of 2.4% (the row's 3% over 30 samples is met at 2.86% on
       the schematic and 2.96% with the drawn leaves extracted).
     - The PB diode Mp2 (1.41%) and Md (1.20%) remain the largest terms.
       Md and Mref doubled to 16 fingers with the bank's pfet stacks doubled
       gave 2.63% by sensitivity but 3.18% over the 30 samples. Doubling the
       PB line as well (Mp1, Mp2, the gate drive, Mb1, the ncas feed) with M1
       and M2 gave 2.31% and 2.72% over 30 samples, but start-up t90 at ss,
       0 C then rose to 1.96 to 2.11 ms for every injector size tried (PB
       then holds about 8,000 um2 of gates, and an injector strong enough to
       slew it overcharges the triode gate node). Injecting from PB into NB
       in place of VSS never started the Oguey.
     - Not fixed. The design stays at 2.82% by sensitivity. A start-up that
       bounds the triode gate node's charge would allow the larger PB line.
   * - After VDD dipped from 1.8 V to 0 V for 50 us, or sagged to 0.6 V for
       1 ms, every output stayed at 10 to 80 pA at tt, ss_cold and ff_hot,
       10 ms after the supply's return. From a 10 us ramp each output peaked
       at 27 to 38 times its final value.
     - The start-up latched its released state on a node (run) that the
       returning supply coupled up to about 1 V, where it also held the
       injector's drive off, so only junction leakage could undo it. The
       injector pulled PB and PC with a few hundred nA until the Mref branch
       was sensed, so every line overshot.
     - The decision node is coupled to VDD by 0.8 pF, so every return of the
       supply ends in injection, and an always-on diode chain pulls it toward
       injection while the sensed Mref current is low. While injecting, a
       reference of about two threshold voltages across a long nfet sets the
       release threshold and the clamp levels, and PB and PC are pulled hard
       only down to a replica of the bias unit. The brown-out rows hold at
       every corner and crossing, and the peak is 1.9 to 2.1 times.
   * - A threshold built from an always-on chain of three diodes missed the
       dead loops after a sag at ss, 0 C.
     - The chain carries 0.05 nA at ss, 0 C, 1.6 V and 5.5 nA at ff, 70 C,
       1.95 V. At the cold corner a loop left with a few percent of its
       current by charge on VCTAT and gate22 senses above it, and at the hot
       corner a tenth of the chain would already sit near the release.
     - The chain only pulls toward injection. The decision to keep injecting
       compares the sense with the injection reference, and the supply's
       return re-arms the injection through the kick capacitor.
   * - A reference from a strong-inversion pfet with its gate on VSS put the
       PB clamp at 0.45 times the final current at ss, 0 C, 1.6 V and at 2.9
       times at ff, 70 C, 1.95 V, so the first was slow and the second
       peaked at 4 times.
     - Its current goes with (VDD - VT) squared, and the supply's 22% range
       alone gives a factor of 2.2.
     - The reference is two wide nfet diodes at about two threshold voltages
       driving a long nfet in strong inversion, fed by that pfet. It does not
       follow the supply and falls with temperature, where the loops are
       fast: 41 nA at ss, 0 C, 37 nA at tt, 25 nA at ff, 70 C.
   * - With PB and PC pulled to their final levels, the start-up still took
       2.5 ms with three times the gate area, and settled with a 0.9 ms tail.
     - The triode gate node settles by itself in about 0.3 ms (0.9 ms with
       three times its gate area), and any gate error left at release
       decays with that time.
     - A follower from a six-segment replica of the gate diode precharges
       the gate to just below its final voltage. The follower's bias, pulled
       from the gate node, keeps the gate from overshooting while the bias
       loop is clamped.
   * - The tail boost of the CTAT pair at four units lifted the start-up
       peak from 1.8 to 3.1 times at ss_cold.
     - A larger tail takes the pair out of weak inversion and shifts its
       built-in offset, so VCTAT and Mref's current rise while injecting.
     - One unit.
   * - The release inverter's threshold near 0.63 V at ss, 0 C left kick
       resting at 0.45 to 0.55 V after a slow sag at fs, 0 C, 1.6 V, released,
       with the loops recovering for 3.7 ms.
     - A dead loop's leftover sense current balanced the always-on pull with
       kick below the inverter threshold.
     - A weak pfet (0.42/20) and a strong nfet (3/1) set the threshold near
       the nfet threshold voltage.
   * - At the crossings the start-up misses four corners: every start-up
       and brown-out time is 2.09 to 2.41 ms at sf, 70 C, 1.6 V, the peak is
       3.17 and 3.53 times at fs, 0 C, 1.8 and 1.95 V, and the slow sag takes
       2.30 ms at fs, 27 C, 1.6 V (``make crossings`` with
       CROSSING_BENCHES=startup, doc/crossings_startup.rst).
     - The injection reference goes with the square of the nfet threshold,
       so it is weakest with fast nfets hot at low supply and strongest with
       slow nfets cold at high supply, while the PB and PC clamps follow a
       pfet replica.
     - Not fixed, and listed as pending. At a fixed feed a reference built the
       same way from pfets moves the other way between sf and fs (51 against
       45 nA cold, 26 against 23 nA hot), so half of each would cancel the
       skew; that is the next attempt.
   * - Narrow copies of a mirror gave a sense gain of 4 where the widths
       asked for 40, and an injection reference twice as strong as planned.
     - The 0.5 um pfet bin has a lower threshold than the 10 um one.
     - Every ratio in the start-up is a count of equal units.
   * - Every nfet of W 0.42 um and L 20 um left ss, 0 C without an operating
       point at zero supply, and the transient stopped at its first step.
     - That bin's ss model has a singular source node at zero bias.
     - The start-up's nfets in long stacks use W 0.5 um.
   * - With three times the gate area on PB and on the triode gate, t90 was
       1.76 ms at tt, 1.56 ms at ss_cold and 2.04 ms at ff_hot after a 10 us
       ramp, and 2.04 ms after a 1 us ramp at ff_hot (``make startup-3x`` at
       862a177). The circuit itself took 1.38 to 1.51 ms.
     - The outputs stay near zero for 0.3 to 0.5 ms while the pair tail, about
       10 nA, slews the gate of the CTAT load mirror (mir) from VDD, so VCTAT
       and the Mref branch come up late. Once the sense passed its threshold,
       it still had to discharge the 0.8 pF kick capacitor from VDD to the
       inverter threshold, about 0.25 ms, while the clamps held the outputs at
       1.5 to 1.8 times their final value and the triode gate rose past its
       final voltage. The overshoot at release and its tail are the triode
       gate settling back.
     - Two long nfet diodes clamp kick near 1.1 V, so release follows the
       threshold within about 0.1 ms. The three-times copy reads 1.33 ms at
       tt, 1.49 ms at ss_cold and 1.30 ms at ff_hot after a 10 us ramp, and at
       most 1.62 ms at any ramp or brown-out point (``make startup-3x`` at
       5b8a906). The slew of mir is left as it is, since a pull on it needs a
       port on the drawn pair.
   * - Gating the always-on pull off while injecting, so that release compared
       the sense with the hysteresis unit alone, left the three-times copy at
       3.47 ms after the slow sag at ff_hot and 2.05 ms after the sag to
       0.8 V.
     - After a slow return the loops run at about half their current. With
       the pull gated the start-up releases at once, and the loops finish on
       their own at the triode gate's slow mode.
     - The pull stays on. Its copy and the chain's pfet diode are drawn at four
       times the area, and the release threshold, taken over 30 mismatch
       samples of the start-up with its sense current swept slowly, holds by
       13, 12 and 7 sigma at tt, ss_cold and ff_hot.
   * - A reference built from both flavours, for the crossings where the
       start-up misses its rows, did not hold the three-times copy. With the
       nfet reference at half its strength beside a pfet half of the same
       form (nfet feed, two wide pfet diodes, a long pfet output mirrored into
       pp), sf, 70 C, 1.6 V started in 1.60 ms in place of 2.36 ms and the
       peak at fs, 0 C, 1.8 V fell from 3.17 to 2.85, but fs, 0 C, 1.95 V
       still peaked at 3.42, both slow sags stayed at 2.30 to 2.34 ms, and the
       three-times copy took 2.00 to 2.73 ms at ss_cold and 2.04 ms at
       ff_hot. Weighted 4 to 3 toward the nfet half, sf, 70 C, 1.6 V took 1.97
       to 2.34 ms, fs, 0 C, 1.95 V peaked at 3.23 and the copy took 1.74 to
       2.64 ms at ss_cold.
     - The pfet half is weakest cold and strongest hot (10 nA against 20 nA
       for the nfet half at ss_cold, 22 nA against 13 nA at ff_hot), so it
       cancels the skew between sf and fs but adds where the loops are fast
       and takes away where they are slow.
     - Not fixed. The nfet reference stays, and the crossings stay on the
       pending list.
   * - Areas in proportion to abs(S) A, with every matched group at one unit
       (the PB unit as three 30/20 segments, the core's pfets the same, M21
       and M22 at 8/16, M1 and M2 as two 14/14 segments, the CTAT load at
       16/16, the pair at W/L 30 and Md at twice the current), gave 2.01% by
       sensitivity at tt but a start-up of 2.76 ms at tt.
     - Every line the start-up charges grew at once. After release the bias
       loop and the triode gate settle at a slow mode of about 0.8 ms, and the
       larger CTAT load slews its gate later.
     - The core's pfets and the CTAT load went back to their earlier size, the
       start-up brakes the triode gate with a quarter unit more and pulls the
       pair tail with two units (2.16% by sensitivity). That first resize is
       the first of three attempts at the stretch mismatch row.
   * - With the PB unit at three 30/20 segments and the sense device at
       M22's larger unit, the slow sag to 0.6 V took 2.44 ms at ff_hot, and
       at ss_cold the reference was still 35% low 3 ms after the supply
       returned. A 27/18 unit took 2.07 ms at ff_hot, and a second gate-drive
       unit with a second gate diode took 2.13 ms from a 10 us ramp there.
     - After a slow return the loops run at 2 to 30% of their current, above
       the start-up's injection threshold, and recover alone at the bias
       loop's slow mode, which the PB line sets. A sense device on the larger
       unit moves its current against the release threshold.
     - The PB unit is three 24/16 segments, 1,152 um2, and the sense keeps its
       4/8 segments. This is the second attempt. The third, Md at three units
       with 24 fingers, took 2.13 ms from a 10 us ramp at ff_hot.
   * - M1 and M2 as two 14/14 segments took the start-up at ss, 70 C, 1.6 V
       from 2.84 to 3.70 ms and lifted the output at 70 C by 1.2%.
     - NB holds 3.5 times the gate area and charges from Mp1 while the weak
       injection reference at that corner holds PB high. The joints of the
       stacks add junction leakage on the bias loop.
     - M1 and M2 keep their 8/16 unit. The start-up at ss, 70 C, 1.6 V still
       takes 2.84 ms against 2.06 ms before the resize, which is recorded with
       the crossings on the pending list.
   * - The box temperature coefficient at tt rose from 252 to 272 ppm/C
       with the pair at W/L 30 and Md at 2.05 um, and no length of Md brings
       it near 150 ppm/C. On the schematics at eight temperatures, Md at 1.9,
       2.0, 2.05, 2.1 and 2.2 um gave 225, 327, 260, 235 and 293 ppm/C, and
       the best linear tilt of each curve still leaves 214 to 231 ppm/C.
     - The curve's curvature sets it (204 to 223 ppm/C from the parabola
       alone), and the hot end rises like junction leakage. Without the
       pair's drain junctions the output at 70 C falls by 1.7%. The drain
       leakage of the two pair halves scales with their widths while their
       currents are in the ratio the built-in offset needs, so the leakage
       shifts the offset at any width for a given tail voltage.
     - Md at 2.1 um, which reads 222 ppm/C at tt on the extracted leaves and
       brings ss_cold from 412 to 354 ppm/C; the stretch row tc_typical
       stays missed. A pair at L 3 in place of 4 (less drain area for the
       same W/L) gave 235 against 301 ppm/C in an earlier cut, but costs 0.1
       of variance in mismatch and 0.3 UT of tail headroom at ff_hot. The
       earlier cut, the Md length and the shorter pair are the three
       attempts.
   * - After a 10 us ramp at tt, 1.6 V, 70 C the start-up took 2.37 ms on
       the extracted leaves and 2.39 ms on the whole extracted top, against
       2 ms. No testbench ran typical transistors at low supply and high
       temperature.
     - The injection reference fell from 44 nA at 0 C to 15 nA at 70 C at
       1.6 V, because its two wide diodes in weak inversion lose about
       2.7 mV/C together while the long nfet's threshold loses about 1 mV/C.
       The PB clamp, the pulls and the triode gate's precharge scale with
       it, so the start-up released with the triode gate 53 mV low and the
       outputs at 86%, and the bias loop finished alone, falling back under
       90% near 2.2 ms.
     - The reference diodes are W 1 um in place of 10 um, in moderate
       inversion, and the long nfet has 22 segments in place of 10: 23 nA at
       that corner, 40 nA at tt, and 19 to 61 nA over every corner and
       crossing in place of 11 to 66 nA. The release hysteresis is a quarter
       unit in place of a third, which keeps release at ff_hot at 0.57 nA of
       sense current. The corner reads 1.64 ms. A higher precharge alone (the
       gate replica at 8, 10, 12, 14 and 24 segments in place of 6) read
       2.35, 2.31, 2.28, 1.63 and 1.77 ms there, while at 14 segments the
       precharge at ff, 0 C, 1.95 V already sat 8 mV below its final value;
       without the brake on the triode gate it read 1.89 ms, but 1.95 and
       2.07 ms at tt and ss_cold (signoff sim probes with the start-up from
       its schematic among the extracted leaves). Over the 45 crossing
       corners the 10 us start-up now misses only at sf, 70 C, 1.6 V, in
       2.33 ms in place of 3.35 ms (doc/crossings_startup.rst).

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After the mismatch resize the tempco testbench read 1440 ppm/C at
       ss_cold, falling from 10.26 nA at 0 C to 9.27 nA at 70 C.
     - At ss, 70 C, 1.6 V the resized circuit takes 2.8 ms to start, so the
       average from 3.5 to 4 ms still read the start-up's tail (1.2% low at
       4 ms, 7.5% at 3 ms). Run for 8 ms the point reads 10.25 nA.
     - The iout, tempco, line and power testbenches and the model's
       transistor points average 5.5 to 6 ms after power-up, 0.07% from the
       settled value at that point. The slow start there was mended later
       with the injection reference's diodes in moderate inversion (see
       Circuit): the whole top starts there in 1.77 ms after a 1 us ramp.
   * - The datasheet's supply-step plot refused the step testbench's
       waveform, whose time column repeated near 1.1 ms.
     - The waveform was written with six digits, too few for the short time
       steps at a supply edge.
     - Twelve digits, as in the start-up testbench.
   * - The injector current alternated between +110 and -110 pA from one
       time step to the next after settling in the startup testbench, and a
       settled output current of the bank moved by 1.4% between steps in its
       block runs.
     - Trapezoidal integration rings on capacitor currents once the time
       step grows.
     - Every testbench uses Gear integration.
   * - The output read 10.0 nA at 1.5 to 2 ms and 9.49 nA at 10 ms in the
       iout testbench at tt.
     - The Oguey settles with a mode of 0.35 to 0.7 ms, set by the triode
       gate node.
     - Settled figures are averaged over 3.5 to 4 ms, and the start-up
       testbench runs for 6 ms.
   * - The stability testbench found every loop at zero current.
     - The operating point of a PWL supply is its value at time zero.
     - The supply has a DC value of {vdd} beside its ramp in that testbench,
       and the operating point is seeded and checked against the settled
       transient.
   * - The PTAT loop showed a peak gain of 4.2 with voltage injection alone
       in the stability testbench at tt.
     - Above a few kHz the gate side of the break (five M22-sized gates) has
       a lower impedance than the M21 diode side, which voltage injection
       assumes is never the case.
     - Voltage and current injection at each break, combined as the
       two-injection return ratio.
   * - Sweep results vanished between temperature points.
     - Each ngspice analysis opens a new plot, and vectors made by let stay
       in the old one.
     - Sweep state is kept in the const plot.
   * - A variant with its gate-drive units removed failed its operating
       point at ss, 0 C with a singular matrix.
     - The wire loads of the removed joints were left on nodes with nothing
       else attached.
     - Each wire load goes with the joint it belongs to.
   * - The noise testbench stopped with "Too many iterations without
       convergence" after its operating point had converged at 10.04 nA.
     - The supply named as the noise input had no AC value.
     - The supply carries an AC value of 1, and the testbench prints the
       operating currents beside the noise so that a run at zero current
       shows.
   * - A copy whose start-up never injects sat at 1.6 pA, and the start-up
       testbench printed t90 = 0 ms after every ramp and brown-out.
     - t90 was taken against each run's own final value, and a dead output is
       settled too.
     - A final value more than 12.5% off 10 nA holds t90 at the end of the
       run. The planted fault with one sense pull-down unit on VDD reads 6 ms
       on dip_train_recovery.
   * - With every block extracted, one run of the power testbench took
       2 min 44 s against 33 s on the schematics, and a 10 us ramp of the
       start-up testbench 271 s at ff_hot.
     - While a 10 us ramp crosses the region where every device is off, a
       first time step of 1 us is cut again and again, and about 4,500 of
       the run's 6,100 time points lay in its first 5 us.
     - The start-up testbenches take a first step of a thousandth of the
       ramp, within 10 ns and 1 us, and the iout, tempco, line, power, step
       and stability testbenches power up by a 1 us ramp. The brown-out
       rows apply their dips 3 ms after a 1 us ramp; the start-up rows keep
       the ramps that they name. A 10 us ramp at ff_hot takes 100 s with the
       same t90 to 0.1%, and the power testbench 51 s with the same power to
       0.0003%. The planted M22 fault is caught by ptat_core's own row, a
       6 ms run of the core, in place of the model testbench's block runs at
       every corner.
   * - Slow ramps of the start-up testbench stalled on the extracted
       circuit: the 50 ms ramp at tt did not finish in 30 minutes, and the
       10 ms ramp at ff_hot took 2 to 6 minutes.
     - Near 70 mV of a slow ramp the joints of the start-up's off stack Mo1
       to Mo10 chattered at 1e8 V/s and the step fell to 2 ps. They are bare
       diffusions of 0.07 um2 a side with no wire capacitance, so their
       voltage is set by the junctions' gmin of 1e-12 S while the stack is
       off. Tried on the stalled runs: a gmin of 1e-14 S everywhere (cures
       the 50 ms ramp at tt, stalls the 10 ms ramp at ff_hot and slows the
       model testbench's DC sweeps past 30 minutes a corner), first steps of
       10 ns and 1 us, maximum steps of 5 and 2 us, rshunt of 1e13 to
       1e15 ohm, vntol of 3 and 10 uV, reltol of 1e-4, pivrel, KLU,
       trapezoidal integration and maxord 2. That gmin also moves the
       outputs by about 55 pA, 0.55% at tt.
     - A ramp of 20 ms or more runs with gmin at 1e-14 S, which takes the
       50 ms ramp at tt to about a minute; every other run keeps the
       default.
   * - With the start-up's injection reference diodes in moderate
       inversion, the 50 ms ramp at sf, 70 C, 1.6 and 1.8 V ran past the
       crossing run's hour, where the start-up before it took about
       3 minutes.
     - While the supply was below 50 mV, the bare joints of the gate
       replica stack (gx1, gx2) and of the long reference nfet (o6, o7)
       chattered by about 0.1 mV from one Newton iteration to the next, a
       hundred times the default absolute voltage tolerance of 1 uV. A
       gmin of 1e-12, 1e-13 or 1e-15 S did not help. Cut at 2 ms, the deck
       ran 25 s at 100 uV and 88 s at 10 uV, and had not ended after 400 s
       at 1 uV.
     - A ramp of 20 ms or more also runs with vntol at 100 uV. At 10 uV
       the 50 ms ramp took 45 minutes at ff_hot and 53 at ff, 70 C, 1.6 V,
       near the testbench's hour. At 100 uV it ends in 35 to 93 s at sf,
       70 C, 1.6 and 1.8 V, ff, 70 C, 1.6 V, tt and ff_hot, with the same
       t90 and peak as at 10 uV (or 1 uV at ff_hot) and the final outputs
       within 0.002% of 10 nA.
   * - With every leaf extracted, the slow sag (0.6 V in 1 ms and back in
       1 ms) left the outputs at 3.6% of 10 nA 6 ms after the return at
       ss_cold, with the injector released at 1.9 pA, and took 4.5 ms to
       recover at tt; at ff_hot it recovered in 1.2 ms. With three leaves
       extracted the same row read 0.88, 0.88 and 1.00 ms.
     - The kick capacitor of 0.8 pF had almost no margin over the sense
       pull-down during a 1 ms return. On the schematic kick crossed the
       inverter when the supply was back at 1.3 V; with the drawn start-up
       it peaked at 0.43 V, just under the inverter, and never injected, and
       the loops were left at a few percent, where the sense holds kick low
       and the bias loop's slow mode takes many milliseconds. Taking the
       extracted capacitance off the sense lines alone (about 45 fF on sn,
       against some 600 fF of gate, and 40 fF on SENSE) brought the row back
       to 1.0 ms, and so did the kick capacitor at 1.15 pF, while 1.0 pF
       still failed (signoff sim probes of the slow sag at ss_cold with the
       extracted netlist edited, one change at a time).
     - The kick capacitor is 28 x 28 um, 1.6 pF, over the start-up's pfet
       rows in the same leaf area. The slow sag reads 0.87, 1.00 and 1.22 ms
       at tt, ss_cold and ff_hot; the larger capacitor takes longer to
       discharge at release, and the start-up after a 10 us ramp reads 1.58,
       1.76 and 1.79 ms against 1.47, 1.63 and 1.68 ms before.
   * - With every leaf extracted, the model testbench ran past its
       30 minutes at each corner in CI.
     - Its transistor points still powered up by a 10 us ramp, whose dead
       region the extracted circuit crosses at nanosecond steps, as the
       other settled testbenches did before.
     - Its transistor points power up by a 1 us ramp like the iout
       testbench: about 55 s a point and 18 minutes a corner at tt, in a
       signoff sim run at tt. They now start from the operating point (see
       the next entry).
   * - The clean-clone CI of every configuration took 66 minutes, past its
       hour.
     - Each settled run of the whole circuit spent about three quarters of
       its time in the start-up after its 1 us ramp, at about 25 Newton
       iterations a time point (one run of the extracted top at tt: 42,339
       iterations in its first millisecond against 2,000 in the five after);
       the Oguey's gate-diode stack joints spike while its gate line rises.
       The two planted start-up faults left the whole circuit dead after a
       dip, and each run of it at tt crawled for ten minutes.
     - The iout, tempco, line and power testbenches and the model's
       transistor points start from the operating point at the full supply
       and still run 6 ms: over the top's 120 points of iout, tempco and line
       the outputs read within 0.03% of a 1 us ramp's, and 0.06% at ss,
       70 C, 1.6 V, where the ramp's run had not quite settled at 6 ms; tc
       moves by at most 4.7 ppm/C. A run takes a tenth of the time. ngspice runs with KLU in the
       whole-circuit configurations. Both start-up faults are caught on the
       start-up alone in its own configuration: Mk5's gate on VDD by the
       release row, and the kick capacitor on VSS by a new row that holds a
       return of the supply to injection with the sense at a dead loop's
       leftover.
   * - The model's Oguey block run still copied PB with two 20/20 units
       under one cascode, while ctat_bias copies it with two units of three
       24/16 segments under two cascodes since the mismatch resize, and
       md_units (Md's current over the copy) read 2.149 to absorb the
       difference.
     - The block run was not updated with the resize.
     - It copies PB exactly as ctat_bias does; md_units reads 1.000 at each
       corner and the model reads 0.32, 0.34 and 0.29% off the transistors
       at tt, ss_cold and ff_hot, against 0.47% before (signoff sim runs of
       the model testbench at the three corners).
   * - The first start-up return testbench let the kick capacitor on VSS
       read met at tt (126 nA of pull after the return).
     - Its sense rose over the whole 2 ms before the sag, so a start-up could
       still be injecting from power-up when the sag came, and the pull
       after the return was that injection's.
     - The sense reaches its settled 0.69 nA in the first millisecond, the
       sag comes at 3 ms, and a pull above 100 pA just before the sag makes
       the row read none. It reads 49.1, 70.5 and 82.4 nA at tt, ss_cold and
       ff_hot; the kick capacitor on VSS reads 0.017 and 0.013 nA at tt and
       ss_cold (at ff_hot the always-on pull alone still injects), Mk5 on VDD
       0.013 to 0.018 nA at every corner, and the kick capacitor at 0.8 and
       1.15 pF 0.014 nA at ss_cold (signoff sim runs of the testbench, the
       faults built on copies).
   * - The planted start-up and core faults, written as patches of the
       schematics, no longer changed any simulation once those blocks were
       drawn.
     - A drawn leaf is simulated from its extracted layout, so a slip in its
       netlist alone reaches only LVS.
     - Each planted fault of a drawn block is a slip in layout/core.py, built
       by make layout: Mk5's gate on the VDD track, the kick capacitor's
       bottom plate on VSS, and the second pair of M22 units with its gate
       line on VSS.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the first extraction of ctat_bias, the drains of its bias units
       (sb) and VDD were one net.
     - A stack's right-hand end was joined to a track on the left, so its
       metal1 line crossed the left-hand end's contact at the same height.
     - A net on a stack's right-hand end takes a track on the right, as in
       ctat_pair.
   * - The top cell is twice the area of its leaves (128,846 against
       64,921 um2).
     - The leaves stand in one row over one channel, so the row takes the
       184 um height of oguey_bias, whose arrays are stacked in one column.
     - Not mended. A second row over the same channel, or oguey_bias in two
       columns, would take the top towards the sum of its leaves.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With Md fed by two bias units the model read 54% off the transistors
       at every corner.
     - The model multiplied the Md to Mref ratio by the bias current, where
       Md now carries twice it.
     - A parameter md_units, Md's current over the bias current, fitted from
       the reference and bias block runs (2.15 at each corner). The model
       reads 0.48 to 0.50% off.
   * - The first fit of the model read 0.94% off the transistors at tt and
       fell by 0.9 %/V with the supply, where the transistors rise by
       0.4 %/V.
     - The Md to Mref ratio was fitted over VX from 20 to 70 mV, where the
       triode factor alone leaves a bow of 2.6%. The supply term, fitted
       jointly with it, took up the offset between the VX sweep and the
       supply sweep.
     - VX is swept from 1.55 to 1.85 UT at each temperature, Mref's barrier
       lowering has a term of its own, and every supply term is the slope
       within each temperature of a separate supply sweep. The model reads
       0.25% off the transistors at tt.
   * - The core's block run gave VX of 125 mV and 110 nA of copy at
       -20 C and 6 nA.
     - With the start-up in a DC sweep, the solver found the state before
       release, with the injector sinking PC.
     - The core's block run carries the start-up's sense diode alone. The fit
       fails when any block figure lies more than 5% from its equation.
   * - The block runs took minutes for each temperature under signoff, and
       seconds in a plain ngspice run.
     - The kit's HSPICE-compatible mode, which signoff sets, starts every DC
       point with gmin stepping.
     - The sweeps use fewer points (supply in 0.15 V steps, eight
       temperatures), and the whole testbench takes about four minutes a
       corner.
   * - Above about 80 C the bias current, the Md to Mref ratio and the core
       copy rise faster than any smooth fit of the 0 to 70 C range allows.
     - Junction leakage grows about twofold every 8 C there.
     - Not modelled. The block runs span -40 to 80 C and the model is stated
       valid there; the long sweeps record how far it departs above.
