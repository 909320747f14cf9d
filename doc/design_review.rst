Design review of the comparator plan
====================================

The design
----------

``sar_comparator`` is a StrongARM latch with a native input pair and PMOS equalizers, clocked by ``clk`` directly without a buffer, followed by two inverters on each latch node, push-pull output drivers with a weak keeper and a clocked valid flag. The second inverters and the valid flag's stacks are reset from ``clk``. It is sized today by hand, with the speed study's ``push_pull_layout`` sizes. The first cut that came before it, with its own clock buffer, two claims and an SR output stage, is kept in ``studies/first_cut``. The plan around it has the device tables, an equation sizer, the ``decision``, ``noise`` and ``offset`` benches, the layout and sign-off. This page keeps our own account of what the reviews of that plan found, what the design does about each finding, and which test or run covers it. So far the schematic netlist with its tests, the study of the valid flag, the ``decision`` bench, the speed study, the layout with its extraction and the device tables are the parts of that coverage that exist. For everything else the table names the later step that will cover it, and the matching rows stay on ``signoff/pending`` until then.

Faults of the design review
---------------------------

The first review found nine faults. The number of each row is the section of "Design review of the architecture" that describes it.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 24 20

   * - fault
     - failing case
     - severity
     - fix in the design
     - covered by
   * - 1, valid races the SR outputs
     - A 1 mV decision after a full-scale decision of the other sign. The SR stage moves its two outputs one gate delay apart, so both sit on one side of half supply for tens of picoseconds at tt and about 100 ps at ss -40 C and 1.14 V, while a valid taken from the latch alone is already high.
     - ``valid_flag`` fails at every corner and supply.
     - Valid is (claim P and ``outp`` and not ``outn``) or (claim N and ``outn`` and not ``outp``), with the claims from this phase's latch nodes and the outputs sensed at the loaded pins. It is built in ``sar_comparator_valid`` of the schematic netlist.
     - The ``decision`` bench measures ``valid_overlap_ps`` at all 33 points on the extracted netlist, over the tau, history, same-sign and 640 MHz sequence runs, which include the flip after an opposite decision (*Decision bench* in ``doc/``). The planted fault ``valid_from_claims`` was first aimed at the own row ``valid_flag_stale`` and now aims at ``valid_flag_stale_hot`` (finding 21). Both valid rows fail on the first cut at 640 MHz, because its reset does not finish within the phase, so the fault cannot be shown yet and stays on ``signoff/pending``.
   * - 2, tau and the trip point cannot resolve in 781 ps
     - At the sizer's target of 480 ps at 1 mV and a tau of 64 ps, the 10 uV step only just finishes inside the phase and the 1 uV step after the clock has fallen. The bisection cannot place the trip point closer than about 6 uV, and one failed measure voids the run with its delay, energy and valid figures at ss_m40 and sf_m40.
     - The decision rows are void at the cold slow corners.
     - The bisection and the tau steps run with a 10 ns evaluate phase. The bisection resolves to 1 uV and the tau steps are 10 mV, 1 mV, 100 uV and 10 uV, because ngspice does not decide repeatably within about 2 uV of the trip point. An unresolved step is a failure, and an unresolved search run ends the search. Delay, energy, valid and kickback keep the 640 MHz clock.
     - The ``decision`` bench bisects in a 10 ns evaluate phase to 1 uV and fits tau over four steps a side, and ``tests/test_decision.py`` checks the fit on made-up delays of known tau, a bracket just wider than 1 uV, a search that ends at an unresolved run, and garbled or missing files. On the built block's extracted netlist every one of the 33 points gives a trip point and a tau (*Decision bench* in ``doc/``). ``studies/repeatability`` runs two points on the schematic twice and once with the tau steps in the opposite order, and the figures agree to the six digits printed.
   * - 3, the energy model misses the native pair's charge
     - The gate charge of a native input device differs by about 26 fC between reset and the end of evaluation, and the supply replaces it every cycle, about 62 fJ for the pair at 1.2 V. A model of node capacitance times VDD squared misses most of it.
     - ``energy`` fails, or the sizer finds no feasible size.
     - The tables store terminal charges at the reset and end-of-evaluation biases, and the energy model charges VDD times their change. Energy joins the acceptance comparison with a 10 percent margin.
     - Partly. The device tables store the intrinsic gate, drain and source charges at every point (*Device tables* in ``doc/``). The sizer and acceptance work adds the energy model, ``make acceptance`` at tt and both extreme corners and a unit test of the charge model against the review's operating point. The first-cut study (``studies/first_cut``) already shows the row far out of reach for the first cut, at 488 to 1011 fJ a cycle over the corners with a 6 ns period.
   * - 4, the noise bench cannot reach the devices
     - Sign-off swaps the deck's cell for the flat extracted netlist, with renamed devices and split nets, so a plain deck cannot place a source at a device. Separately, ngspice 45's ``trnoise`` draws a new sequence on every run whatever the seed, while ``trrandom`` repeats under ``.option seed``.
     - The noise row cannot be measured, and a ``trnoise`` gate would be a random draw.
     - ``noise`` is a sign-off command bench that copies ``$SIGNOFF_NETLIST``, adds a drain noise current across each device with its density from ``.noise`` at that device's conducting bias, and runs seeded Gaussian ``trrandom`` sources. The ``trnoise`` sources are held to ``.noise`` and to the ``trrandom`` result.
     - Not built yet. The noise work adds ``make noise-check``, five seeds at tt with their spread recorded, and a unit test of the source insertion on a small netlist.
   * - 5, the CI budget was undercounted
     - The faults ran their rows at every corner after a rebuild and re-extraction, and the noise bench at 400 cycles cost about 110 s a run. The total came to 70 to 78 minutes on 2 cores.
     - CI runs past 60 minutes on 2 cores.
     - Per-run budgets for ``decision``, ``noise`` and ``offset``, one ngspice run for all table sweeps of a corner, the tail fault on the cold slow corners alone through ``delay_1mv_cold``, and a rebuild of this cell only for a sizes-file fault.
     - Partly. ``delay_1mv_cold`` is in the locked specification and ``.ci/run`` prints its wall time. The CPU time of one ``decision`` run on the extracted netlist is recorded in *Decision bench*, section *Run cost*. It was 24 to 44 s at tt 27 C and ss -40 C, and on the landed layout it is 27.7 to 35.0 s at tt 27 C and 43.9 to 44.9 s at ss -40 C, against the 40 s budget that the plan sets, so the row ``snelatch:decision_run_cost`` stays on ``signoff/pending``. The whole of ``.ci/run`` took 2229 s of user CPU on a clean clone of commit b2b92c7, within the 6000 s budget. ``make tables`` runs all sweeps of a corner, at its three temperatures, in one ngspice run, and its measured CPU time is over its budget (*Device tables*, row ``snelatch:tables_budget``).
   * - 6, the clock buffer is missing from the delay model
     - At ss and sf -40 C and 1.14 V a ``pfet_01v8`` last stage of 2 to 6 um takes 110 to 330 ps to drive the tail and reset gates, so a point predicted at 480 ps lands at 590 to 810 ps.
     - ``delay_1mv`` fails at the cold slow corners, and so does acceptance.
     - The clock buffer is part of the delay model and of the search, and its last stage may use lvt devices, as the first cut's ``pfet_01v8_lvt`` does.
     - Partly. ``delay_1mv_cold`` is measured by the ``decision`` bench, whose clock comes from an ideal source through 500 ohm, so the buffer's delay is in every figure. ``make acceptance`` at ss -40 C and 1.14 V comes with the sizer.
   * - 7, integration uses the wrong node
     - The integration gain builds on P and Q, the pair's drains, and X and Y must then fall by a PMOS threshold with the capacitance of both. With 32 uA a side at ss -40 C, regeneration starts near 590 ps instead of 150 ps.
     - ``delay_1mv`` fails at ss -40 C, and so does acceptance.
     - The model has two integration phases, first C_P down to the latch NMOS threshold, then C_P + C_X down to the PMOS threshold. The double-tail model is treated the same way.
     - Not built yet. The sizer work adds a unit test of the two-phase time against a hand calculation, and ``make acceptance`` at ss -40 C and 1.14 V checks it.
   * - 8, the offset budget leaves no room for the latch
     - With the pair at 21.6 um2 and the native device's A_VT, the pair alone leaves about 1.1 mV rss under the sigma limit for everything else, and a single latch device referred through a gain of 5 adds 3.1 mV.
     - Both offset rows fail.
     - Offset is an rss of the pair's threshold and beta terms and the latch NMOS and PMOS terms, each through its gain, with the upper A_VT of the tables and the 40-sample spread as margin. The pair grows to about 27 um2 a device, as in the first cut (W 30 um, L 0.9 um).
     - Not built yet. ``make acceptance`` for offset and ``make mc``, from the offset and acceptance work.
   * - 9, the tables miss the sub-ADC devices and biases
     - ``subadc_pair`` uses the 5 V devices at 2.5 V and puts its native pair's source near 1.0 V, and the main pair integrates with its source at 0.45 to 0.55 V, all outside tables that stop at 1.25 V and a VSB of 0.3 V.
     - The sub-ADC pair cannot be sized.
     - Tables for ``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``, ``nfet_03v3_nvt`` swept to 2.5 V with VSB to 1.2 V, and the thin devices to a VSB of 0.6 V. A lookup outside a table is an error.
     - Built. The tables sweep ``nfet_03v3_nvt`` and the 5 V devices to 2.6 V with a VSB up to 1.2 V, and the thin devices to 1.25 V with a VSB up to 0.6 V. ``tests/test_tables_lookup.py`` asks for a point just outside each bound of each axis, which must fail and name the table and the bound.

Valid flag cases from a second review
-------------------------------------

A second review of the plan looked again at the valid flag and found two cases that the fix for fault 1 did not cover.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - case
     - found
     - status
   * - 1, valid on the previous decision while the latch is metastable
     - The last decision was P, so ``outp`` is high and ``outn`` low. The next input is a few microvolts, so ``x`` and ``y`` fall together to the metastable level. With plain inverters as claims, both claims rise once that level is below their threshold, so claim P and ``outp`` and not ``outn`` are all true and ``valid`` goes high until the SR stage moves. If the metastable level lies between the two claim thresholds, only claim P rises and ``valid`` stays high for as long as the latch is undecided. The design now forms each claim through a mutual-exclusion filter. Claim P's inverter on ``x`` takes its PMOS source from ``y``, and claim N's the other way round, so a claim rises only once one latch node is a PMOS threshold below the other.
     - Fixed in the circuit (``sar_comparator_claims``, whose wiring ``tests/test_netlist.py`` checks) and shown on the schematic by ``studies/valid_metastable``. With the filtered claims, both claims stayed within 2 mV of ground while the latch was undecided for about 2 ns, and ``valid`` spent 0 ps above half supply over that time. With plain inverters in their place, the claims reached 1.1 V and ``valid`` peaked at 1.2 V and spent 278 to 346 ps above half supply while undecided. The own row ``valid_flag_metastable`` now guards the case at all 33 points on the extracted netlist, and it fails on the first cut at 640 MHz, where the unfinished reset leaves the previous decision on the latch.
   * - 2, the valid row passes a flag that shows the previous decision as the new one
     - ``valid_overlap_ps`` only counts time with both outputs on the same side of half supply. A ``valid`` that rises before the outputs swap, while they still show the previous decision, is not counted. In the study's plain-inverter run that ends in N, 60 ps of the 476 ps with ``valid`` high against the final decision had the outputs still showing P, and that row would miss them.
     - Built as the own row ``valid_flag_stale`` (``decision.valid_stale_ps``, 0 ps) over the 1 mV runs and the 1 uV cycles after either previous decision. The metastable case has its own row ``valid_flag_metastable``. Both are measured at all 33 points and both fail on the first cut, whose reset does not finish within a 640 MHz phase.

The study's figures come from a 3 ns evaluate phase after a 2 ns reset, at tt, 27 C and 1.20 V, and its README gives the command and the sizes it used. The same study shows that the first cut does not finish its reset within a 781 ps phase at that corner, so ``valid`` stays high through the reset phase and the latch starts the next phase leaning towards the previous decision. That is a matter for the sizing of the reset devices and the clock buffer.

Review of the speed changes
---------------------------

After the first cut missed the delay row at 640 MHz, the plan changed its clock drive, its energy count, the valid definition and the sizer's fallback, and "Design review of the architecture" records five findings of its review of those changes. The number of each row is the section there that describes it.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 24 20

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - 10, an infeasible sizing stops the build
     - At ss -40 C and 1.14 V the best stage times seen add to at least 665 ps, so with a 20 percent margin no size is feasible. A sizer that exits with an error leaves the generator and the layout without a sizes file, and ``make`` and CI stop on every landing.
     - Every build stops once the sizer exists.
     - The sizer writes the point with the smallest worst violation relative to its limit, names each infeasible row with its prediction, and the build goes on with those rows pending.
     - Open. The sizer does not exist yet (``snelatch:sizer``), and its test with an infeasible specification comes with it.
   * - 11, a delay longer than a phase has no value at 640 MHz
     - With a chain of 801 ps at tt 27 C and 1.20 V the evaluate phase ends first, the reset pulls the latch back, the SR stage keeps the old decision and the output never crosses, so ``delay_ps`` is missing.
     - Neither the pending row's best figure nor acceptance can be given.
     - The history cycles run at 640 MHz with their real resets, and the measured 1 mV phase is stretched to 10 ns, so the delay is always a number. ``residue_mv`` gives what the reset left.
     - The history runs of the ``decision`` bench, and ``test_delay_past_a_phase_is_reported`` in ``tests/test_decision.py``, where a made-up decision at 1200 ps reports its delay.
   * - 12, the clock source's net charge is zero
     - A 10 fF pin at 1.20 V takes 12 fC on the rising edge and gives it back on the falling one, so charge times VDD counts nothing while the driver spends 14.4 fJ.
     - About a tenth of the energy row goes uncounted.
     - ``energy_fj`` adds the integral of the clock source's voltage times its current to VDD times the supply's charge.
     - ``test_known_comparator`` in ``tests/test_decision.py`` checks the clock's part against a hand value, and *Second computation of tau and energy* in ``doc/`` compares it with the pin capacitance times VDD squared at tt 27 C, 1.20 V (99.85 fJ in the bench against 104.25 fJ by hand for the built block, and 18.1 fJ against 24.2 fJ for the first cut, whose gap the 20 ps edges explain).
   * - 13, a native claim filter leaks when hot
     - ``nfet_03v3_nvt`` at L 0.9 um leaks 3.5 uA/um at ff 125 C and 4.8 uA/um at sf 125 C with its gate at 0 V, so a native filter that is off when cold can let a claim assert while both nodes fall together.
     - ``valid`` shows the stale decision at the hot corners.
     - A native device in logic must be ratioed against its hot leak. The first cut has no native device outside the input pair, so the case does not arise in it yet.
     - The own rows ``valid_flag_stale`` and ``valid_flag_metastable`` at all 33 points, which any structure with natives in its logic must meet.
   * - 14, the tail fault cannot be shown while its row is unmet
     - The clean design misses ``delay_1mv_cold``, so a doubled tail cannot turn a passing item into a failing one.
     - The fault is reported as not shown rather than caught.
     - ``long_tail`` is planted (``tests/faults/long_tail.patch``) and its item stays on ``signoff/pending`` with that reason while ``delay_1mv_cold`` is unmet.
     - Signoff's ``faults`` check and the pending list.

Review of the speed study's structure
-------------------------------------

The speed study (``studies/speed/README.rst``) chose a new structure for the block, so it had one review before it is built. A helper who had no part in the study read the specification, the design notes and the study, and ran the ``decision`` bench on the schematic of ``push_pull_sized`` at 14 corner and supply points and at 1.05 V, with its own 640 MHz sequences on top. It reported four faults, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 24 20

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - 15, valid rises in a metastable cycle when hot
     - At fs 125 C, 1.14 V, in the 1 uV cycle after a positive full-scale decision, ``x`` and ``y`` fall together to about 0.6 V, both first inverters switch, and the product stack of the old decision sees ``xb``, ``ybb``, the old ``outp`` and ``clk`` high. Valid is above half supply for 37.1 ps while both outputs are below it. At sf 125 C, 1.14 V the stretched tau step 10 uV below the trip point gives 25.2 ps.
     - High. The locked row ``valid_flag`` and both own valid rows fail at two points.
     - ``push_pull_isolated`` puts 1 um devices in the product stacks again, so their pull-ups hold the products high while ``xb`` and ``yb`` are both part way up.
     - The study's run of ``push_pull_isolated`` (0 ps at all eight points) and the repeat at fs 125 C and tt 125 C, 1.14 V (0 ps), both in ``studies/speed/README.rst``.
   * - 16, valid stays high into the reset phase
     - The product node is precharged by a 1/0.35 PMOS, and the stack below it stays connected into reset while ``xb`` or ``yb`` is still high. At 1.14 V valid falls 340 to 595 ps after the reset edge, at sf -40 C, 1.05 V 764 ps after it. A 1 uV input that resolves just after the clock falls raises valid in the reset at tt 27 C, 1.20 V.
     - High. ``valid_flag_metastable`` fails by 428 to 563 ps at 7 of 14 points, and valid does not return low in the reset phase as the port table says.
     - The clock NMOS of each product stack sits next to the product node (``chain`` value ``push_pull_isolated``), so in reset the pull-up charges that node alone.
     - The same runs as finding 15, and ``test_isolated_products_put_the_clock_device_next_to_the_product`` in ``tests/test_netlist.py`` for the connection.
   * - 17, memory after a full-scale decision at 1.05 V
     - The 781 ps reset leaves ``x`` and ``y`` 3.1 mV apart at sf -40 C and 1.5 mV at ss -40 C, 1.05 V, and the 1 mV decision that follows goes the wrong way with valid high.
     - Medium. The stretch row ``delay_1v05`` has no value and two 640 MHz decisions are wrong.
     - Not fixed. ``push_pull_isolated`` leaves 1.35 and 2.6 mV there. Wider resets of ``p`` and ``q`` cost energy and latch speed, and the study leaves the balance to the sizer.
     - Open on ``signoff/pending`` under ``sar_comparator:spec:delay_1mv*``. The study's 1.05 V runs of ``push_pull_isolated`` show it.
   * - 18, the speed, tau, energy and kickback rows are missed
     - 990 ps at ss -40 C, 1.14 V against 600 ps, tau 425 ps there against 80 ps, energy 363 to 608 fJ against 150 fJ, kickback 134 to 196 mV against 5 mV.
     - High. The rows the study set out to meet stay unmet.
     - None in this structure. The study's floor analysis shows the delay and tau rows out of reach at ss -40 C, 1.14 V for a latch with an lvt cross pair and lvt logic.
     - *Floor at ss -40 C and 1.14 V* in ``studies/speed/README.rst``, and the rows' entries on ``signoff/pending``.

The review also found the rest fine at the points it ran. With resolved inputs valid never carried the previous decision and stayed low while the outputs flipped, the reset residue at 1.14 and 1.20 V was at most 0.12 mV, and the keepers held the outputs against the hot leak at ff and sf 125 C. It noted that a metastable cycle at fs 125 C leaves both outputs high at the next edge with valid low, which it did not count as a fault, and it did not check 1.17 V, mismatch, noise or the layout.

Review of the energy, noise and sizer changes
---------------------------------------------

The plan's next changes added an offset trim, an energy budget, a speed floor, a rewritten sizer, cheaper runs of the ``decision`` bench and a new CI budget. "Design review of the architecture" records five findings of its review of those changes, each with its fix in the plan. The number of each row is the section there that describes it, and so far only finding 21 has a part built.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 24 20

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - 19, the energy budget cannot meet the noise row
     - At ff 125 C, 1.20 V with 8 fF on each of ``p``, ``q``, ``x`` and ``y``, each input device draws 7.8 to 9.2 fC before regeneration, which gives about 0.84 mV of integration noise against 0.5 mV. Reaching 0.42 mV takes 14 to 32 fC a side, and the block then comes to 160 to 245 fJ. A trim shrinks the pair but not that charge.
     - ``noise`` or ``energy`` fails, and a trim is chosen for a gain it cannot give.
     - The plan states the noise floor under the energy budget, and the trim decision weighs offset, noise and energy together. The sizer's floor report gives the energy floor at the noise limit, and if that floor lies above 150 fJ the energy row takes the out-of-reach route.
     - Open. The sizer's floor report, its noise predictions in ``make acceptance`` and the noise bench will cover it, and none of them exists yet. ``snelatch:sizer``, ``snelatch:acceptance`` and ``sar_comparator:spec:noise*`` stay on ``signoff/pending`` until then.
   * - 20, the sizer's fallback gives away reachable rows
     - With delay and tau out of reach at ss -40 C nothing is feasible, and the smallest worst relative violation is at least 0.52 for delay and 4.26 for tau with an lvt cross pair. Every other row is free up to that level, so energy may reach 228 fJ, offset 4.6 mV and the tt delay 912 ps, and a native cross pair that took 1215 ps at tt 27 C and decided wrongly at ff and sf 125 C can win.
     - The built sizes miss ``energy``, the tt delay and the hot rows.
     - When nothing is feasible, the sizer first meets every row, with its margin, at every point that the floor report shows reachable. Among those sizes it takes the smallest shortfall relative to each limit at the points out of reach, and then the lowest energy.
     - Open. The sizer's search tests will hold a case with a row out of reach at one point and a reachable row that a plain smallest worst violation would give away, and the chosen design's runs show the rest. Both come with the sizer (``snelatch:sizer`` on ``signoff/pending``).
   * - 21, one out-of-reach point keeps a whole row pending
     - ``delay_1mv`` covers 33 points, and a miss at ss -40 C keeps the whole row pending. A layout that moved tt 27 C from under 600 ps to 1670 ps would then pass CI, and with an ``out_of_reach`` entry that figure could stand at a release. ``long_tail`` fails ``delay_1mv_cold``, whose three points are the ones expected out of reach, so it never lands.
     - A regression at the other 30 points gates nothing, and the tail fault cannot be shown.
     - The companion own rows ``reachable_delay_1mv`` and ``reachable_tau`` hold the same limits at every point that the floor report shows reachable, and gate once met. ``long_tail`` fails ``reachable_delay_1mv`` at the point of largest predicted overshoot, or is a listed miss.
     - Partly. This change adds the own row ``valid_flag_stale_hot`` (``decision.valid_stale_ps`` at ff, sf and fs 125 C, 1.14 V, limit 0 ps) and aims ``valid_from_claims`` at it, so that fault runs three points instead of 33. The companion rows come with the sizer's floor report, which also moves ``long_tail`` onto ``reachable_delay_1mv``. Until then ``long_tail`` stays on ``signoff/pending``.
   * - 22, a noise bench from binary decisions is too dear
     - A 7 percent spread in sigma from binary decisions needs at least 335 of them, about 186 s a run on the schematic and 483 s on the extracted netlist against 30 s. At 33 points CI would take 93 to 175 minutes on two cores.
     - CI runs past 60 minutes on 2 cores.
     - The bench samples the latch split at the end of integration over 100 cycles, a continuous value with about 7 percent spread, and refers it to the input through a known input without noise. Its run cost is measured on the schematic before it goes into CI, whose table allows 60 s a run with no slack.
     - Open. The noise bench is not built yet (``sar_comparator:spec:noise*`` on ``signoff/pending``). Its measured run cost and the CPU time that CI prints will cover it.
   * - 23, a trim range of four predicted sigma is too narrow
     - The first cut was sized for 3 mV and measured 4.7 mV, 1.57 times that, with one sample at +13.5 mV, so a range of 4 times 3 mV would have failed it. At 1.25 times, the acceptance limit, a 500-sample run has about even odds of a sample out of range.
     - Both offset rows fail on samples out of range, and acceptance on the trimmed offset would not catch a mismatch model wrong by a factor of 2.
     - The trim range covers at least 5.6 times the predicted untrimmed sigma. Acceptance compares the untrimmed offset with the untrimmed prediction, because the trimmed offset is set by the step.
     - Open. The offset bench will fail any sample that runs out of range, and the acceptance table will compare the untrimmed figures. Neither the offset bench nor a trim exists yet, so ``sar_comparator:spec:offset_sigma*`` and ``sar_comparator:spec:offset_3sigma*`` stay on ``signoff/pending``.

The figures of finding 19 are the review's hand figures, and a later probe of the native StrongARM as built (*SAR comparator and its sizer*, *Where the energy goes*) puts its energy at 0.5 mV higher, near 560 to 800 fJ at ff 125 C, 1.20 V. That is because every precharged node swings the full supply and the pair's noise gamma is 1.52. Shrinking its pair, tail, resets and equalizers together took that corner from 659 to 358 fJ while the noise rose from 0.55 to 0.68 mV, so we take a dynamic-bias tail, which raises the gm/ID at which the pair integrates, as the sizer's candidate for the energy row. For finding 22, the probes in *Benches* of the same notes cost 62 to 65 s on the schematic and 245 to 380 s on the extracted netlist per 100 cycles, which is still above the 60 s a run of the CI table.

Findings on the extracted block
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 24 20

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - reset residue
     - 1 mV after a same-sign decision, extracted
     - wrong at 15 of 22 points
     - clocked second inverters, precharged valid stacks, wider ``x`` and ``y`` resets (design notes, *Reset*)
     - own row ``same_sign_1mv``, all 33 points
   * - ``valid`` late at 640 MHz
     - by-hand 40-cycle 640 MHz sequence, extraction of commit 632f92f
     - high before ``clk`` fell at 1 of 33 points
     - none, port table narrowed
     - ``delay_1mv`` on pending
