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
       corner after the production trim procedure has picked the code (tt 4, slow_cold 7,
       fast_hot 2); ``make sweep-trim`` for every code.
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
     - model.gm1_share_estimate_pa beside model.held_noise_estimate_pa at every corner
       (13 to 18 pA of 19 to 24 pA rms, estimates from .noise); model.dr_db.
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
     - model.dr_db on the stretch row: 58.2 dB at the worst corner (slow_cold, trimmed code),
       an estimate from .noise.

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
     - trim.settle_us at the code that the procedure picks from a falling-step reading at code 4
       (35 us at every corner); the trim procedure's known-answer tests.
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

Review of the first cut
-----------------------

The first cut was reviewed against its own runs at the three corners. Each case below was seen in a
testbench run, and the last column names the row or figure that now covers it. Figures are from
``signoff sim`` runs of 2026-12-22 and 2026-12-23, on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The channel latched on its first 4 nA hold at slow_cold. The bias started 400 us after the
       ramp (the next cell's after more than 1.2 ms), CMFB2 ran out of range, and the switches of
       the current path were nearly off at VCM_SUM 0.9 V and 1.4 V.
     - Blocks function, thd, settling at slow_cold
     - A start-up from a capacitor-held node (24 us at slow_cold), CMFB2's push diode made of two
       copies of the push device, VCM_SUM lowered to 0.80 V at slow_cold by a low-threshold diode,
       and low-threshold gates for S1 and S3 (vouris_switch_lvt). function reads 1.45 % at
       slow_cold on the schematic and 2.65 % with vouris_gm2 extracted, which stands on the pending
       list.
     - The function, thd and trim testbenches at slow_cold; startup.start_us; cmfb at slow_cold.
   * - V2
     - A railed state was never cleared: a track at ten times full scale latched the device and
       the next cell at hundreds of nanoamps for good.
     - Blocks function after an overload
     - A current bound under each flipped follower (about 26 nA a side at tt), so a holding cell's
       negative conductance stays below the tracking cell's gm1. Power-up with the sine present
       needed no change once the start-up and CMFB2 were fixed.
     - Own rows overload_recovery (at most 2 periods) and powerup_with_signal (at most 2 %) at
       every corner.
   * - V3
     - The loaded loop rang: 37 degrees at slow_cold and 41 at tt with 4 nA held before it, while
       the bench-source margin read 57 degrees.
     - Blocks function at slow_cold
     - CH raised to 0.3 pF and gm1 to 100 nA of tail current, and the drawn core's follower nodes
       kept short. The crossover at 4 nA moved from 80 to 56 kHz. The loaded margin at slow_cold
       reads 59 degrees on the schematic and 53 degrees extracted.
     - Own row loaded_phase_margin (the loaded testbench) at every corner.
   * - V4
     - Offset 144 pA worst of 30 against 100 pA.
     - Blocks offset
     - The folding sources of gm1 mirror a local diode fed by two tail units, with low-threshold
       cascodes. The worst of 30 samples is 90 pA at tt (extracted core), against 144 pA before.
       The aim of 50 pA is not reached.
     - offset.offset_pa over 30 samples; the offset-budget make target.
   * - V5
     - Four held_gain samples read 2.04 to 2.36 %, two latched.
     - Blocks held_gain
     - The latching sample was a next cell whose tail outran its folding sources (two bias mirrors
       apart), which the local folding diode removes. The worst of 30 samples reads 1.51 %.
     - held_gain over 30 samples.
   * - V6
     - The source network returned to a copy of the device's own VCM_SUM, so no testbench showed
       the common-mode difference of a real front end.
     - False pass
     - The source network returns to a fixed 0.70 V at every corner (the tt value of VCM_SUM).
       The next cell's termination keeps its own reference.
     - Every whole-channel testbench.
   * - V7
     - The recorded trim sweep read an overshoot of 3.2e-7 % at code 3.
     - False pass
     - The overshoot of each direction is taken from its own reference track.
     - trim.overshoot_pct and its test on the recorded code 3 plates.
   * - V8
     - CI took 2108 s, with reltol 1e-4 on every run against a resistor runaway.
     - Costs CI time
     - The bias resistor is one xhigh_po body with no inner nodes, plus 50 fF on its top node, and
       the tolerance is the default again. The trim and thd records were shortened.
     - The CI time in the README.
   * - V9
     - The measurement tests built their records in code.
     - Minor
     - The known-answer and garbled inputs are small files in tests/cases with their generator.
     - pytest.

Review of the changed plan
--------------------------

The changes of the corners work (the current bound, vouris_switch_lvt, CH at 0.3 pF with gm1 at
100 nA of tail current, the lower VCM_SUM, the new start-up, the fixed source return and the three
new testbenches) were reviewed once more before they were committed, by a reviewer who had only
the specification and the changed plan and worked hand and small-script estimates, with no
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With CH at 0.3 pF and IB2 near 1 nA the hold coupling approaches 51 pA/mV, which puts the
       worst of 30 samples near 105 to 115 pA.
     - Blocks offset
     - The nominal sample reads 31 pA/mV at tt. The offset budget note gives the 30-sample
       figure on the changed circuit and the fix of its largest term.
     - offset.offset_pa and offset.coupling_pa_per_mv over 30 samples at tt.
   * - C2
     - The same coupling and CH raise the held-noise estimate to about 18 pA at tt, which gives
       47.5 dB of dynamic range at fast_hot against 48 dB, and loses the stretch row.
     - Blocks dynamic_range (model)
     - No change: the model puts the held noise at 20.7 pA at tt (estimate from .noise), but the
       -34 dB input lies at the class-AB current bound, 15 to 23 nA rms, far above the 7 nA
       assumed here, so the trimmed part reads 58.2 to 59.7 dB and meets the stretch row.
     - model.dr_db at every corner.
   * - C3
     - A power-up row that compares each sample with the input at the sampling edge fails on the
       loop's lag alone (about 3 % at 1 kHz), and a corner that just meets the THD row fails too.
     - False fail
     - Each held sample of the second millisecond is compared with the one a sine period later,
       and the last period must be the full-scale sine within 10 %, so a latch that repeats itself
       cannot pass.
     - powerup.powerup_error_pct (own row powerup_with_signal).
   * - C4
     - The block budgets add to about 167 nA at code 7, not 160 nA.
     - Minor
     - The measured figure is 160 nA at tt, code 7, clock running; the architecture table is an
       estimate.
     - supply.iq_na.
   * - C5
     - The loaded testbench stops at 4 nA, while the dynamic-range budget assumes a -34 dB input
       near 7 nA, where the crossover and the predecessor's conductance are higher.
     - Costs margin
     - The testbench also holds +7 and -7 nA and prints their margin, 24 degrees at slow_cold on
       the schematic. Not fixed: the row covers full scale, and the model is to find the -34 dB
       input with this in view.
     - loaded.pm_loaded_7na_deg.
   * - C6
     - The inductors of the loaded testbench resonate with the plates, which can put phase steps
       into the sweep.
     - Minor
     - The inductors are 1e12 H (resonance near 0.3 Hz, below the 10 Hz start), and the crossing
       phase is read modulo 360.
     - The loaded testbench and the phase-margin tests.
   * - C7
     - At the clock edge a cell's S3 opens and the next cell's S2 opens, each as the first event
       of its own generator, so the next cell can lose its input for the difference of the two
       delays while it still tracks (about 1.7 % at 200 ns).
     - Minor
     - No change of the phase timing. The two generators' first events lie within a few tens of
       nanoseconds of each other (phase gaps of 13 to 65 ns), and the next cell's held value
       stays within 1.04 % of the device's at slow_cold, 0.33 % at tt and 0.32 % at fast_hot.
     - function.next_error_pct (own row next_cell_function, at most 2 % of 4 nA, every corner).

Review of the landed channel
----------------------------

The channel of 3aee7a9 was run above full scale and against the way a part is trimmed and powered.
Each case below was seen in a testbench run on a copy. W1, W7, W9, W10 and W11 are fixed in this
revision, with the overload hold of W1's ringing row still open; W2 is built with its row open; W3 to W6
and W8 are the next piece of work. Every open item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The held cell and the tracking next cell oscillated above about 2.5 times full scale: loaded
       margins of 21, -6 and -19 degrees at 8, 12 and 16 nA held at slow_cold, and a swing of 5 to
       8.5 nA peak-to-peak at about 80 kHz at the end of holds of 12 nA or more.
     - Blocks function beyond full scale
     - A 3 Mohm xhigh_po resistor in series with each hold capacitor (a left-half-plane zero near
       the high-current crossover), the class-AB bound at 2.2 um (10.6, 13.2 and 17.5 nA at
       slow_cold, tt and fast_hot), the follower feedback devices at L = 0.6 um, and a trim range
       widened at the top (failure notes on the hand-over range and the trim range). The quiescent
       current at code 7 fell to 174 nA.
     - Own rows loaded_margin_range (lowest loaded margin from 0 up to the bound that the
       testbench finds, at least 45 degrees) and hold_ringing (swing over the last 20 us of holds
       up to and beyond the bound, at most 1 % of the held value), every corner. hold_ringing
       misses in the hold after a 40 nA track and stands in signoff/pending (failure note on the
       overload hold), as does overload_recovery, which the plate resistors moved from 2 to 3
       periods at slow_cold.
   * - W2
     - The model put the -34 dB input at 21.7 to 32.3 nA, where the transistors read -20.5 to
       -29.2 dB, so dr_db described the model and not the circuit.
     - False pass (dynamic_range)
     - The lower bound moves the transistor -34 dB input to about 9 to 15 nA (``make thd-curve``).
       The model now carries the plate resistors, the class-AB stage's lag and the next cell's loop
       loaded by the held cell, and runs a second transistor record at its own -34 dB input. That
       record still reads 3.7 to 6.4 dB from -34 dB, because the model's class-AB law keeps its
       slope closer to the bound than the transistors do.
     - model.thd_limit_gap_db (row thd_limit_confirm), every corner, standing in signoff/pending
       with its attempts; the transistor THD curve of ``make thd-curve``
       (doc/results/thd_amplitude.csv).
   * - W3
     - The trim reading is taken at each corner's own temperature and supply, not at the tester's.
     - Costs margin
     - Not fixed yet.
     - Pending (trim_tester_condition).
   * - W4
     - trim.settle_us is read in the 5 us steps of the test lengths.
     - Costs margin
     - Not fixed yet.
     - Pending (settle_interpolated).
   * - W5
     - held_gain reads 2.088 % in sample 21 of 30 with an inferred mechanism.
     - Blocks held_gain
     - Not fixed yet; its breakdown by device group follows W1's fix.
     - Pending (held_gain).
   * - W6
     - The power-up testbench ramps the supply in 10 us only; a 1 ms ramp is not run with the next
       cell.
     - Costs coverage
     - Not fixed yet.
     - Pending (powerup_slow_ramp).
   * - W7
     - The phases testbench loaded S1 and S3 with the standard switch, about half the gate load of
       the channel's low-threshold gates.
     - False pass
     - The testbench hangs vouris_switch_lvt on s1 and s3, as the channel does. The gaps read 23.8
       to 36.1 ns at tt, 43.0 to 65.8 ns at slow_cold and 13.4 to 20.0 ns at fast_hot.
     - phase_gap_min and phase_gap_max, every corner.
   * - W8
     - The gm2_common_mode row is held at 50 mV because 100 mV misses.
     - Costs coverage
     - Not fixed yet.
     - Pending (gm2_common_mode_measured).
   * - W9
     - ``make sim`` failed on a fresh clone, because it did not build the layout that the
       configuration names.
     - Blocks the main command
     - ``make sim`` depends on ``make layout``.
     - .ci/run runs ``make sim`` on its clean checkout before ``make test``.
   * - W10
     - The model's planted fault changed the layout script alone, a slip that LVS would catch.
     - False catch
     - The model fault is now a slip in the circuit itself, the current bounds 1.25 um wide in the
       netlist and the drawing alike, so that only a row can catch it.
     - The fault entry on spec:dynamic_range in signoff/vouris.toml, run by ``signoff run``.
   * - W11
     - CMFB1 had 19 to 21 degrees in hold; the voltage-only probe read 100.
     - Blocks stability
     - 10 fF from each g, switched onto cm1o in hold. Its review's overload case was run.
     - cmfb1_phase_margin, cmfb1_margin_mismatch, hold_ringing.

Review of the hand-over revision
--------------------------------

The revision for W1 and W2 (plate resistors, a lower bound, a shorter follower feedback device, a wider
trim range, the new rows) was reviewed once before it was committed, by a reviewer who had only the
specification and the changed plan and worked by hand and small scripts, with no simulation. The
plan then proposed 3 Mohm, a trim law of 1 to 14 eighths and a halved gm1 folding diode. The values
built came from runs on copies after the review, as the fix column says. A later run found that the
xhigh_po body of the plate resistors can run away at slow_cold (failure note on the plate resistor
runaway), which is not fixed in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The plan's margins came from an ideal 4 Mohm resistor; with 3 Mohm the zero moves up and about
       10 degrees are lost at the slow_cold bound, and fast_hot had no figure at its bound.
     - Blocks loaded_margin_range
     - The value was chosen from runs with the kit's xhigh_po device (its end capacitances
       included) and vouris_gm2 extracted at all three corners, in 1 nA steps up to each bound:
       2.5 Mohm left 44.6 degrees at fast_hot (13 nA), 3 Mohm 48 to 52 degrees.
     - loaded.pm_range_deg, every corner.
   * - H2
     - The 51 to 54 dB quoted for the dynamic range assume the -34 dB input at the bound and the
       noise at code 4; at the trimmed code the noise is larger.
     - Blocks dynamic_range
     - The model computes the noise at the trimmed code. A bound at 1.9 um put the transistor
       -34 dB input at 7.7 nA at slow_cold and was not kept; the bound stays at 2.2 um.
     - model.dr_db at every corner; the transistor curve of ``make thd-curve``. The model's
       confirmation at its own -34 dB input is not built (pending thd_limit_confirm).
   * - H3
     - The settling of a falling step to zero has no final value to take 0.5 % of, and a
       proportional reading-to-bias map under-trims once the resistors add a fixed term.
     - False pass
     - settle_us is the slower of a rising and a falling step, each within 0.5 % of the 4 nA step,
       as before. The trim rule is fitted to recorded sweeps of every code at the three corners,
       so the fixed term is in the data.
     - trim.settle_us at the code that the procedure picks; doc/results/sweep_trim_*.csv.
   * - H4
     - A bound read after a 40 nA track leaves the tracking cell railed, so a margin there is read
       on a saturated loop.
     - False pass
     - The range figure takes levels below the bound only, and a level whose loop gain at the
       lowest frequency is below 10 fails the testbench instead of passing.
     - loaded.pm_range_deg and its measurement tests.
   * - H5
     - A 3 dB window on THD spans about 3 dB of amplitude below the knee, and 0.3 dB at the knee.
     - False pass or fail
     - No change: the row is the one asked for. The -34 dB input lies at the knee of the bound,
       where the window is strict in amplitude.
     - The transistor curve of ``make thd-curve``; the row itself is not built yet.
   * - H6
     - The hold-ringing row passes a pair with a margin near 25 degrees.
     - Minor
     - No change: the damping is judged by loaded_margin_range.
     - loaded.pm_range_deg.
   * - H7
     - The shorter follower feedback device speeds the follower loop, whose own margin no
       testbench shows.
     - Costs margin
     - Not built as a row. An AC run of vouris_gm2 alone on a copy (schematic, slow_cold, codes 0
       and 7, held currents from 0 to 9.8 nA) showed no peaking of the transfer below 3 MHz. A
       local oscillation would show in the transient rows.
     - hold_ringing, function, overload_recovery and powerup_with_signal, every corner.

Review of the plate-resistor and overload clamps
------------------------------------------------

Two additions were reviewed once before either was committed, by a reviewer who had only the
specification, the plan and a note of the change, and who worked by hand and with small scripts,
with no simulation of the channel. Change A put two anti-parallel diode-connected nfets (W = 0.42 um,
L = 1 um) across each plate resistor, against the runaway of the xhigh_po body (failure note on the
plate resistor runaway). Change B put two anti-parallel diode-connected low-threshold nfets (W = 2 um,
L = 0.5 um) between the summing nodes, against the hold after a 40 nA track (failure note on the
overload hold). We built the reviewer's simpler form of A, one junction diode from vss to each top
plate, and did not build B. The figures in the last column come from runs on copies with vouris_gm2
extracted and the other blocks as schematics (signoff sim, 2026-12-23), unless a clean-clone run is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 33 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A diode pair alone cannot remove the body's negative branch, whose current has a pole; a
       plate parked just beyond it would carry almost no current and show nothing. The junctions
       that the devices add to the top plate are what bound it, and the kit's subcircuit has none
       unless the instance gives its areas.
     - False pass
     - A junction diode (sky130_fd_pr__diode_pw2nd_05v5, 0.45 um square) from vss to each top
       plate, which bounds the plate to the supplies and the junction's breakdown. The printed
       voltage across each plate resistor that the reviewer asked of every whole-channel
       testbench is not built (pending rz_voltage_guard).
     - thd at slow_cold and code 7, the testbench that ran away: -40.9 dB. The two offset
       samples of other draws that the runaway had broken (seed 3 sample 30010, 43 uA; seed 2
       sample 20014, 20 % held gain error) read 13.9 and 11.7 pA with the diode.
   * - K2
     - The kit's libs.ref model of the 0.35 um xhigh_po gives 2.35 Mohm for 411 um, not 3 Mohm.
     - Minor
     - No change. The testbenches use the kit's combined continuous models, whose xhigh_po reads
       3.03 Mohm at tt in the model's block run (doc/model.md, parameters). The loaded margin is
       measured on what is built.
     - loaded_margin_range, every corner.
   * - K3
     - The diode pair conducts in normal operation.
     - Minor
     - Not applicable to the built diode, which is reverse-biased by the plate.
     - function and trim rows.
   * - K4
     - Junction leakage on the held island at 70 C.
     - Minor
     - One 0.2 um2 junction per island, a few femtoamperes at 70 C.
     - function at fast_hot: droop 7.9 pA over the hold, error 0.72 %.
   * - K5
     - Added capacitance on x and the top plate.
     - Minor
     - About 0.2 fF on the top plate.
     - loaded_margin_range: 52.1 degrees at slow_cold and 48.3 at fast_hot, as before.
   * - K6
     - One diode from vss to each top plate does the same job with one junction and no device on x.
     - Minor
     - Built. The kit's diode has no mismatch parameters, so the mismatch samples of every other
       device are drawn as before. The diode pair's mismatched devices shifted those draws, and
       the new draws held 954 pA at fast_hot in one sample from the CMFB1 output window (failure
       note on the gm1 output window, since mended by the feed strings).
     - offset and held_gain, 30 samples, every corner, and the runs with seeds 2 and 3 at tt and
       fast_hot (worst 82.9 pA, 1.77 %).
   * - K7
     - B does not meet hold_ringing: 2.0 % at slow_cold and 1.9 % at fast_hot against 1 %.
     - Blocks a row
     - B not built. The remaining swing is the next cell's settling at code 1 seen through the
       hold coupling, which a clamp that is off in operation cannot reach.
     - hold_ringing, standing in signoff/pending with its attempts.
   * - K8
     - overload_recovery does not change with B (3 periods at slow_cold).
     - Blocks a row
     - B not built. The row stands in signoff/pending with its attempts (failure note on the
       overload hold).
     - overload_recovery, every corner.
   * - K9
     - B must stay off in normal operation.
     - Minor
     - B not built.
     - None needed.
   * - K10
     - B's effect on offset, noise, THD and gain error.
     - Minor
     - B not built. A copy with A's diode pair and B read an offset of 78.3 pA at fast_hot and a
       held gain error of 99 % in one sample at slow_cold, on draws that the added devices had
       shifted; that sample was not analysed.
     - None needed.
   * - K11
     - B's capacitance and leakage on the summing node.
     - Minor
     - B not built.
     - None needed.
   * - K12
     - B's clamp voltage in overload at the corners.
     - Minor
     - B not built.
     - None needed.
   * - K13
     - The model has no clamp above the bound.
     - Minor
     - B not built.
     - None needed.
   * - K14
     - Start-up and supply current.
     - Minor
     - The diode adds no direct current path and no operating point.
     - startup, powerup_with_signal and quiescent_current, every corner.
