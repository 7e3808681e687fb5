Design review
=============

The plan was read against the specification and the kit's model files before
any sizing, and each fault below was shown with a worked case. A second reading
of the revised plan added S1. Each finding is closed by a change in the circuit
or in a testbench, and the last column names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In weak inversion the nfet Early voltage is held near 8.5 V by DIBL at
       any length, so an uncascoded CTAT follower and bias copies move the
       output by tens of percent per volt.
     - misses line
     - Every device whose drain follows VDD in oguey_bias, ctat_gen and
       ptat_core is cascoded, wide-swing. The CTAT pair has cascodes on both
       its inputs and its load.
     - line at every corner; crossing runs
   * - R2
     - The kit's bins stop at L = 20.2 um, while the bank and the Oguey triode
       need longer channels.
     - blocks the netlist
     - Long devices are series stacks of segments of at most 20 um with a
       common gate.
     - sink_mismatch; LVS of the drawn stacks in ref_mos, ctat_pair and
       mirror_bank
   * - R3
     - The body of M22 is on VSS, so equal branch currents give
       VX = UT ln n, not eta UT ln n, and a first cut sized from the thesis
       lands low.
     - misses function_typical
     - Iref = (Is_ref/Is_d) Kratio (1 - 1/n) Ibias with n = 4. The iout
       testbench prints VX.
     - function_typical; model row, the model takes VX from the core's
       block run
   * - R4
     - Ibias goes as mu T^2, about +600 ppm/C, and a flavour change between
       Md and Mref is too strong and spreads across corners.
     - misses tc and accuracy
     - Md and Mref are both nfet_01v8 of different lengths. Simulation of the
       kit shows the useful sign with a short Md (W 2, L 1.8 um) against a long
       Mref (2 x 10 um, W 3.5), the reverse of the plan's wording.
     - tc at every corner; tempco at sf and fs (see Crossing runs)
   * - R5
     - The pfet copy of Ibias into Md had no line in the mismatch budget.
     - misses mismatch
     - A budget line of 0.5% with a large common-centroid pair. Mb1 is now
       two 20/20 segments, and ctat_gen, which holds it, gives 0.34% (see
       Mismatch breakdown).
     - mismatch; a 300-sample run outside CI (see Mismatch run at tt)
   * - R6
     - The bank's devices need about 0.2 V more gate drive than the core's
       weak-inversion pfets at ss, 0 C.
     - blocks the bank at ss_cold
     - The core sends 10 nA on IIN and the bank makes its own stacked diodes.
     - iout and accuracy at ss_cold, 1.6 V
   * - R7
     - Both beta-multipliers have a return ratio below one, so no unity
       crossing exists, and an operating point resting at zero reads like a
       good one.
     - misses the pm rows or passes a dead circuit
     - The stability testbench seeds the operating point, checks it against
       the settled transient and prints 0 when it differs. The follower gives
       its phase margin at the crossing. A positive-feedback loop prints 180
       only with T(0) between 0.1 and 0.9 and a peak gain below 0.9.
     - pm_bias, pm_ctat, pm_ptat
   * - R8
     - A start-up that releases at a fixed sub-nA threshold never releases at
       ff, 70 C, and t90 taken against the run's own final value still passes.
     - misses accuracy at ff_hot, silently
     - The start-up senses the Mref branch with a quarter M22 unit whose
       source sits on VX, and stops injecting once that current, through a
       gain of eight, passes a third of an injection reference unit, about a
       third of the final sense current at tt. Released, the injector passes
       2 pA at tt and 5.4 pA at ff, 70 C, 1.95 V. The startup testbench prints the
       injector current and judges err_pct against 10 nA.
     - startup and function
   * - R9
     - A deck sees one corner's models, so no run can measure the 27 C
       typical beside its own point.
     - misses accuracy unseen
     - The typical is held within 2% of 10 nA and every point within 12.5%.
     - function_typical and accuracy
   * - R10
     - The current budget omitted the gate-drive and cascode branches.
     - costs power margin
     - Those branches run at 2 to 5 nA from ratioed copies.
     - power
   * - R11
     - The CTAT tail sits at UT ln of the Md to M17 density ratio, so a low
       ratio leaves the tail device in triode.
     - costs margin at ss_cold
     - The pair runs at 1.7 and 3.3 nA in W 36, L 6 devices (M17 is two of
       them), which keeps the ratio near 65, read from the gm/ID tables at ss,
       0 C.
     - headroom table of the gm/ID script; iout at ss_cold
   * - S1
     - At ss, 0 C the injector current lifts every output past 90% before
       Mref conducts, so a t90 taken at the first crossing passes while the
       loops settle after the limit.
     - misses startup, silently
     - t90 is the time after which every output stays within 10% of its
       final value, from the start of the supply ramp, and it is held at the
       end of the run while the injector still passes more than 100 pA.
       The release time is a row of its own.
     - startup and startup_release

Review of the first cut
-----------------------

The landed first cut was read a second time against the specification, with
single-corner runs of a per-device threshold sensitivity, the tempco at the
crossings, a held supply step and slow supply ramps. Its findings carry the
numbers C1 to C8.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - sigma/mu of the source output was 9.7% over 30 samples against 3%.
       By sensitivity the PB diode Mp2 gave most of it, then Md, the core's
       P22 and P23 and the CTAT pair.
     - misses mismatch
     - Each device's area follows its sensitivity times its threshold
       coefficient (see Mismatch breakdown). The Oguey mirror and its copies
       are two 20/20 segments a side, M1 and M2 are 8/16 units, Md is eight
       fingers at Mref's width, each beside an Mref stack of its own, and the
       CTAT pair and load are three times wider.
     - mismatch row; Mismatch breakdown; 300-sample run
   * - C2
     - The follower's loop break sat inside ctat_pair, which a layout cannot
       hold.
     - blocks LVS and the pm rows on extraction
     - ctat_pair takes VFB as a port, ctat_gen joins it to VCTAT by a wire,
       and the stability testbench opens it in its own wiring of the blocks.
     - pm rows on the extracted core; LVS of ctat_pair
   * - C3
     - sf and fs were the worst process corners and no row ran them.
     - costs accuracy margin
     - Md's fingers take Mref's width, and every testbench runs at the
       crossings outside CI (see Crossing runs).
     - crossing runs
   * - C4
     - The drawn core holds only part of the output variance, and the
       gradients of oguey_bias and ptat_core are bounded by nothing.
     - costs matching on silicon
     - oguey_bias and ptat_core are drawn, the Oguey mirror Mp1, Mp2 and Mf1
       as a 3 by 3 Latin square of segments, M1 at the centre of the eight
       M2 units, P21 to P23 and M21 against M22 common-centroid.
     - the drawn leaves and their configurations
   * - C5
     - A supply step of 0.35 V in 1 us lifted every output by about 25%.
     - a receiver's bias jumps when its radio keys up
     - With the resized gate lines the held shift after the edge is below 2%.
       What remained was displacement current through the output cascodes'
       drains during the 1 us edge. The bank's cascodes are now small
       (nfet 2.5/0.5, pfet 4/1), which holds the worst excursion near 7%.
     - step rows at every corner
   * - C6
     - The injector was fed by a capacitor from VDD and fired only on a fast
       ramp.
     - misses start-up from a soft start
     - The injector drive is a DC path. A node held low from power-up turns
       on a pfet that feeds a diode, and the injectors mirror it. A quarter
       M22 unit on the Mref branch, through a mirror of gain ten, lifts that
       node once its current passes a copy of about a thousandth of the
       drive, and the drive then turns off.
     - startup_ramp row (1 us, 1 ms, 10 ms and 50 ms ramps) at every corner
   * - C7
     - pm_bias and pm_ptat print 180 by convention and hide how close each
       return ratio comes to one.
     - hides margin
     - The stability testbench prints T(0) and the peak return ratio of both
       beta-multipliers at every corner, and the README gives them beside
       the rows.
     - stability testbench figures
   * - C8
     - VX is 43.9 mV, not UT ln 4, so a model built on (1 - 1/n) starts
       9% off.
     - misses the model row at first fit
     - The model takes VX from the core's block run, as UT times a fitted
       factor near 1.69 at 27 C, and Mref's triode factor as
       1 - exp(-VX/UT).
     - model row, met within 0.26% at the three corners
   * - D1
     - After VDD dips to 0 V for 50 us, or sags to 0.6 V for 1 ms, every
       output stays at 10 to 80 pA at tt, ss_cold and ff_hot. The start-up's
       run node, coupled back to about 1 V by the returning supply, holds its
       own drive off, so the released state survives with the loops dead.
     - the reference dies for good on a brown-out
     - The decision node kick is coupled to VDD, so a returning supply lifts
       it into injection, and an always-on chain pulls it there while the
       sensed Mref current is low. Injection stops only when the sense passes
       the injection reference's threshold. The planted start-up fault puts
       that capacitor on VSS and misses dip_recovery at tt and ss_cold; it
       replaces the earlier fault (the hold capacitor on VDD), whose node no
       longer exists.
     - dip_recovery, sag_recovery, slow_sag_recovery, dip_train_recovery at
       every corner; the planted start-up fault
   * - D2
     - From a 10 us ramp each output peaks at 27 to 38 times its final value
       for 0.1 to 0.4 ms.
     - the receiver draws about 1 uA of bias at power-up
     - PB and PC are pulled hard only down to a replica of the bias unit, and
       the triode gate is precharged by a follower to just below its final
       voltage, so the loops finish at their own current.
     - startup_peak (10 us and 1 ms ramps) at every corner
   * - D3
     - sigma/mu is 2.96% over 30 samples at tt and 3.10% over 100 samples at
       ss_cold, with no margin on the 3% row.
     - the main figure has no margin
     - The start-up is sized for three times today's gate area on PB and on
       the triode gate, recorded with make startup-3x. The resize itself is
       step 2 of the plan after the specification.
     - mismatch and mismatch_stretch rows; step 2
   * - D4
     - Box tempco at tt is 245 ppm/C, with I(T) a parabola centred near 45 C.
     - misses the stretch row tc_typical
     - Step 2 of the plan after the specification.
     - tc_typical, tc; step 2
   * - D5
     - The follower's phase margin fell to 52.6 degrees when the pair grew.
     - costs stability margin
     - Step 2 of the plan after the specification.
     - pm_ctat; step 2
   * - D6
     - oguey_bias, ptat_core, ctat_gen, startup and the top-level wiring are
       schematics with estimated wire loads.
     - the whole circuit is not verified as drawn
     - Every block is drawn by layout/core.py, and the top cell kaobi wires
       them. signoff/kaobi_top.toml signs off the whole extracted top.
     - analog configurations of each leaf and of the top
   * - D7
     - The CTAT tail node sits at 2.7 to 3.2 UT, under the 4 UT that R11
       asks for, while the comment beside M17 claims 4 UT.
     - costs headroom and matching margin
     - Step 2 of the plan after the specification, with the pair and Md
       resized together.
     - a printed tail voltage at every corner; step 2
   * - E1
     - A fixed injector cannot both hold the start-up peak within 3 times and
       start a PB line three times larger within 2 ms.
     - misses start-up or peak after the resize
     - The pulls on PB and PC fade below a replica's level, the triode gate
       is precharged, and the reference for both follows two threshold
       voltages rather than the supply. A copy in which every device on PB
       and on the triode gate has three times its gate area at the same W/L
       read 1.76 ms at tt, 1.56 ms at ss_cold and 2.04 ms at ff_hot after a
       10 us ramp, and 2.04 ms after a 1 us ramp at ff_hot (make startup-3x
       at 862a177). With the kick clamp of S2 below it reads at most
       1.62 ms at any ramp or brown-out point.
     - startup, startup_peak, dip_recovery; the runs of make startup-3x
       recorded in the design failures
   * - E2
     - With a power-down pin low, step 1's rule would inject against the
       park switches.
     - step 4 cannot meet its rows
     - The always-on pull on kick is one pfet stack and the injection
       reference is gated by kickb, so EN can gate both in step 4.
     - step 4
   * - E3
     - 1.3% by sensitivity is out of reach as first planned, because Md, the
       pair and the bank's 150 um2 bound it.
     - the stated target breaks headroom, area or start-up
     - Step 2 of the plan after the specification.
     - mismatch rows; step 2
   * - E4
     - Signing off the drawn top on one layout cannot run the loop-break and
       injector rows.
     - rows that cannot run fail
     - Each loop break and the start-up's INJ and PUSH are pin pairs, joined
       by wire in kaobi and ctat_gen and in the drawn top. The stability and
       start-up testbenches wire the leaves themselves. ctat_bias holds
       ctat_gen's own devices, so ctat_gen is an unlisted parent.
     - stability and start-up rows on the extracted leaves; the top's own
       configuration

Review of the start-up with no dead state
-----------------------------------------

The start-up with no dead state was read again and run through supply
histories that no testbench covered, with 30 mismatch samples at ss_cold and
ff_hot. The reference recovered in every case. Its findings carry the numbers
S1 to S5 of that review, apart from the S1 of the plan review above. S6 was
found after the whole circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A copy whose start-up never injects sits at 1.6 pA and reads t90 = 0
       at every ramp and brown-out point, because t90 was taken against each
       run's own final value.
     - the rows cannot see the failure they exist for
     - A final value more than 12.5% off 10 nA holds t90 at the end of the
       run, at every ramp and brown-out point. A planted fault puts one
       sense pull-down unit's gate on VDD, so the start-up never injects and
       the reference stays at a few pA with the injector released.
     - startup_ramp, dip_recovery, sag_recovery, slow_sag_recovery,
       dip_train_recovery; the planted fault, caught by the start-up's own
       release row (signoff/startup.toml), since the whole circuit with the
       start-up dead crawls for ten minutes a run
   * - S2
     - The three-times copy read 2.04 ms at ff_hot, and the circuit took 1.38
       to 1.51 ms, with the outputs near zero for 0.3 to 0.5 ms and an
       overshoot ending at t90.
     - no speed margin for the resize
     - The dead time is the pair tail slewing the CTAT load gate, and release
       waited for the sense to discharge the kick capacitor from VDD. Two
       long diodes clamp kick near 1.1 V, so release follows the threshold
       within about 0.1 ms. The three-times copy reads at most 1.62 ms,
       the circuit at most 1.41 ms.
     - startup, startup_ramp and the brown-out rows; the runs of make
       startup-3x in the design failures
   * - S3
     - Release at ff, 70 C, 1.95 V needs a large share of the settled sense
       current against the always-on pull, with no row over mismatch.
     - a part in a few thousand may never release
     - Measured with the sense current swept slowly, release needs 69% of the
       settled sense current at ff_hot, 40% at tt and 38% at ss_cold, with a
       spread of 5.7% sigma at ff_hot over 30 samples, 6.6 sigma in all.
       The always-on pull and the chain's pfet diode are drawn at four times
       the area, which gives 70% at 5.0% sigma, 7 sigma at ff_hot and 12 to
       13 sigma at the other corners. Gating the pull while injecting gave
       more margin but slowed the recovery after a slow sag, and was
       dropped.
     - startup_mismatch (30 samples at ff_hot)
   * - S4
     - At the crossings the start-up misses its rows at sf, 70 C, 1.6 V and
       at fs, 0 C.
     - misses start-up and peak at four crossings
     - Two references built from both flavours were tried and recorded in the
       design failures. Each mended sf, 70 C, 1.6 V but left fs, 0 C, 1.95 V
       over 3 and slowed the three-times copy past 2 ms at ss_cold.
     - the crossing record; signoff/pending
   * - S5
     - The datasheet's start-up plots showed the start-up that was replaced,
       and no brown-out.
     - the datasheet shows a circuit that no longer exists
     - make datasheet draws the start-up plots from the present circuit and
       a dip to 0 V for 1 ms with its recovery at tt, ss_cold and ff_hot.
       tools/area3x.py, which made the three-times copy, is removed.
     - the datasheet plots; the design failures
   * - S6
     - Typical transistors at 1.6 V, 70 C never run; start-up 2.37 ms.
     - misses the start-up row
     - Reference diodes in moderate inversion keep the injection up hot at
       low supply; 1.64 ms.
     - startup_hot_low_supply; the crossing record
   * - S7
     - Start-up peak and step excursion held only at signed-off corners and
       on the leaves.
     - receiver sized for less
     - Peak of 3.04 at fs, 0 C, 1.95 V given; step rows name their netlist.
     - the crossing record
