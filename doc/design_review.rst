Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan, each working concrete cases through it. A second review of the same kind followed with five
more cases. Every finding below held for the plan. The last column names the testbench figure or
run that covers it, and says where the covering part is not built yet. Figures quoted here are from
the schematic at tt unless stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A held cell loads the next cell's summing node with a negative conductance of about
       -gm2 CH/(CH+Cx), which a loop sized for a 50 degree floor cannot absorb at 4 nA.
     - Blocks function, thd
     - gm1 sized for the loaded loop: 1.1 uS against 28 nS idle and about 110 nS at 4 nA in gm2.
       The direct connection is kept, as in the reference design.
     - function.load_overshoot_pct (next cell tracking while the device holds 4 nA);
       trim.overshoot_pct beside the phase margins.
   * - R2
     - Settling budgeted from one pole; an underdamped tail misses 40 us and trim cannot recover it.
     - Blocks settling
     - Budget from the two-pole loop with damping of at least 0.6 at 4 nA.
     - trim.settle_us (the slower of rising and falling steps) and trim.pm_held_deg at every
       corner; ``make sweep-trim`` for every code. The trim procedure itself is not built yet.
   * - R3
     - An input pair large enough for offset alone loads the summing node with 0.5 to 1.5 pF.
     - Costs margin, current
     - Input devices of 64 um2, with the coupling lowered (R9); the summing node is about 0.46 pF
       including the source's 0.2 pF.
     - trim.csum_ff, fitted from the input admittance with the loop open at the class-AB gates.
   * - R4
     - The phase-margin rule ignored the right-half-plane zero at gm1/CH.
     - Blocks phase_margin_held
     - gm1 from the full loop expression.
     - trim.pm_idle_deg, trim.pm_held_deg.
   * - R5
     - A probe at gm1's input leaves a positive local loop and reads a meaningless margin.
     - False pass or fail
     - The loop is broken at the class-AB gates (xg), which vouris_gm2 brings out apart from the
       hold plates (x); the top ties them.
     - trim testbench loop runs, cross-checked by trim.overshoot_pct.
   * - R6
     - A start-up bench that accepts 95% of any final current, or relies on a fast ramp, cannot fail.
     - False pass
     - The bench fails unless the reference current ends within 30% of the operating point forced
       by .nodeset, for a 100 us and a 10 ms ramp of the whole channel.
     - startup.start_us and the planted start-up fault.
   * - R7
     - In hold gm1 rails g, S2 kicks the plates at the next track, and an open S2 leaks across
       0.6 to 0.9 V at 70 C.
     - Blocks function at fast_hot
     - S4 shorts g_p to g_n in hold, so CMFB1 keeps g at the plates' common mode. S2 keeps the
       default channel length, because with S4 it sees only half the differential plate voltage,
       and a long channel tripled its signal-dependent charge.
     - function.droop_pa and the function row at every corner.
   * - R8
     - Both cells on one supply double the quiescent reading.
     - False fail
     - The next cell has its own supply source.
     - supply.iq_na.
   * - R9
     - The held offset cannot reach 100 pA by input-pair area within the current budget.
     - Blocks offset
     - The coupling is set by the class-AB quiescent current, not by CH: I0 = 0.25 nA per device
       gives about 27 pA/mV. CH = 0.2 pF was taken from the sweep in sizing/ for damping and
       settling.
     - offset.coupling_pa_per_mv beside offset.offset_pa (30 mismatch samples).
   * - R10
     - The noise estimate left out the difference of the two cells' gm1 noise frozen across CH.
     - Blocks dynamic_range
     - Carried by the noise estimate with gm1's share printed.
     - Not built yet: the model testbench.
   * - R11
     - Eight codes by forty track lengths per corner would take an hour of CI.
     - Costs CI time
     - One ngspice session per corner runs one settling record of twenty tracks and the loop runs;
       the full code sweep is a make target.
     - The CI wall time in the README; ``make sweep-trim`` results in doc/results.
   * - R12
     - The stretch dynamic range arithmetic was optimistic.
     - Minor
     - 54 dB needs 8.5 pA at a 6 nA -34 dB input.
     - Not built yet: model.dr_db on the stretch row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - In hold two cells' CMFB2 loops fight over the joined summing nodes, and a one-sided
       correction changes the held gain by far more than 2%.
     - Blocks function
     - CMFB2's output is sampled onto a hold capacitor by a switch driven with S2, so a holding
       cell leaves the common mode to the tracking one. The class-AB stage also rejects its input
       common mode.
     - offset.gain_error_pct over 30 mismatch samples at +4 and -4 nA (own row held_gain).
   * - S2
     - The trim reading hardly depends on IB2, so a code too slow for falling steps can be chosen.
     - Blocks settling
     - settle_us is the slower of a rising and a falling 4 nA step. The trim procedure is to read
       the signed error of a falling step after a short track.
     - trim.settle_us. Not built yet: the trim procedure.
   * - S3
     - Ten samples a period repeat the same phases, and the fifth harmonic can read zero.
     - False pass
     - The sine is advanced by 18 degrees after ten samples, so twenty phases tile one period.
     - thd testbench; the THD measurement's test with a hidden fifth harmonic.
   * - S4
     - CMFB1 loses the hold capacitors in hold, where its margin was not measured.
     - Blocks stability
     - The CMFB testbench measures CMFB1 in track and in hold with the next cell connected.
       CMFB2 is sampled in hold, so its loop is open there.
     - cmfb.pm_cmfb1_deg (worst of track and hold, codes 0 and 7).
   * - S5
     - The margin is measured with a bench source, not with a preceding cell holding 4 nA.
     - Costs margin
     - Still open: the loop runs use the bench source. The next cell's overshoot in the function
       testbench shows the loaded case in the time domain.
     - function.load_overshoot_pct; the loaded margin is on the pending list.
