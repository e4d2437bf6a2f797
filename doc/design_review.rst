Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who had no part in it and
worked concrete cases through it by hand. Every finding below was fixed in the plan before the
first circuit was drawn, and no limit of the specification was eased. The last column names the
bench row or recorded run that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop corner formula lost a factor of 2: each side's G_m1 charges its own C_M, so the
       corner sat near 100 kHz and the droop from 1 MHz to 150 kHz reached 1.45 to 1.98 dB.
     - blocking
     - f_n = 2k G_m1 / (2 pi C_M); stage 1 at 2 uA a side with R_E about 100 kohm, 44 to 59 kHz
     - passband row (droop_db, normal_corner_khz) at every corner
   * - R2
     - The acquire ratio compared a whole pair's g_m with a one-side G_m1: 48 times at 27 C and
       39 at 85 C, which left the acquire corner at or below 2.4 MHz.
     - serious
     - acquire raises the same stage-1 tails to 80 uA a side and shorts R_E, about 1 mS
     - acquire_corner row at every corner
   * - R3
     - Base 2 followed base 1 at baseband through the bias network (7 dB of droop), and the two
       bases settled with different RCs after enable, leaving 100 mV when acquire ended.
     - blocking
     - both bases fed from a buffered vib through equal resistors, RC 20 ns or less, matched, and
       no low-frequency path from the base to ground in the match
     - passband row; recovery_enable row
   * - R4
     - All levels were I R drops of the fixed reference, which move 9 percent over corners: at
       slow_cold the tail sink left saturation and the loop opened, and the LO follower saw 1.54 V.
     - blocking
     - only vcmref tracks RL; the other levels follow the quad emitters through replicas
     - npn_vce row at every corner; the headroom table over corners and crossings is still open
   * - R5
     - One input instance a side gives 160 mV of raw output offset, beyond the loop's range in
       about 6 of 30 mismatch samples.
     - blocking
     - input pair of 8 or more separate instances a side, 30 percent shunt share, 70 dB
       integrator gain
     - residual_offset row over 30 samples, both LO states
   * - R6
     - The Miller zero sat at 1.6 MHz, below the acquire crossover, and no nulling resistor could
       track 1/g_m2: about 30 degrees of margin at fast_hot.
     - serious
     - g_m2 of 3 mS or more, zero at 24 MHz or more, R_z about 1/g_m2
     - dm_margin_acquire row at every corner
   * - R7
     - A separate one-instance acquire pair left 3.7 mV of sigma that the slow loop could not
       remove by 1.0 us.
     - serious
     - acquire reuses the 32-instance stage-1 array
     - recorded recovery run over 30 mismatch samples, still open
   * - R8
     - The residual-offset sigma was a 27 C figure; at 85 C some sample of 30 could pass 4 mV.
     - minor
     - 32 instances a side, degeneration sized for 0.25 percent current error
     - residual_offset row; recorded mismatch run at fast_hot
   * - R9
     - The offset bench as planned needed about 3.6 million steps, most of CI's time.
     - serious
     - offset from the normal-mode operating point of each LO state, checked by 2 us at 20 ns
       steps; a CPU budget for every bench
     - CI time, printed by .ci/run
   * - R10
     - The function bench fitted 1.0 to 1.25 us while the limits name 1.0 to 1.5 us.
     - minor
     - the bench runs 1.5 us after enable and fits 1.0 to 1.5 us
     - function_tt and function rows
