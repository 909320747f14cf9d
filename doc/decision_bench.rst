Decision bench
==============

The bench
---------

``benches/decision.sp`` measures how ``sar_comparator`` decides. It is a plain ngspice deck that signoff runs on the extracted netlist at every corner and supply of the specification, and its post script ``benches/decision.py`` turns the files that the deck writes into figures. The deck instantiates the block by name, feeds it from ``{vdd}``, and loads each output with 10 fF.

The clock is an ideal source with 20 ps edges and exact 781.25 ps phases between its 50 percent crossings, driven into ``clk`` through 500 ohm for the SAR's clock driver. Every delay is taken from the source's 50 percent crossing, so the block's own clock buffer and its pin capacitance are part of the delay. The level at which the block evaluates comes from the ``evaluate`` entry of the sizes file, which ``snelatch.netlist`` writes to ``build/netlist/sar_comparator.phases.spice`` as ``evaluate_high``, and the deck builds its clock from it. The post script finds the evaluate edges from the source's resting level, so it serves either phase too.

The inputs are ideal sources about a common mode of 0.6 V, except in the kickback run. The common mode is the deck's parameter ``common``, so a run can set another, as the sub-ADC pair's 1.25 V will need. A pattern source steps the differential input in the middle of each reset phase, and a behavioural source in series with it adds the search's own input halfway through the first reset phase (*Numerics*). Full scale is one supply, differential.

Runs
----

One ngspice process makes all the runs of a point, so the models are loaded once. Every run takes time steps of at most 10 ps. The search and the tau steps must share that limit, because near the trip point the decision depends on the simulator's steps: on the extracted netlist at tt 27 C and 1.20 V, 20 ps steps put the trip point 72 uV away from where 10 ps steps put it, which made the 10 uV tau step decide the wrong way. Each run starts from the operating point with the clock at rest, with the SR stage led to the negative decision by ``.nodeset``, because from its balanced point it resolves at a moment that depends on rounding.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - run
     - clock and input
     - what it gives
   * - search
     - one 10 ns evaluate phase. The ends start at +-1 mV and widen eightfold until they decide apart, then bisection halves the bracket to 1 uV. Each run stops once ``x`` and ``y`` are half a supply apart, and the first run that does not get there within its 10 ns ends the search.
     - ``trip_mv``, the middle of the final bracket
   * - tau steps
     - one 10 ns evaluate phase at the trip point plus and minus 10 mV, 1 mV, 100 uV and 10 uV. Each run stops once ``valid`` and the output difference have passed 90 percent of the supply.
     - ``tau_ps``, the negative slope of delay against the logarithm of the step, worse side
   * - history
     - a full-scale phase at 640 MHz, its 781 ps reset, then a 1 mV phase of the opposite sign stretched to 10 ns. One run for each sign. Each run stops once ``valid`` and the output difference have passed 90 percent of the supply in the 1 mV phase.
     - ``delay_ps``, worse sign, and ``residue_mv``, the distance between ``x`` and ``y`` at the source's evaluate edge of the 1 mV phase
   * - same sign
     - a phase at 640 MHz, its 781 ps reset, then a 1 mV phase of the same sign stretched to 10 ns: +FS then +1 mV, -FS then -1 mV, +10 mV then +1 mV, -10 mV then -1 mV. Each run stops as the history runs do.
     - ``same_sign_wrong``
   * - sequence
     - eight cycles at 640 MHz: -FS, +1 mV, +FS, -1 mV, -FS, +1 uV, +FS, +1 uV, and the edge that ends the last
     - ``energy_fj``, and the valid figures with the tau, history and same-sign runs
   * - kickback
     - four cycles at 640 MHz of +1, -1, +1 and -1 mV, with 500 ohm in series with each input
     - ``kickback_mv``

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - figure
     - definition
     - row
   * - ``delay_ps``
     - source edge to the later of the decided output's last rise through half supply and ``valid``'s last rise, in the stretched 1 mV phase, worse sign. The outputs and ``valid`` are read at the end of the evaluate phase, not after the reset that follows it.
     - ``delay_1mv``, ``delay_1mv_cold``, ``delay_1v05``
   * - ``tau_ps``
     - least-squares slope of that delay against ln(step) over the four steps of one side, 10 mV to 10 uV, worse side
     - ``tau``
   * - ``energy_fj``
     - over one period from the source's evaluate edge of a 640 MHz 1 mV cycle: VDD times the supply's charge plus the integral of the clock source's voltage times its current, worse of the two cycles. A cycle whose outputs and ``valid`` do not hold its decision at the end of its 781 ps evaluate phase gives no energy, and the figure is ``nan`` with a note, because a comparator that decides nothing is cheap.
     - ``energy``
   * - ``valid_overlap_ps``
     - time with ``valid`` above half supply while ``outp`` and ``outn`` are on the same side of it, summed over the tau, history, same-sign and sequence runs
     - ``valid_flag``
   * - ``valid_stale_ps``
     - time with ``valid`` above half supply while the outputs differ from the decision they hold at the end of that evaluate phase, summed over the same runs
     - ``valid_flag_stale`` (own)
   * - ``valid_metastable_ps``
     - time with ``valid`` above half supply in the two 1 uV cycles of the sequence while ``x`` and ``y`` are less than half a supply apart
     - ``valid_flag_metastable`` (own)
   * - ``same_sign_wrong``
     - the same-sign runs whose 1 mV phase does not end with ``x`` and ``y`` half a supply apart on the input's side and the outputs holding that decision. A first decision that does not reach the outputs within its phase gets a note, and its 1 mV phase is still judged.
     - ``same_sign_1mv`` (own)
   * - ``kickback_mv``
     - largest difference between either input pin and its source, leaving out the 300 ps after each input step, when the pin settles through the resistor
     - ``kickback`` (stretch)
   * - ``trip_mv``, ``residue_mv``, ``clock_energy_fj``, ``wrong_decisions``, and each side's delay, tau and energy
     - recorded and not judged. ``wrong_decisions`` counts the 640 MHz decisions of the sequence whose outputs are wrong at the next evaluate edge.
     -

The valid times are measured on the waveforms as straight lines between the simulator's points, refined at every crossing of half supply, so a violation of a fraction of a picosecond still counts.

The history runs and the sequence put every 1 mV input after a decision of the opposite sign, where whatever the reset leaves of that decision helps the 1 mV input. Only the same-sign runs show such a residue, because there it works against the input. ``tests/test_decision.py`` gives the made-up comparator a residue that moves its trip point after each decision, just short of and just past 1 mV.

Note that ngspice's ``reset`` clears a ``stop when`` condition. The deck therefore sets the stop of the history and same-sign runs after each ``reset``. Until the speed study found this, the history runs went on to the end of their 12 ns, and a structure whose ``valid`` falls in every reset, as the valid flag must, lost its delay because the post script read ``valid`` after that reset. The first cut was not affected, because its ``valid`` stays high into the reset. The study's probes of the ``push_pull`` structure showed both, and ``test_history_run_that_goes_on_into_the_reset`` and ``test_history_runs_set_their_stop_after_each_reset`` in ``tests/test_decision.py`` cover them. The post script also stops when the sequence does not hold exactly two complete 1 uV cycles, so ``valid_metastable_ps`` cannot read 0 for want of them.

The steps end at 10 uV and the bisection at 1 uV, because ngspice does not decide an input within about 2 uV of the trip point repeatably. With the earlier steps of 1 mV to 1 uV, inputs near the trip point decided differently when the runs came in another order, and the 1 uV step's delay jittered by up to 70 ps (*SAR comparator and its sizer*, Benches). A search run that does not resolve within its 10 ns already leaves the point without a trip point, so it ends the search. The tau steps then still run about the middle of the last bracket, because their valid figures count, and ``tau_ps`` is ``nan`` with a note. Note that the ``tau`` row's own description in the specification still speaks of 1 mV to 1 uV. The steps of 10 mV to 10 uV take in the start of regeneration, where the delay grows more slowly with the logarithm of the input, so they read a lower tau than the earlier steps did (*Changes against the earlier bench*).

Numerics
--------

The deck solves with KLU and sets its pivot threshold ``pivrel`` to 0.1, a hundred times KLU's default. With the default, the extracted netlist's mix of 0.1 ohm wires, megaohm paths through the substrate and floating nodes such as the pair's common source left enough round-off in the factors to stop runs. At tt -40 C, 1.14 V and 1.17 V some search runs stopped with "timestep too small" before the clock edge, on ``vss__label9xt21``, the native pair's body node. Nothing in the circuit moved there by more than 1e-8 V, ngspice's ``where`` found no node that had not converged, neither ``chgtol`` nor ``trtol`` changed the failure, and ``reltol=1e-4`` made every run fail at once. A change of 1e-16 V in the common mode also moved the first search run's latch split in its fifth digit. With ``pivrel=0.1`` those runs complete, and the same change of common mode leaves every printed figure as it was. At tt 27 C, 1.20 V, with the earlier bench's shunt still in place, the bench gave the same figures to six digits with ``pivrel=0.1`` as with ngspice's Sparse solver, which took 63 s of CPU against 34 s.

The search and tau runs take their input from ``btrim``, which is 0 V at the operating point and ramps to the level in ``vlevel`` over 20 ps at 50 ps, halfway through the first reset phase. So all of them start from one operating point, whatever their input. With the input in the operating point, the ``long_tail`` layout at sf -40 C, 1.14 V needed true gmin and source stepping in every run that we let finish, and CI on a clean clone of efbf1fc spent about 33 minutes of CPU on that point. At fs -40 C, 1.14 V the operating point of the 1 mV tau step failed dynamic gmin, true gmin and source stepping even with ``pivrel=0.1``, and ngspice then ran on for over 10 minutes before we stopped it. With the input stepped in, every operating point at those points converges by dynamic gmin stepping, and the fs -40 C point takes 26 s. The operating points of the history, sequence and kickback runs still hold their first input, because those runs begin with a full-scale phase.

The earlier bench put a 1e10 ohm shunt on every node against the same failures. It did not stop them at tt -40 C, and it changed the block's own figures, because its 0.12 nA is more than the junctions leak at -40 C. It is gone, and *Changes against the earlier bench* gives what that moved.

These probes were run by hand with the bench's deck on run folders that ``signoff sim`` had extracted, and they are not kept. The figures of the finished bench come from the runs named below.

A step that does not resolve, a wrong decision, or a full-scale decision that is not made within its phase before a history phase makes the figure that rests on it ``nan``, and the post script prints a ``note:`` line with the reason. Signoff then reports the row as failed with no value. A missing or garbled file, a missing column or a search with no trip line stops the post script with an error, so the point cannot pass. The post script has its own tests on made-up waveforms in ``tests/test_decision.py``.

Changes against the earlier bench
---------------------------------

Each change was measured on the extracted netlist of the built block at tt 27 C, 1.20 V and ss -40 C, 1.14 V, with the change added to the ones above it. The runs of one point ran side by side, each with one core, from the deck and the extraction that ``signoff sim`` had written, because the speed of this machine moved by up to 1.5 times over a day and only runs made together compare. The CPU time is ngspice's user time for the whole run. A figure not named did not move.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - bench
     - tt 27 C, 1.20 V
     - ss -40 C, 1.14 V
   * - earlier bench (commit efbf1fc)
     - 42.0 s, 18 search runs. Trip point -343.3 uV, tau 261.9 ps (plus side 222.2 ps), delay 1670.0 ps, kickback 134.4 mV.
     - 93.3 s, 18 search runs. No trip point (the run at -284.2 uV did not resolve), delay 3049.0 ps, kickback 124.0 mV.
   * - KLU pivot of 0.1, no shunt
     - 40.2 s. Trip point -356.4 uV, tau 259.4 ps (-0.9 percent, plus side +1.9 percent), kickback 144.8 mV (+7.7 percent).
     - 77.1 s. No trip point (the run at -308.8 uV did not resolve). No delay, because the positive full-scale decision before the -1 mV phase now ends after its 781 ps phase. Kickback 130.5 mV (+5.2 percent).
   * - tau steps of 10 mV to 10 uV
     - 38.2 s. Tau 181.7 ps (-30 percent, plus side 163.9 ps, -28 percent).
     - 72.7 s.
   * - bisection to 1 uV
     - 32.7 s, 14 search runs. Trip point -356.0 uV, tau 185.3 ps (+2.0 percent, plus side -1.7 percent).
     - 54.7 s, 14 search runs. Trip point -309.1 uV and tau 739.4 ps, where there was none.
   * - first bracket of +-1 mV
     - 32.5 s, 13 search runs.
     - 54.6 s, 13 search runs.
   * - search ends at its first unresolved run
     - 32.2 s.
     - 55.6 s. No search run failed to resolve here. On the earlier bench it cut 92.2 s to 72.7 s and 18 search runs to 14 (a separate pair of runs).
   * - input stepped in after the operating point
     - 20.7 s. Trip point -356.9 uV, tau 180.7 ps (-2.5 percent, plus side +2.3 percent).
     - 35.2 s. No trip point and no tau, because the run at -309.6 uV did not resolve.

The first bracket and the end of the search at an unresolved run moved no figure at either point, and the bisection to 1 uV moved tau by 2.0 percent. Stepping the input in after the operating point moved tau by 2.5 percent at tt 27 C and lost the trip point at ss -40 C, which is more than the 2 percent that the bench's repair allowed. We kept it, because it is what lets every operating point of the ``long_tail`` layout converge, and it cut the run by a third. Both of its changes lie within what the bisection can resolve. The two trip points at tt 27 C are 0.98 uV apart, one bisection step, and 1 uV is a tenth of the 10 uV step, which moves the fitted slope by a few percent. At ss -40 C the decision of an input 0.5 uV from the trip point takes about the whole 10 ns there, so whether the bisection meets such an input depends on where its steps fall. We did not look into why stepping the input in makes the run cheaper. Together the changes cut the run from 42.0 s to 20.7 s at tt 27 C and from 93.3 s to 35.2 s at ss -40 C.

The tau steps change the figure itself. The delay grows faster per decade at the smaller steps (at tt 27 C on the extracted netlist, 250, 292 and 600 ps per decade from 10 mV down to 10 uV on the plus side), so the fit over 10 mV to 10 uV reads about 30 percent below the earlier fit over 1 mV to 1 uV. The row's description in the specification still names 1 mV to 1 uV, and ``snelatch:tau_steps`` on ``signoff/pending`` keeps that difference in view.

Repeatability
-------------

``studies/repeatability`` runs the bench twice at tt 27 C, 1.20 V and at ss -40 C, 1.14 V on the schematic, and once more with the tau steps in the opposite order. The trip point must agree within 1 uV and tau within 2 percent. On commit 3061c6d the three runs of each point agreed to the six digits that the post script prints. Its ``results.md`` gives the figures, the commands and the commit.

Results on the built block
--------------------------

The figures come from ``signoff run signoff/sar_comparator.toml -j 8`` on commit 02b6075, on the extracted netlist of the built block as the landed layout draws it (design notes, *Layout* and *Reset*). Every run of the 44 points completed. The table gives the best and worst point of each figure over the 33 points of the binding rows.

.. list-table::
   :header-rows: 1
   :widths: 22 14 28 36

   * - figure
     - limit
     - best point
     - worst point
   * - ``delay_ps``
     - 600 ps
     - 1277.7 ps, ff -40 C, 1.20 V
     - 2670.4 ps, ss -40 C, 1.14 V, and no value at 8 points
   * - ``tau_ps``
     - 80 ps
     - 152.0 ps, ff -40 C, 1.20 V
     - 569.9 ps, ss -40 C, 1.17 V, and no value at 1 point
   * - ``energy_fj``
     - 150 fJ
     - no value at any point
     - no value at any point
   * - ``same_sign_wrong``
     - 0
     - 0 at every point
     - 0 at every point
   * - ``valid_overlap_ps``, ``valid_stale_ps``, ``valid_metastable_ps``
     - 0 ps
     - 0 ps at every point
     - 0 ps at every point
   * - ``kickback_mv`` (stretch)
     - 5 mV
     - 112.1 mV, fs 125 C, 1.14 V
     - 165.3 mV, sf -40 C, 1.20 V
   * - ``residue_mv``
     - recorded
     - 0.020 mV, ss -40 C, 1.14 V
     - 1.120 mV, ss 125 C, 1.14 V
   * - ``trip_mv``
     - recorded
     - 0.002 mV, ff 125 C, 1.17 V
     - 0.065 mV, fs -40 C, 1.20 V, and no value at 1 point
   * - ``wrong_decisions``
     - recorded
     - 0 at ff 125 C, 1.17 and 1.20 V and ff -40 C, 1.20 V
     - 2 at the other 30 points

The points without a figure, and why:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - points
     - reason
   * - every point, ``energy_fj``
     - neither 1 mV cycle of the 640 MHz sequence holds its decision and ``valid`` at the end of its 781 ps phase, so the cycles decide nothing that the energy could be charged to
   * - fs 125 C and ss 125 C at 1.14, 1.17 and 1.20 V, sf 125 C and tt 125 C at 1.14 V, ``delay_ps``
     - the positive full-scale decision before the -1 mV phase of ``history_minus`` does not end within its 781 ps phase, so the 1 mV phase does not start from the decision it must undo
   * - ss -40 C, 1.14 V, ``trip_mv`` and ``tau_ps``
     - the search run at 22.5 uV does not resolve within its 10 ns

The largest residues, 1.12 and 0.63 mV at ss 125 C, 1.14 and 1.17 V and 0.43 mV at fs 125 C, 1.14 V, are at points where the full-scale decision before the 1 mV phase ends after its own phase. The 1 mV decisions of the same-sign runs are right at every point. At 24 of the 33 points a first decision of 10 mV, and at the 8 points without a delay also one of full scale, does not reach the outputs within its phase. The post script notes each, and the 1 mV phase after it is still judged.

At 1.05 V, the stretch row, nine of the eleven points give no delay. At seven of them the positive full-scale decision before the -1 mV phase does not end within its phase. At sf -40 C and ss -40 C the search run does not resolve and neither full-scale decision ends within its phase, and at ss 125 C the +1 mV phase after the negative full-scale decision ends with the wrong decision. The own row ``valid_flag_stale_hot`` reads 0 ps at ff, sf and fs 125 C, 1.14 V, and the planted fault ``valid_from_claims`` raises it, so signoff counts the fault as caught. ``long_tail`` still cannot be shown, because ``delay_1mv_cold`` fails on the clean design.

The figures of the layouts before this one, on commits 3a41cf4 and 3061c6d, and of the first cut, which the earlier bench measured on commit d607004, are in the history of this page.

Run cost
--------

.. list-table::
   :header-rows: 1

   * - point
     - earlier bench, commit efbf1fc
     - this bench
     - this bench, layout of commit 3a41cf4
     - with the same-sign runs, landed layout
   * - tt 27 C, 1.20 V
     - 44.9 s and 50.3 s user
     - 24.2 s and 28.8 s user
     - 27.7 s and 35.0 s user
     - 29.4 s and 32.9 s user
   * - ss -40 C, 1.14 V
     - 94.0 s and 104.2 s user
     - 38.3 s and 43.7 s user
     - 43.9 s and 44.9 s user
     - 46.7 s and 53.9 s user

Each figure is from ``/usr/bin/time signoff sim signoff/sar_comparator.toml decision --corner CORNER --at vdd=VDD -j 1`` on the built block's extracted netlist, and it includes the extraction and the post script. The earlier bench ran from a copy of commit efbf1fc and this bench from a copy of the work tree that became commit 3061c6d. The four runs of each column pair ran side by side, twice, which gave the two figures in each cell. Both points were then under the 40 s budget of one run, except ss -40 C in the slower pair. The last column ran later on the work tree of commit 3a41cf4, whose layout carries less wiring and 1570 resistors against 2430, its two points side by side, twice. The machine ran slower then, and in the second pair the layout before it took 32.3 and 48.7 s beside it (design notes, *Run cost*). The last column ran on commit 02b6075, which adds the four same-sign runs and the reset devices, its two points side by side, and a second time beside the two schematic runs of the design notes' *Extracted against schematic*. The ss -40 C run is over the 40 s budget, and ``snelatch:decision_run_cost`` stays on ``signoff/pending``.

The whole ``signoff run`` of the built block (spec and faults) took 1424 s of user CPU and 4 minutes 53 s of wall time with ``-j 7`` on the work tree of commit 3061c6d, and 1683 s and 4 minutes 52 s with ``-j 8`` on commit 02b6075 (``/usr/bin/time``).

The whole of ``.ci/run`` on a clean clone of commit b2b92c7 took 2229 s of user CPU and 77 s of system CPU, and 488 s of wall time on this 8-core machine (``/usr/bin/time bash .ci/run`` with an empty HOME and ``shared/`` beside the clone). On a clean clone of commit 0903af1, with the landed layout, it took 1997 s of user CPU and 67 s of system CPU, and 450 s of wall time. That is within the 6000 s of CPU that 60 minutes on two cores allow, against 11,277 to 20,842 s in the CI runs of the four landings before this bench. ``make tables`` is still over its own budget (``snelatch:tables_budget``).
