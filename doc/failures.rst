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

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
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
