Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
A second reading of the plan and the specification added cases S1 to S4. The
table keeps each case that held, its fix, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.8 V a cascode bias made of a Vgs(lv) plus Vgs(hv)
       diode stack leaves its DAC feed 0 to 0.15 V, so the replica current
       collapses at high codes and the two trim readings come out equal.
     - serious
     - The replica is the lv device alone, as a diode near 0.6 V. The
       cascode gates come from an rppd string, not a stack on the DAC feed,
       each gate with at least 20 pF (see the change below).
     - ``headroom`` bench at tt and ss_cold, rows ``feed_headroom`` (every
       feed at least 0.3 V at codes 0, 8, 24 and 31).
   * - R2
     - An hv cascode of 320 um at L 0.45 um needs more than 1.75 V on its
       gate to pass 40 mA at ss_cold, so the knee is 0.9 to 1.2 V and P1dB
       falls to 8 to 9 dBm.
     - serious
     - hv 1600 um (the 1000 to 1100 um of the plan still gave a 0.8 V knee at
       ss_hot), lv 448 um, choke tuned for the larger drain.
     - ``headroom`` row ``stack_current`` (at least 45 mA at 0.8 V drain,
       ss_cold), ``rf`` rows ``p1db`` and ``lv_stress``.
   * - R3
     - A gain budget of 21 dB at tt leaves 17.5 to 18.7 dB at ss_hot after
       mobility and passive losses.
     - serious
     - Budget of 22 dB at tt. The driver current follows a constant-gm
       reference, so its gm holds at 85 C.
     - ``sp`` row ``gain`` at every corner, ``rf`` row ``pae``.
   * - R4
     - The driver cascode bias repeated the diode stack of R1.
     - serious
     - An lv diode replica of the driver input device, fed by IDRV through
       an rppd, and its own divider tap VCASD with its own bypass.
     - ``headroom`` (IDRV feed), ``sp`` at ss_cold.
   * - R5
     - An on-die VDDPA bypass with an off-die choke either shorts the drain
       or puts the choke on the die.
     - major
     - VDDPA is the drain pad with no on-die bypass. Choke and trap are
       application parts with their bond wire.
     - ``sp`` and ``rf`` through ``bench/pa_application.spice``.
   * - R6
     - An output DC block of a few pF adds tens of ohms to the loadline.
     - major
     - 40 pF cap_cmim (4.3 ohm at 915 MHz).
     - ``rf`` row ``p1db``, ``sp`` row ``gain``.
   * - R7
     - A 1 ms ramp and microsecond bias settling make the RF sweep about
       470,000 timepoints, 7 to 15 minutes a corner.
     - major
     - The function bench ramps in 2 us. RF-path bias nodes settle within
       60 ns, so each 1 dB step lasts 0.15 us. The DAC is one device for
       each binary weight, and the signal path uses the kit's standard
       device model, which together doubled the timepoint rate.
     - ngspice's own analysis time of every ``rf`` and ``function`` run,
       which ``.ci/run`` prints after the sign-off. In the first full CI run
       an ``rf`` corner took 160 to 194 s with eight runs sharing the
       machine, so the 3 minute aim is missed at ss_cold and ff_cold.
   * - R8
     - With EN low and the cascode gates held high, the lv drain rises to
       VDD minus Vth(hv), above 1.5 V.
     - serious
     - EN low switches the divider off and pulls both cascode gates and the
       output gate to VSS.
     - ``function`` rows ``disabled_current`` and ``lv_disabled``.
   * - S1
     - Trimming at each corner's own temperature hides the drift of a
       shipped part. The reference that the DAC copies rises about 30% from
       27 to 85 C.
     - serious
     - The code is found at 27 C and 2.0 V for each process and mismatch
       sample and then held at the corner, in ``trim`` and in every RF
       bench. The DAC copies a temperature-flat reference of its own.
     - ``trim`` row ``iq_trim``, and the trim search in ``function``,
       ``sp``, ``rf`` and ``idle``.
   * - S2
     - With VSS taken straight to board ground, the benches miss the
       feedback loop through the ground bond wires.
     - serious
     - VSS has two pads and VSSPA, the output stage's own ground, has four,
       each with a 1 nH wire. The cascode-gate bypass returns to VSSPA.
     - ``sp`` row ``stability`` and every RF bench.
   * - S3
     - The lv stress is simulated cold, but its worst case is 2.2 V at 85 C.
     - major
     - The ``rf`` bench also runs at ff, 2.2 V and 85 C. In this design the
       cold fast corner is the worse one at full output, because it has the
       most gain, and the stress is still open at both.
     - Rows ``lv_stress_hot`` and ``lv_stress``.
   * - S4
     - IREF defined as a source into a PMOS diode that also hangs from VDD
       gives the DAC no current.
     - serious
     - pa_bias sinks IREF through an NMOS drain from the DAC's PMOS diode,
       and sources IDRV into the driver's NMOS diode.
     - ``startup`` loads IREF with the DAC's PMOS diode, ``headroom``
       prints the IREF sink headroom.

Review of the first cut
-----------------------

The first cut was reviewed as netlists and waveforms, from extra runs of the
project's own ``rf`` and ``function`` benches with more nodes saved. A reviewer
who had no part in the design read the change from the VDD divider to the
cascode string (below), the VSSPA ground and the input shunt, and found them
sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_hot the driver gate, fed through 5 kohm and loaded by the 6 pF
       feedback block at a low-frequency gain of about 11.5, settled with
       about 0.5 us. The ``function`` window and every 0.15 us ``rf`` step
       read a bias that lagged the drive.
     - serious
     - A 1 kohm feed from a replica at 100 uA with a 3 pF bypass, a 1.5 pF
       feedback block, a 2.5 kohm output gate feed and a 10 pF VCASO bypass.
       The slowest node after a power step settles with 36 ns and the string
       after the enable edge with 90 ns at tt. The ``rf`` steps last 0.2 us
       and the ``function`` window ends 2 us after the enable edge.
     - ``function`` prints the window read 0.5 us earlier and the turn-on
       time at every corner. ``runs/settling.md`` records the early window at
       tt and ss_hot and ``rf`` at ss_hot with its steps doubled.
   * - D2
     - At ff_cold and 0 dBm available the lv drain reached 1.94 V, above
       VCASO, on the drain's fast rising edge.
     - serious
     - The kit's hv model puts 35 ohm in series with each device's gate, and
       the edge lifted the inner gate of the one 1600 um cascode by up to
       1.26 V. The cascode is ten devices of 160 um, each with its own gate
       contact in the drawn core.
     - Rows ``lv_stress`` and ``lv_stress_hot`` on the sweep to 0 dBm, the
       printed ``hv_gate_vmax_v`` and ``hv_drain_vmax_v``, row ``p1db`` at
       ss_hot, row ``stability``.
   * - D3
     - The ``rf`` sweep stopped at -5 dBm available, where the output and the
       lv drain were still rising.
     - serious
     - The sweep runs from -19 to 0 dBm available in 1 dB steps, and
       ``lv_vmax_v`` is the largest value over the whole sweep.
     - Rows ``lv_stress`` and ``lv_stress_hot``.
   * - D4
     - At ss_cold a part trimmed at 27 C and 2.0 V lost 4.4% at -20 C and
       1.8 V before any mismatch, and the ten samples reached 5.38%.
     - major
     - The drift was mostly the replica's drain, which sat at its own gate
       voltage rather than at the output lv drain. The replica now has its
       own hv cascode on VCASO and a level-shifted gate. The DAC spans 0.63
       to 1.51 of nominal (2.9% a code) instead of 0.55 to 1.6 (3.4%). The
       LSB did not halve: a range of 0.62 to 1.36 ran out of codes on a
       later mismatch draw, because the untrimmed parts at tt alone span ten
       codes. The rest of the drift is the supply dependence of IREF. The
       README results table gives the worst sample at each corner.
     - Row ``iq_trim`` at every corner with ten samples, and ``make trim``,
       which prints the spread before and after trim.
   * - D5
     - The crossings had not been run, PAE at ff, 2.2 V and 85 C had 0.1
       point of margin, and the ground wires were not coupled.
     - major
     - ``make crossings`` runs each block's shortest bench at the crossings
       and records the result in ``runs/crossings``. Neighbouring ground
       wires are coupled with k of 0.4, which took K to 0.98, and a third
       VSS pad brought it back. PAE at ff, 2.2 V and 85 C is kept as a row.
     - ``make crossings``, rows ``pae_hot`` and ``stability``.

Change after the review
-----------------------

The plan fed the cascode gates from a switched rppd divider on VDD. The
``trim`` bench then showed that a part trimmed at 2.0 V drifted about 9% at
1.8 V and at 2.2 V, because the output lv drain followed the supply. The
divider was replaced by an rppd string that a copy of the temperature-flat
reference feeds, over an hv diode at the cascode's quiescent density (see
``doc/design_notes.md``). EN low still turns the string off and pulls both
gates to VSS. The review of the first cut above read this change and found it sound.

Review of the drawn release
---------------------------

The drawn release was read and run in a fresh clone: its sign-off passed, but
over the time that CI aims at. The plan of the second release was then read
by a reviewer who worked cases through it by hand (P1).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``.ci/run`` took 35 minutes and 193 CPU-minutes on 8 cores, so a
       2-core machine would need about 100 of the 120 minutes that a CI run
       may take. The ``model`` bench's three sweeps, the ``rf`` sweep of 20
       steps and the 2 us of RF in ``function`` took most of it.
     - serious
     - The sweeps take 7 (``rf``) and 8 (``model``) levels 3 dB apart,
       read between levels on a monotone cubic, each step 0.2 us as its
       measured settling needs. The ``model`` bench runs one sweep and steps
       the trim codes in one run. ``function`` reads its output 1.4 us after
       the enable edge. The trim readings end 0.4 us after the settled
       operating point, and the start-up bench runs its copies one at a
       time. The unit tests and the drawn core's sign-off run beside the
       amplifier's. ``.ci/run`` took 14 min 43 s and 87.1 CPU-minutes at
       8f02549, 20 min 10 s and 114.5 at 56689fd, 32 min 22 s and 195.9 at
       db5519d on a slower machine, 16 min 5 s and 93.6 at 518cabd and
       14 min 44 s and 84.2 at d197a84, so
       the budget of 20 minutes and 100 holds on this machine but is not
       shown to hold on every machine.
     - The CPU and wall time that ``.ci/run`` prints, the README's budget
       table, ``runs/budget_comparison.md``.
   * - E2
     - h2 moved from -26.6 to -32.1 dBc and the hv gate peak from 2.69 to
       2.76 V when the ``rf`` step was halved (ff_cold, schematic).
     - serious
     - The benches use the trapezoidal rule, which has no numerical damping
       of the carrier or the trap. h2 is read in a run of its own at the
       10 dBm output point at 13.5 ps.
     - ``runs/time_step_rf_ff_cold.md`` (the sweep's figures at 27, 13.5
       and 6.75 ps), ``runs/time_step_h2_ff_cold.md`` (h2 at 13.5, 6.75 and
       3.4 ps), ``runs/time_step_function_tt.md``, stretch row ``h2``.
   * - E3
     - The crossings were recorded on the schematic, before the drain
       snubber and the extracted core joined the sign-off.
     - major
     - ``make crossings`` runs on the extracted core.
     - ``runs/crossings/``: every row met at the five crossings, extracted.
   * - E4
     - ``startup`` stopped at tt and -20 C on the schematic with
       "timestep too small" at 491 us.
     - major
     - Each reference's kick took its source from its NMOS gate, so it
       fired only near 1 V at -20 C, above the 0.65 V at which a running
       reference holds, and the reference jumped on from nanoamperes. The
       kicks now take their source from VSS and fire at 0.63 V.
     - ``startup`` at every corner and temperature, schematic and extracted
       (``doc/design_notes.md``), and the CI run.
   * - E5
     - The ``rf`` bench's operating point converged only by ngspice's
       transient fallback.
     - minor
     - Under gmin stepping's shunts the flat reference holds a second state,
       so the stepping stalled. The fixture gives ``.nodeset`` hints at the
       settled bias, and every operating point of the benches and the trim
       readings converges directly.
     - The CI log at 56689fd, which holds no fallback note and no gmin
       stepping in the ``rf`` runs.
   * - P1
     - Sixteen 1 us mismatch runs at 13.5 ps and an h2 run at 3.4 ps would
       not fit the budget.
     - serious
     - The budget is a table of time points and cost a point for every
       bench, printed by ``.ci/run``; step sweeps are make targets
       (``bench/variants.py``) recorded in ``runs/``.
     - The README's budget table, ``runs/``.
   * - E7
     - Into a 3:1 load at full output the stack breaks its stress limits
       (ff_cold, 19.2+j18.1 ohm: lv 1.715 V, hv gate 4.653 V, hv
       drain-source 5.329 V, extracted core, 27 ps).
     - serious
     - Partly fixed. ``pa_protect`` compares a MID follower with a matched lv
       follower on VCASD and a drain tap follower with a matched hv follower
       on VCASO, and shunts the input through an integrating loop. At 13.5 ps,
       1 us after the start, every settled limit holds at every phase at ff
       and 2.2 V, cold and hot; at tt the hv gate reads 3.330 and 3.367 V at
       90 and 135 deg. CI holds the settled stresses of the closed loop at
       ff_cold and 135 deg.
     - ``runs/mismatch.md``, ``runs/protect.md``,
       ``runs/mismatch_unprotected.md``; the rows ``mismatch_lv``,
       ``mismatch_hv_gate`` and ``mismatch_hv_ds``;
       ``mismatch_tt_hv_gate`` in ``signoff/pending``.
   * - P2
     - The stress limits cannot hold while the loop responds.
     - serious
     - Settled limits 1 us after a change and instantaneous limits at the
       breakdowns, as the architecture sets them. Settled, they hold at ff
       (``runs/protect.md``). Until the loop acts the hv gate passes 3.3 V
       (4.630 V at ff_cold in a load step at 135 deg, 27 ps) and the hv
       drain-source reaches 5.282 V against its 5.3 V breakdown, not
       resolved at a finer step; that the short excess is safe is not shown. No cascode bound cycle by cycle is in
       the product.
     - ``runs/protect.md``, ``runs/time_step_protect.md``;
       ``mismatch_instant`` in ``signoff/pending``.
   * - P3
     - The threshold window is narrower than a threshold's spread.
     - serious
     - Each trip is referenced to a matched follower on a cascode gate and
       sits where its pair balances. Over ten samples at each of five
       corners the MID trip spans 1.189 to 1.403 V and the drain trip 2.239
       to 2.892 V of swing; CI holds both at ff_cold within bounds set by
       50 ohm and by the limits. At tt the drain trip is 0.2 V higher than at
       ff_cold, so the loop only just trips there, and at ff, 2.2 V, 85 C the
       lowest MID trip sits about 0.01 V over MID into 50 ohm. The threshold
       is not in the production trim.
     - ``runs/protect_threshold.md``; the rows ``protect_drain_trip`` and
       ``protect_mid_trip``; ``mismatch_tt_hv_gate`` and
       ``protect_hot_margin`` in ``signoff/pending``.
   * - P4
     - An AC loop-gain run of an envelope loop shows nothing.
     - serious
     - The loop is shown in transients with it closed: a 1 dB source step
       into 3:1 at four phases at ff_cold, ss_hot and tt, a load step and EN
       rising into the load. The envelope overshoots 1.9% at most (ff_cold,
       135 deg), and its ripple over the last 0.1 us is 1.4% at most; at
       ss_hot the stresses stay under their limits throughout.
     - ``runs/protect.md``; the row ``protect_overshoot``.
   * - G3
     - The sign-off needs about two hours on a slow 2-core machine.
     - serious
     - The rf and function benches run their plain decks as segments at
       once, h2 is read from the sweep, and the unit tests build each
       simulator once. ``.ci/run`` prices the whole run at 13 ms a point.
       The budget is not met, because rf, function and model each still
       simulate the circuit at every corner.
     - The budget lines that ``.ci/run`` prints; ``runs/segments_comparison.md``
       for the figures before and after; ``ci:budget`` in ``signoff/pending``.
   * - Q1
     - One merged RF run a corner breaks the 10-minute limit.
     - serious
     - The sweep runs as two segments from the operating point, -19 to -9
       dBm and -6 to 0 dBm, each under 30,000 points. Merging the rf,
       function and model benches needs the locked figures of function and
       model read from one bench, so it is not done.
     - ``bench/segments.py``; ``runs/segments_comparison.md``; ``ci:budget``
       in ``signoff/pending``.
   * - Q3
     - The DRAIN-to-VCASO coupling lowers the cascode gate at the current
       peak, where the hv device needs it high.
     - serious
     - The share was chosen from a recorded sweep of shares. No share holds
       the settled hv gate and keeps P1dB at ss_hot within 0.5 dB, so the
       core couples 0.2 pF, which costs 0.31 dB there and holds the
       instantaneous hv drain-source.
     - ``runs/coupling.md``; ``doc/design_notes.md``.
   * - G2
     - Nothing bounds the stack before the loop acts.
     - serious
     - The 0.2 pF coupling bounds the hv drain-source cycle by cycle: 5.09 V
       in a load step to 3:1 at ff_cold, under its 5.3 V breakdown. The hv
       gate still peaks at 4.45 V there; no CI row reads these peaks yet.
     - ``runs/protect_coupling_ff_cold.md`` and
       ``runs/time_step_protect_coupling_ff_cold.md``; ``mismatch_instant``
       in ``signoff/pending``.
   * - G4
     - The protection moves P1dB into 50 ohm.
     - major
     - The MID followers draw from a feed of their own, a PMOS copy of their
       sinks held at VCASD's level, so VCASD no longer carries their 4.3 uA.
       P1dB moves by 0.011 dB at most against the design without the
       protection.
     - ``runs/protect_quiet.md``; ``doc/design_notes.md``.
   * - B1
     - The MID reference follower's gate sat on VCASD, bypassed to VSS, and
       its bulk on VSSPA: ground bounce took its gate-to-bulk pair to 1.59 V.
     - major
     - Its gate is filtered to VSSPA; lv figures count every pair.
     - ``rf`` rows ``lv_stress``, ``lv_stress_hot``; ``protect`` row
       ``mismatch_lv``.
   * - B2
     - A code trimmed at 27 C and 2.0 V drifted 6.3% when held at ff, 2.2 V,
       85 C, mostly from IREF's supply dependence.
     - major
     - Cascodes hold the drains of the flat core and the IREF sink.
     - ``trim`` rows ``iq_trim`` and ``iq_trim_hot``.
