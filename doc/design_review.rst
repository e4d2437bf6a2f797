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
     - npn_vce row at every corner; the headroom table over the corners and crossings
       (make headroom, doc/headroom.md)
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
     - recorded recovery run over 30 mismatch samples (make recovery-mismatch,
       doc/recovery-mismatch.md), which still misses on 7 of 30 samples at fast_hot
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

Review of the first circuit
---------------------------

The first whole circuit met every row on the schematic at the three corners. A second review
read its cells, benches and waveforms, ran the benches at further points of the specification's
ranges and on a second draw of mismatch samples, and reviewed the plan for the drawn core. Its
findings and what was done about each are below. No limit was eased. The residual-offset row now
runs its 30 samples at all three corners, and a row on the margin of every local loop was added.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The residual offset had 0.7 mV of margin (3.28 mV worst at tt, 3.74 mV on a second draw,
       signed sigma 1.3 to 1.4 mV), set mostly by current mismatch in stage 1 referred through
       G_m1.
     - serious
     - the shares were measured one group at a time; the stage-1 tail sinks, the largest share
       (1.0 mV sigma), went from 2u/2u to 10u/10u (0.26 mV); worst of 30 is now 1.35, 1.23 and
       1.57 mV at tt, slow_cold and fast_hot, and 1.35, 1.13 and 1.70 mV on a second draw
     - residual_offset row, 30 samples at each corner; the shares and a second draw in
       doc/offset-shares.md
   * - R12
     - The normal-mode corner spread from 43 to 68 kHz over the ranges, 0.80 dB of droop with fast
       devices, low resistors, cold and 3.0 V.
     - serious
     - C_M went from 20 to 25 pF, which centres the corner at 42 kHz at tt; over 270 points of
       the ranges it spreads from 33 to 55 kHz, with 0.52 dB of droop at worst
     - passband row; the project row passband_fast_cold at that case; doc/corner-spread.md
   * - R13
     - The recovery bench started from the disabled operating point, which failed on 6 of 10
       mismatch samples and at sf.
     - serious
     - the bench starts from zero at power-up with uic and settles disabled before enable
     - recovery rows; make recovery-mismatch (doc/recovery-mismatch.md)
   * - R14
     - Acquire ends with part of an in-band tone held as offset (13 to 17 mV for the -40 dBm tone
       at 8 MHz), decaying with the normal-mode time constant.
     - moderate
     - characterised on the model against tone offset and level, worst over the tone's phase
       at the end of acquire, with five transistor points on the extracted core beside it
     - make model-held (doc/held-offset.md), datasheet
   * - R15
     - The local loops (reference, lob, vib, stage-1 common mode) were shown stable only in block
       benches.
     - moderate
     - each loop breaks at a pair of ports of its block, joined at the top level, and the
       stability bench breaks each in turn in both modes
     - local_loop_margin row (stability.local_deg)
   * - R16
     - The bandwidth row measures the base bias network: base 2 follows base 1 through vib
       between 10 and 100 MHz, so the response has a notch near 50 MHz.
     - minor
     - no change; vib was not reworked
     - bandwidth row; explained under the baseband curve of the datasheet
   * - R17
     - The common-mode loop gain has a pole-zero doublet near 10 kHz.
     - minor
     - found in the stage-1 common-mode loop, which below its 30 kHz crossover holds the
       collectors so the Miller capacitors load the shunt gates in common mode; the settling
       after enable is shown instead of a rework
     - doc/cm-settling.md
   * - R18
     - Probes into the extracted core would name vectors that the extracted netlist lacks.
     - blocking
     - the quad emitters, the stage-1 collectors and emitters and the loop-break points are
       ports of eucos_core, probed at the level above
     - conversion bench on the extracted core
   * - R19
     - A fault planted in a drawn block's schematic no longer reaches the extracted netlist.
     - blocking
     - the acquire fault patches the top level, which is never extracted; the layout fault
       patches layout/core.py and is rebuilt by make layout
     - faults check of both configurations
   * - R20
     - CI's 30 minutes were spent by the models configuration alone.
     - serious
     - the two configurations run side by side on shared cores, one job a core, the function
       bench runs at a 20 ps step (18.44 dB at tt against 18.43 dB at 16 ps), and the conversion
       and function benches use KLU, without which the extracted core made them 5 to 15 times
       slower; coarser steps were no faster
     - CI time, printed by .ci/run: 2085 s for the models configuration with the extracted core
       beside 513 s for the drawn core on 2026-12-22, over the 30-minute aim and listed in
       signoff/pending (doc/failures/ci-time.md)
   * - R21
     - The wrong-load fault could not fail its row while the eight units were separate
       constants.
     - serious
     - one load-length constant in the cell and in the layout script, a load row of fixed height
       in the script so that the slip draws a legal layout, and a project row on the model's own
       gain (model_own_gain); the model fit takes an output whose loop does not act
     - faults load_length_gain and load_length_model in signoff/eucos.toml
   * - R22
     - The recovery step was sized in an .ac from the enabled operating point, which fails on
       the same samples.
     - serious
     - the step is sized in the transient from a 2 MHz probe of the open-loop impedance, which
       also removes a 6 % error of the .ac figure, which leaves out npn13G2 self-heating
     - recovery rows; make recovery-mismatch
