Design review
=============

The crate and the amplifier follow the architecture plan. The plan was
reviewed before design work began, and each finding of the design review
changed the plan or added a test. A second review of the plan then raised five
further cases, and a third review of the built crate and sizing five faults.
This document holds every set, with the rule adopted for each and the test or
run that covers it.

Where the covering test is not built yet, the finding names its row in
``signoff/pending``. That file is the one list of unmet figures and unbuilt
parts, and a row is removed when its test is in place and passes.

Findings of the design review
-----------------------------

The device layer, ``guard_ring``, ``diff_pair``, ``cascoded_mirror`` and
``cascode_stack`` are built, with their geometric invariants, Rust tests and
the primitive sign-off configuration. The amplifier is sized
(``doc/sizing.md``), and the sizing tests in ``sizing/tests/`` cover the
findings that the sizing can judge before layout. The block schematics of
the amplifier are built and simulated, and no block layout is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The step and window benches give the amplifier inputs no DC path. A
       150 um / 1 um pair with 1 pF feedback settled its gates at 1.93 V
       instead of 1.65 V, and the value moves with corner.
     - high
     - Bench switches short each Cf and tie the inputs to vcm in the phase
       before each edge. The closed-loop AC of the window bench ties each
       input to vcm through a noiseless 1e13 ohm resistor.
     - The step bench fails an edge whose input common mode starts more
       than 50 mV from vcm (``test_step.py``, a stand-in that pushes current
       into its inputs); the window bench's resistors to vcm.
   * - R2
     - Single-threaded, the plan's ngspice runs take about 60 minutes on two
       cores and the four fault entries about 60 more, near 139 minutes
       against the 60-minute limit of CI.
     - high
     - Every part of CI has a two-core budget, 45 minutes in all. Transient
       benches are bounded by a count of time steps, the step bench covers
       only the reset phase and the two edges, AC benches use at most 10
       points per decade and each fault entry names one row. The crossings
       and the 300-sample Monte Carlo run outside CI.
     - ``.ci/run`` prints the time of each stage, and the README keeps the
       stage table of one whole run on two cores (``taskset -c 0,1``). Each
       bench or fault is timed again when it is added.
   * - R3
     - With M3 equal to the tail current, a 1 V step steers the input pair
       fully and one M4 carries no current. aux_p loses its node and
       saturates, and recovery costs about 12 ns of the 40 ns. A plain PMOS
       mirror at a different drain voltage gives 353 uA for a 400 uA
       reference.
     - high
     - M3 carries at least 1.3 times the tail current at every corner (300 uA
       tail, 2 x 400 uA sources). Both currents are copied by cascoded
       mirrors at matched drain voltage.
     - Sizing test ``test_m3_current_above_the_tail_at_every_corner``: the
       cascoded mirrors of the sizing give 1.40 to 1.42 times the tail
       current at every corner and crossing (420 uA against 300 uA).
       ``make m4-current`` holds the least M4 current of either edge at
       20 % or more of its quiescent value, and misses at every corner
       (finding D2, ``kagstack:goal:m4_min_ua``).
   * - R4
     - Halving L of M5 from 1 um to 0.5 um lowers the gain at tt only from
       about 100 dB to 95 to 98 dB, because the PMOS side (0.77 Mohm before
       boosting) dominates the NMOS side (7.3 Mohm). Drawn at 0.5 um, the
       patched M5 would ask for 0.25 um and fail to build, which is no catch.
     - medium
     - M5 is drawn at 1 um or more. The sizing predicts the faulted gain at
       each corner. A fault that the sound design does not catch is listed as
       a miss with the gain it reached, and the design is not weakened to
       catch it.
     - M5 is sized at 1 um (sizing test ``test_lengths_of_the_review``).
       The sizing predicts 110, 107 and 111 dB with L5 halved at tt,
       slow_hot and fast_cold (``doc/sizing.md``, Fault predictions), so
       the entry is expected to be a miss. The schematic read 109.0, 107.2
       and 110.1 dB, a miss listed as ``ota:faults:short_nmos_cascode``.
   * - R5
     - Without its compensation capacitor the two-pole regulation loop stays
       stable. A linear half-circuit moved w4 from 224 MHz to 895 MHz, above
       w6 = 707 MHz, while phase margin rose from 84 to 89 degrees and
       settling stayed at 15.5 ns.
     - medium
     - One fault entry on the row that the sizing predicts will fail
       (settling, where the auxiliary loop rings) and a second on the window
       goal 0 < w4_position < 1. Both are run at schematic level before
       layout, and an entry that still passes is listed as a miss with its
       figure.
     - The sizing predicts w4 and the figures of the faulted amplifier at
       each corner (``doc/sizing.md``, Fault predictions). Without the
       compensation of aux_p, the first sizing (M4 at gm/ID 6) put
       w4_position above 1 at every corner, with a growing mode at unity
       feedback at tt and fast_cold. Since M4 went to gm/ID 8 for the swing
       row, its own gate capacitance keeps w4 of aux_p inside the window
       (w4_position 0.92 to 0.96) without the capacitors, and settling stays
       within 0.2 ns of the sound design, so both entries are predicted to be
       misses; the aux_p loop's own phase margin falls from 56 to 64 degrees
       to 6 to 14 degrees, which no row or goal of the plan limits. Without
       the compensation of aux_n no row is predicted to fail either. The
       fault drops the capacitors of aux_p, whose loss is the larger.
       The three entries of the fault ``aux_compensation_removed`` (the
       aux_p loop margin catches it; settling and w4_position are misses,
       as forecast), and the window bench's goals.
   * - R6
     - An inductor in the cmfb restorer (1 GH with 0.4 pF of Cc and 0.3 pF
       of M6 gate) resonates near 6 Hz. The CM loop gain then peaks at
       167 dB, and the phase at the 56 MHz crossover reads +270 degrees
       instead of -90 degrees.
     - medium
     - The restorer is a behavioural source behind a noiseless 1e13 ohm
       resistor, which gives a real pole near 0.02 Hz. Every AC sweep starts
       at 10 Hz.
     - ``test_cmloop.py`` holds the cmloop bench's crossing and margin to a
       hand calculation on a stand-in.
   * - R7
     - In the row D A B B A D a one-pitch shift of the whole pair moves both
       centroids and the centre of the matched fingers together, so a centre
       taken from the matched fingers sees no error.
     - medium
     - The array centre is taken from the fixed outline, dummies included,
       and from the ring interior where there is a ring. The fault patch
       moves the active fingers against their dummies and ring.
     - Rust test ``whole_pair_shift_is_caught`` in ``tests/invariants.rs``,
       and the fault patch ``tests/faults/pair_off_centre.patch`` entered as
       a ``[[fault]]`` of ``signoff/primitives.toml``
   * - R8
     - At 100 uA the folded aux_p has about 40 uA in its tail (gm 0.24 mS).
       Placing w4 at 237 MHz leaves room for only 31 fF of compensation out
       of 121 fF on the node. Removing it moves w4 only to 318 MHz, still
       below w6, and the window position then rides on gate capacitance.
     - high
     - Each compensation capacitor is at least twice the other capacitance
       of its node, which needs a gm near 0.53 mS. The budget gives aux_p
       190 uA and aux_n 130 uA, about 1.27 mA in all.
     - Sizing test ``test_compensation_share_at_every_corner``: 0.69 to
       0.74 at the aux_p output and 0.69 to 0.75 at the aux_n output. The
       sizing gives aux_p 200 uA and aux_n 155 uA, 1.30 mA in all.
       The window bench's output capacitance gives shares of 0.73 and 0.72
       at tt.
   * - R9
     - The noise estimate left out flicker noise. At the plan's currents,
       ngspice .noise of M1 (150/1), M3 (412/1) and M6 (75/1) gives
       10.5 nV/rtHz at tt and 12.6 at slow_hot, about 8 nV of it flicker.
       With M6 at 28/0.5 the totals are 17.3 and 18.9, which fail the
       15 nV/rtHz row.
     - medium
     - The sizing adds flicker noise from ngspice operating points. M1, M3
       and M6 are drawn at L = 1 um or longer, and the slow_hot total is held
       at or below 13 nV/rtHz in the sizing.
     - Sizing test ``test_noise_with_flicker_at_slow_hot``: 11.5 nV/rtHz at
       slow_hot with M3 and M6 at 2 um and gm/ID 6. Sizing tests
       ``test_current_source_noise_against_ngspice`` (M6 and M3 of the sizing
       at their operating points) and ``test_table_noise_matches_a_direct_run``
       hold the table noise to ngspice .noise within 25 %.
       ``make against-sizing`` holds the noise bench to the sizing at tt
       within 10 % (9.39 against 9.11 nV/rtHz).
   * - R10
     - Drawn contact by contact, the plan's input pair (2 x 150 um) needs about
       1,760 licon and mcon boundaries (113 KB), the M3 and M4 stack about
       7,300 (470 KB), and a guard ring of 140 um perimeter reaches 52 KB.
     - medium
     - Every row of contacts or vias is a GDS array reference of a
       one-contact cell.
     - Rust test ``written_views_stay_under_50_kb`` in ``tests/views.rs``
       over every sweep point. The amplifier cells are
       ``kagstack:test:ota_view_size``.

Findings after the first cells
------------------------------

Twenty-four parameter points drawn at random inside the crate's stated limits
(seed 20261225) were built and run through signoff's drc, lvs, pex and lef.
The points that showed a fault are kept in ``tests/cases/random_points.toml``
and run in ``signoff/primitives.toml``, and the points that must be refused in
``tests/cases/refused_points.toml``. Findings P5 to P8 came from a flat
transistor netlist of the sized amplifier with ideal bias sources, simulated at
tt and slow_hot, and are mended in the block schematics and in the sizing. The
figures of their covering runs are in the document on the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``mos_n_w19735_l1885_f37_m1_d3_double`` was refused with an mcon gap
       of 370 nm on its ring's right side. The real gap is 285 nm, and the
       measure counted up to a corner contact that starts past the end of
       the side.
     - medium
     - A gap is counted only up to the end of its span.
     - Unit tests ``cut_past_the_end_of_the_span`` and
       ``cut_before_the_start_of_the_span`` in ``src/check.rs``, with the
       contacts in both orders; the point is in the sign-off sweep.
   * - P2
     - Rows wider than about 27 um, and two-row arrays wider than about
       13 um, left diffusion more than 15 um from every tap (LU.2, LU.3 of
       Magic's deck).
     - high
     - A tap strip between the rows of every two-row array, and rows cut
       into runs with a strip in each break where the fingers are too wide.
       A point that runs of one finger cannot bring into reach is refused,
       naming ``w`` and the rule.
     - ``latchup`` in ``src/check.rs`` with its unit tests at the edge of
       reach, the strip tests in ``tests/invariants.rs``, the refused points,
       and signoff's drc on the three points and on the strip points of the
       sweep.
   * - P3
     - Five accepted pairs wrote GDS views of 50 to 120 KB, about 0.5 KB a
       finger, and one LEF reached 50,039 B, with no error.
     - high
     - The metal of each finger is a unit cell placed by array reference,
       the LEF holds one obstruction per metal layer, and a cell whose view
       would reach 50,000 B is refused by name.
     - ``written_views_stay_under_50_kb``, ``a_finger_costs_a_few_bytes``,
       ``largest_finger_count_that_fits`` and
       ``a_cell_over_the_limit_is_refused_by_name`` in ``tests/views.rs``.
   * - P4
     - ``ring_ntap_840x840`` and ``ring_ntap_2655x5000`` were accepted and
       failed nwell.2a and nwell.8, because the well past the tap left too
       small a hole.
     - low
     - An n-tap ring's interior is refused under 2.66 um, naming nwell.8.
     - ``ring_interiors`` in ``tests/params.rs`` and the refused points;
       ``ring_ntap_2660x5000`` in the sign-off sweep.
   * - P5
     - At slow_hot the tail cascode m0c sat 17 mV below its saturation
       voltage, because its gate held M0 at vdsat + 100 mV and the tail had
       only 0.104 V to spare. The tail current held, its output resistance
       did not.
     - medium
     - The weak diode bcas0 makes the tail's cascode gate and is sized so
       that M0 keeps half the tail's margin at slow_hot. M0 and m0c were
       widened (gm/ID 12 and 15), which raised the tail's margin at slow_hot
       from 0.11 V to 0.21 V in the sizing, so that every device holds 50 mV
       at every locked corner.
     - ``test_tail_margin_shared_at_the_split_corner`` in the sizing tests;
       ``make margins`` at the three corners (least 63.8 mV, M0 at
       fast_cold, on commit 64875d0).
   * - P6
     - The gates of p3, n3, pcm0 and ncm0 had no bias device, and p6 and n6
       copied diodes at another drain voltage. Fed from such a diode, p3
       gave 76 uA instead of 85 uA and p6c fell to 1.6 uA.
     - high
     - Every current line is a cascoded diode whose lower device sits at the
       drain voltage of its copies, and every auxiliary source and tail
       copies one of them (bias table of the document on the amplifier). A
       start-up device breaks the state with no current.
     - ``test_copies_sit_near_the_drain_of_their_reference``,
       ``test_start_up_device_is_off`` and
       ``test_supply_current_counts_every_branch_from_vdd``; the op bench
       (1.298 mA at tt) and the bench against the sizing at tt.
   * - P7
     - The reference-side drains of the common-mode sense pairs of aux_p and
       aux_n went to a rail, two halves 1.0 to 1.2 V apart. The fold node
       sat 52 mV high and 2.7 dB of gain was lost.
     - medium
     - Each reference half drains into its own diode (pcmr, ncmr), a copy of
       the sense half's diode.
     - ``test_sense_halves_drain_into_equal_diodes``; the loop bench (115.4
       dB at tt against the sizing's 115.0 dB).
   * - P8
     - The phase margin read 3 degrees below the sizing (81.3 against 84.4
       at tt), as 90 degrees less the phase of the folding-node pole at the
       UGF.
     - medium
     - The half circuit took reciprocal two-terminal capacitances, but in
       saturation the drain charge of M1 follows its gate through 153 fF,
       not the 48 fF of its gate-drain capacitance, so its current lags by
       3.4 degrees at the UGF, not 1.1. The model now uses each device's
       whole capacitance matrix and predicts 81.6 degrees.
     - ``test_phase_margin_lag_of_the_input_pair_against_ngspice``; the loop
       bench (82.3 degrees at tt).

Findings of the dynamics benches
--------------------------------

The window, cmloop, step and startup benches were run on the block
schematics at the three corners. The figures are in the document on the
amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The fold node reads 350 fF in the window bench against 478 fF in the
       sizing, and its pole 1310 MHz against 742 MHz at tt.
     - medium
     - The block netlists write no drain and source geometry, so the kit
       gives every finger no junction area. With the sizing's 0.29 um
       strips added to a copy of the netlists the node reads 484 fF and the
       pole 947 MHz; the rest is the body effect, which the sizing leaves
       out of gm. Four more parameters on each of the 517 fingers would take
       ota_core past 50 KB, so the schematic stays without them and every
       schematic figure leans optimistic until extraction.
     - Not covered until the block layouts are extracted.
   * - D2
     - The least M4 current during the step is 2.7 % to 13.4 % of its
       quiescent current, under the 20 % goal (finding R3).
     - medium
     - Not fixed. With the pair fully steered M4 keeps 121 of its 271 uA,
       but the 0.1 ns input edge lifts the tail node by 0.15 V and its
       charge flows through the steered device (1.06 mA at fast_cold), so
       the fold node falls before aux_p answers. A 1 ns edge still leaves
       18.8 uA. Settling meets its row at every corner.
     - ``make m4-current``; ``kagstack:goal:m4_min_ua`` (miss).
   * - D3
     - At a clocked start from either rail the front-end reset drags the
       vcm port to within 0.15 V of the rail through the shorted Cf, so the
       output's error from vcm reads small while both outputs sit at the
       rail (cases S1 and S3).
     - medium
     - The startup bench prints vcm from vdd/2 at its last sample beside
       the error from vcm, and both are held to 50 mV by goals. vcm takes 37
       to 48 cycles to come within 50 mV of vdd/2.
     - The startup bench, goals ``spec.startup_low_vcm.schematic`` and
       ``spec.startup_high_vcm.schematic``.
   * - D4
     - Without the aux_p compensation the sizing forecast -18 degrees of
       main phase margin at tt and a growing mode at fast_cold, and the
       loop bench reads 84.3 and 84.0 degrees on the faulted schematic.
     - low
     - The cause is finding D1. The sizing's devices carry a 0.29 um drain
       and source strip on every finger, which the schematic leaves out, and
       once the gate of M4 keeps only 130 fF the junctions at the fold node
       (478 against 342 fF at tt) and at the aux_p fold (93 against 66 fF)
       decide how well the aux_p loop is damped. With the strips taken out
       of the sizing's devices, the faulted main loop peaks at 0.52 at
       813 MHz at tt and reads 84.4, 84.7 and 84.2 degrees, against the
       bench's 0.51 at 813 MHz and 84.3, 84.6 and 84.0 degrees at 100
       points a decade. With the strips added to ota_core, aux_p and aux_n
       in a copy of the faulted netlists, the loop bench peaks at 1.01 at
       661 MHz at tt and 1.25 at 832 MHz at fast_cold (sizing 1.04 and
       1.28), and the aux_p loop reads 5.8, 7.9 and 4.0 degrees (sizing
       5.7, 7.5 and 4.3). In a transient of that copy at fast_cold the
       differential ringing grows from 3.8 mV peak to peak between 20 and
       40 ns to 23.8 mV between 120 and 150 ns. ``unity_crossing``
       now refuses a loop gain that falls through 1 more than once, as the
       benches do, and the loops are swept with points added about every
       peak, so the reading no longer depends on the grid. The sizing
       reports the faulted main margin as refused at tt and fast_cold and
       84.6 degrees at slow_hot. The schematic stays optimistic until the
       blocks are extracted.
     - ``test_faulted_loops_without_junctions_against_the_schematic_bench``,
       ``test_fault_main_margin_refused_where_a_dense_sweep_falls_twice``
       and the fault entries ``aux_compensation_removed_*``.
   * - D5
     - With Cs = Cf = 1 pF the input capacitance of M1 (415 fF) set beta
       at 0.41, where the sizing holds it at 0.5 with Cs = 1 pF less that
       capacitance, so the bench's beta w5 read 0.77 times the sizing's and
       settling 27 % longer.
     - low
     - The step, step_devices, window, cmloop and startup benches take
       Cf = 1 pF and Cs = 0.586 pF, 1 pF less the 414 fF that the gate
       current of the inputs reads at tt, and scale the drive by Cf/Cs so
       that the output step stays 1 V. The step and window benches print
       beta, the amplifier's differential input over its output at 100 kHz
       for a current injected at the outputs, and refuse a run outside 0.49
       to 0.51. It reads 0.4999, 0.5022 and 0.4981 at tt, slow_hot and
       fast_cold. Settling reads 23.4, 28.4 and 20.1 ns, and beta w5 67.7,
       50.9 and 86.9 MHz against the sizing's 67.8, 51.4 and 86.6 MHz.
     - ``beta`` of the step and window benches;
       ``test_beta_just_inside_the_band_passes`` and
       ``test_beta_just_outside_the_band_fails`` in
       ``tests/benches/test_step.py`` and ``test_window.py``.

Findings of the review of the block layout plan
-----------------------------------------------

A reviewer read the plan with its section on the layout of the blocks and
worked cases through it by hand and from the kit's rule and model files.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The cascode stack had pins d, g1, g2, s and b only, so the fold node
       and the M5 source had no pin, and one w, l and finger count for both
       devices would give M4 the 84 fingers of M3 and about 0.56 pF of gate.
     - high
     - ``cascode_stack`` has its own finger width, length and count for the
       source and for the cascode, in two rows inside one ring, with pins
       ``mida`` and ``midb`` on the node between them and a gate of its own
       for each side's cascode.
     - The sweep points ``stack_p_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap``
       (M4 over M3) and ``stack_n_w2150_l2000_f54_cw5800_cl1000_cf12_d2_ptap``
       (M5 over M6) pass drc, lvs, pex and lef in
       ``signoff/primitives.toml``; ``fingers_of_the_tree_match_the_netlist``.
   * - B2
     - A block netlist written from its own layout tree would make LVS a
       check of nothing.
     - high
     - Every block has a schematic builder that writes its netlist from the
       sizes, and a layout builder that writes only GDS and LEF.
     - The schematic builders in ``src/block/``. No block layout is drawn yet
       (``kagstack:block:*``).
   * - B3
     - Device probes void the benches on extracted netlists, because signoff
       renumbers the devices.
     - high
     - Decks that feed a row read ports and labelled nets only. Device
       figures come from separate decks run with ``signoff sim --schematic``.
     - ``make margins`` and ``make m4-current``.
   * - B4
     - The bottom plate of cap_mim_m3_1 is met3, so decoupling capacitors
       over the bias devices leave no room for met3 lines or via2 under
       them (capm.8, capm.11).
     - medium
     - The bias column keeps a met3 channel along its inner edge, 1.34 um
       clear of capm, and ota_core reserves met2 tracks between its rows.
     - Not built yet: the MiM array and the bias layout
       (``kagstack:primitive:mim_array``, ``kagstack:block:bias``).

Cases of the second review
--------------------------

The second review read the plan and the specification only. No block of the
amplifier is built, so none of these cases has been simulated, and each was
judged by reasoning on the plan. All five hold. The rule adopted for each
part is given below, and each case stays on the pending list until the part
that carries it is built and the rule is met.

.. list-table::
   :header-rows: 1
   :widths: 5 24 39 32

   * - Case
     - Failing case
     - Why it holds for the plan
     - Rule adopted (pending row)
   * - S1
     - A miswired phase that keeps the phi2 switches of cmfb open is not
       seen by any bench, and neither is charge injection that builds up
       over many clock cycles.
     - A miswired phase in the schematic is copied into the layout, so LVS
       agrees. The AC, DC and noise benches hold phi2 low and take the cmfb
       voltage from the restorer. The step bench starts from that same
       voltage and runs for about 200 ns, during which Cc keeps its charge,
       and it judges only the differential output. Without the restorer, in
       use, cmfb starts anywhere and leakage moves it, so both outputs can
       end at a rail.
     - A clocked transient without the restorer is started once with cmfb
       near vss and once near vdd, runs a fixed count of clock cycles long
       enough to converge from either rail, and holds the final output
       common-mode error to a limit at every corner. It runs with the
       front-end reset switches of the step bench, so a slow build-up (S3)
       shows as well. The startup bench runs 52 cycles, and both starts come
       within 50 mV at every corner on the schematic (14.4 mV at fast_cold
       the most). Finding D3 adds the drift of vcm itself.
   * - S2
     - The common-mode loops of aux_n and aux_p are never opened, and no
       value of the main loop's cm_pm_deg fails.
     - The window bench probes only the differential path of each auxiliary
       loop, and cmloop prints cm_pm_deg with no limit. An operating point
       and an AC sweep linearise about an unstable equilibrium without
       complaint, and a common-mode oscillation largely cancels in
       outp - outn, so settle_ns can still pass. The review's example (a
       crossover at 205 MHz with poles at 150, 300 and 700 MHz beyond the
       dominant one, for -14 degrees of margin) is an illustration, not a
       figure of the plan, but its arithmetic is right.
     - The cmloop bench also opens the common-mode loops of aux_n and aux_p.
       Goals of the project limit the phase margin of all three common-mode
       loops and the common-mode ringing of the outputs in the step bench.
       The sizing now opens all three loops in a common-mode circuit of the
       whole amplifier. In the first sizing, where p6 was wholly on the
       gates of the aux_p common-mode loop at 3.5 times its diode, that loop
       had 45.5 to 51.2 degrees of margin at the three corners, so the case
       held. p6 and n6 are now split, with only a copy of the diode (p6c) or
       twice it (n6c) on the loop's gates, and the sizing test
       ``test_common_mode_loops_at_every_corner_and_crossing`` holds every
       loop at 60 degrees or more and 20 dB of DC loop gain at every corner
       and crossing; the least margin is 81.7 degrees (``doc/sizing.md``,
       Common-mode loops). On the schematic the cmloop bench reads 78.9
       degrees or more and 34.5 dB or more for all three loops, and the step
       bench's common-mode peak is 22.6 mV at most, under its 100 mV goal.
   * - S3
     - The front-end reset drives the vcm port from the outputs, and the
       CMFB samples the moved vcm, so its error grows over many cycles.
     - A ladder of at most 10 uA from 3.3 V has a source resistance of at
       least 82 kohm at its midpoint. During the reset the outputs are tied
       to vcm and, held by the CMFB at the sampled vcm plus a small error,
       easily overpower the ladder. In the next phase Cs samples the moved
       vcm. With 10 pF of decoupling the port recovers only about 6 % in
       48 ns, so the error settles near 17 times its value per cycle. A
       larger decoupling capacitor slows the recovery further.
     - The CMFB refresh takes its reference from its own ladder and
       decoupling, apart from the vcm port. Both ladders together stay
       inside the 10 uA ladder budget. (``kagstack:review:S3``)
   * - S4
     - ``make crossings`` runs only the shortest bench, so no binding figure
       is checked at a crossing.
     - The shortest ota bench is op. Its only limited figure is idd_ma,
       which a starved amplifier meets more easily, and its saturation
       margins carry no limit. At slow_cold (ss, 3.0 V, -40 C) vcm is 1.5 V
       and the gate-source voltage of the input pair is at its highest, so
       the tail node can fall near 0.25 V and take M0 out of saturation.
       None of the three locked corners combines ss or 3.0 V with -40 C.
     - ``make crossings`` runs the op, loop, noise and step benches of the
       ota, and op_devices for the saturation margin of every device, at the
       16 crossings of ``signoff/crossings.toml``, and holds each figure to
       the binding rows of the specification and each device to 50 mV. The
       crossings stay outside CI. The blocks meet every binding row at every
       crossing: settling reads 28.09 ns at most (fs, 3.0 V, 125 C), the gain
       108.7 dB at least (ff, 3.0 V, 125 C), the UGF 96.3 MHz and the phase
       margin 81.6 degrees at least, the noise 11.80 nV/rtHz and the supply
       current 1.300 mA at most. At slow_cold (ss, 3.0 V, -40 C) M0 keeps
       73.5 mV of saturation margin, the least of any device there.
   * - S5
     - The kit's skewed corners sf and fs are never simulated, although the
       specification covers every process corner of the kit.
     - All seven listed conditions use tt, ss or ff, where NMOS and PMOS
       thresholds move together. If aux_n is a simple stage, its PMOS input
       pair (gates near 0.4 V) stays saturated only while the gate-source
       voltage of M5 is below the PMOS threshold magnitude, and slow NMOS
       with fast PMOS narrows that margin. Body effect on M5, whose source
       sits near 0.4 V, narrows it further. At the device level, an ngspice
       operating point of one 10 um / 1 um device of each type (gate-source
       1.2 V, drain-source 1.0 V, body at source, run by
       ``tests/cases/threshold_skew.sh``) gives thresholds of 0.82 V
       (NMOS) and 0.99 V (PMOS) in the kit's tt section at 27 C, but 0.89 V
       and 0.90 V in its fs section, and 0.77 V against 0.70 V in fs at
       125 C. For these thick-oxide devices the kit's fs section is the one
       with slow NMOS and fast PMOS.
     - ``make crossings`` includes sf and fs at 3.0 V and 3.6 V, each at
       -40 C and 125 C, with the benches and limits of S4. aux_n is sized as
       a folded stage, so its input pair does not set the M5 gate level.
       Every binding row is met at all eight, with the gain at 110.0 dB or
       more. The first run found the common-mode sense pair pcm1 of aux_p at
       26.98 mV at sf, 3.0 V, -40 C, because at 0.5 um its threshold sat
       on the short-channel drop that the sf section deepens. At 1 um it
       keeps 162.0 mV there, and the least device of the eight is M0, with
       61.9 mV at sf, 3.0 V, -40 C.

Findings of the third review
----------------------------

A review of the crate and the amplifier ran ``.ci/run`` on a clean clone,
calibrated the benches on an amplifier that the project did not write, and
drew 24 new random parameter points through sign-off. Each fault is mended at
its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ``make test`` failed on a clean clone in another folder:
       ``test_committed_predictions_match_the_generator`` read
       ``flicker_share`` as 0.3334116245899482 at slow_hot where the
       committed file held ...483, because numpy's reductions round the last
       bit with the alignment of their arrays, and the test compared the
       generated file byte for byte.
     - medium
     - ``python -m sizing.report`` writes every predicted figure at six
       significant digits, and the tests compare a committed generated file
       with the generator's text by parsed value, floats within 2e-5
       relative, everything else equal. The sizes were already written at
       four digits and whole nanometres, and ``doc/sizing.md`` rounds every
       figure it prints.
     - ``test_committed_sizes_match_the_generator``,
       ``test_committed_predictions_match_the_generator`` and the tests of
       ``toml_differences``; ``.ci/run`` green on two clean clones at two
       different paths, each with an empty HOME.
   * - T2
     - op, loop and noise close the common-mode loop through a 1e13 ohm
       restorer, and nothing held the output common mode to vcm. On a
       folded-cascode amplifier whose common-mode control was reached only
       through the restorer, the point settled 210 mV under vcm and the loop
       bench printed 55.3 dB where the gain is 53.8 dB, with no error.
     - high
     - Every bench with the restorer (op, op_devices, loop, noise, window,
       cmloop) takes the operating point before its sweeps, prints the
       output common mode less vcm as ``cm_offset_mv`` and fails a run past
       50 mV, cmloop in both phases. The guard found cmloop's phi2 point 48
       to 83 mV under vcm from the leakage of the phi2 switches at gmin
       1e-15, and cmloop now runs at 1e-17, where no plate of Cs floats
       because one phase is always high. On the schematic the other five
       benches read -15.5 to -27.3 mV and cmloop under 1 mV.
     - ``tests/benches/test_operating_point.py``: stand-ins whose restorer
       cannot hold the point fail, and 48 mV passes where 52 mV fails; each
       bench's own refusal in every sign-off run.
   * - T3
     - Five random points with ring None were accepted and failed drc (LU.2
       for NMOS, LU.3 and nwell.4 for PMOS) and lvs, because their bodies
       sat on an untied substrate or a floating well.
     - medium
     - A ringless cell takes its taps from the block that places it, so
       ``kagstack build`` and ``kagstack sweep`` refuse it on its own, naming
       ``ring`` and LU.2 (NMOS) or nwell.4 (PMOS). The library still draws
       it for a block.
     - ``tests/cases/ringless_points.toml`` and one test a point in
       ``tests/params.rs``, which also builds and checks each point with its
       body-tap ring. The five ringed points pass drc, lvs, pex and lef
       in a run of ``signoff run --only drc,lvs,pex,lef`` on them, as do the widest points ``pair_p_abba_w25940_l20200_f52_m3_d3_double`` and ``mos_n_w26860_l20000_f4_m1_d1_ptap``.
   * - T4
     - ``mos_p_w705_l1795_f5361_m1_d4_ntap`` was refused for a cut row of
       32,771, naming no parameter, and
       ``pair_p_abba_w29615_l20200_f52_m3_d3_double`` was refused by LU.3
       without the widest w at that length.
     - low
     - A cell whose views cannot be written (a GDS array past 32,767, a view
       past 50,000 B) is refused by the parameter that sets its length, with
       the most that is written, found by bisection. A width past the
       latch-up reach is refused with the widest width that runs of one
       finger (one unit for a pair) reach: 5,360 fingers and 25,940 nm for
       the two points.
     - ``refused_points_name_their_parameter_and_rule``, which now checks the
       quoted limit and builds the point one step inside it.
   * - T5
     - ``unity_crossing`` in ``sizing/network.py`` took the last of several
       falls of a loop gain through 1, where the benches refuse such a loop,
       and forecast -18 degrees of main margin at tt for the aux_p
       compensation fault where the loop bench reads 84.3.
     - medium
     - ``unity_crossing`` refuses a second fall through 1, and loops are
       swept with points added about every peak so that a narrow rise above
       1 is not missed between grid points. The half circuit is not wrong:
       its devices carry the drain and source junctions that the schematic
       netlists leave out (finding D1), and without them its faulted loops
       agree with the bench (finding D4). The faulted main margin is now
       reported as none at tt and fast_cold, and 84.6 degrees at slow_hot.
     - ``test_network.py`` (a resonant loop gain with two falls is
       refused), ``test_faulted_loops_without_junctions_against_the_schematic_bench``
       and ``test_fault_main_margin_refused_where_a_dense_sweep_falls_twice``.
