Decision bench
==============

The bench
---------

``benches/decision.sp`` measures how ``sar_comparator`` decides. It is a plain ngspice deck that signoff runs on the extracted netlist at every corner and supply of the specification, and its post script ``benches/decision.py`` turns the files that the deck writes into figures. The deck instantiates the block by name, feeds it from ``{vdd}``, and loads each output with 10 fF.

The clock is an ideal source with 20 ps edges and exact 781.25 ps phases between its 50 percent crossings, driven into ``clk`` through 500 ohm for the SAR's clock driver. Every delay is taken from the source's 50 percent crossing, so the block's own clock buffer and its pin capacitance are part of the delay. The level at which the block evaluates comes from the ``evaluate`` entry of the sizes file, which ``snelatch.netlist`` writes to ``build/netlist/sar_comparator.phases.spice`` as ``evaluate_high``, and the deck builds its clock from it. The post script finds the evaluate edges from the source's resting level, so it serves either phase too.

The inputs are ideal sources about a 0.6 V common mode, except in the kickback run. A pattern source steps the differential input in the middle of each reset phase, and a DC source in series with it carries the search's own input. Full scale is one supply, differential.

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
     - one 10 ns evaluate phase. The ends start at +-2 mV and widen eightfold until they decide apart, then bisection halves the bracket to 0.1 uV. Each run stops once ``x`` and ``y`` are half a supply apart.
     - ``trip_mv``, the middle of the final bracket
   * - tau steps
     - one 10 ns evaluate phase at the trip point plus and minus 1 mV, 100 uV, 10 uV and 1 uV. Each run stops once ``valid`` and the output difference have passed 90 percent of the supply.
     - ``tau_ps``, the negative slope of delay against the logarithm of the step, worse side
   * - history
     - a full-scale phase at 640 MHz, its 781 ps reset, then a 1 mV phase of the opposite sign stretched to 10 ns. One run for each sign. Each run stops once ``valid`` and the output difference have passed 90 percent of the supply in the 1 mV phase.
     - ``delay_ps``, worse sign, and ``residue_mv``, the distance between ``x`` and ``y`` at the source's evaluate edge of the 1 mV phase
   * - sequence
     - eight cycles at 640 MHz: -FS, +1 mV, +FS, -1 mV, -FS, +1 uV, +FS, +1 uV, and the edge that ends the last
     - ``energy_fj``, and the valid figures with the history and tau runs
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
     - least-squares slope of that delay against ln(step) over the four steps of one side, worse side
     - ``tau``
   * - ``energy_fj``
     - over one period from the source's evaluate edge of a 640 MHz 1 mV cycle: VDD times the supply's charge plus the integral of the clock source's voltage times its current, worse of the two cycles
     - ``energy``
   * - ``valid_overlap_ps``
     - time with ``valid`` above half supply while ``outp`` and ``outn`` are on the same side of it, summed over the tau, history and sequence runs
     - ``valid_flag``
   * - ``valid_stale_ps``
     - time with ``valid`` above half supply while the outputs differ from the decision they hold at the end of that evaluate phase, summed over the same runs
     - ``valid_flag_stale`` (own)
   * - ``valid_metastable_ps``
     - time with ``valid`` above half supply in the two 1 uV cycles of the sequence while ``x`` and ``y`` are less than half a supply apart
     - ``valid_flag_metastable`` (own)
   * - ``kickback_mv``
     - largest difference between either input pin and its source, leaving out the 300 ps after each input step, when the pin settles through the resistor
     - ``kickback`` (stretch)
   * - ``trip_mv``, ``residue_mv``, ``clock_energy_fj``, ``wrong_decisions``, and each side's delay, tau and energy
     - recorded and not judged. ``wrong_decisions`` counts the 640 MHz decisions of the sequence whose outputs are wrong at the next evaluate edge.
     -

The valid times are measured on the waveforms as straight lines between the simulator's points, refined at every crossing of half supply, so a violation of a fraction of a picosecond still counts.

Note that ngspice's ``reset`` clears a ``stop when`` condition. The deck therefore sets the history runs' stop after each ``reset``. Until the speed study found this, the history runs went on to the end of their 12 ns, and a structure whose ``valid`` falls in every reset, as the valid flag must, lost its delay because the post script read ``valid`` after that reset. The first cut was not affected, because its ``valid`` stays high into the reset. The study's probes of the ``push_pull`` structure showed both, and ``test_history_run_that_goes_on_into_the_reset`` and ``test_history_runs_set_their_stop_after_each_reset`` in ``tests/test_decision.py`` cover them. The post script also stops when the sequence does not hold exactly two complete 1 uV cycles, so ``valid_metastable_ps`` cannot read 0 for want of them.

The deck also sets ``rshunt=1e10``, a shunt to ground on every node that carries 0.12 nA at 1.20 V. On the extracted netlist of the push-pull structure at ss -40 C, 1.14 V and tt -40 C, 1.20 V most search runs after the first stopped at their first time step with "timestep too small" on a node of the wiring network. In by-hand repeats of the failing sequence of runs a 1e12 ohm shunt cured ss -40 C but not tt -40 C, and 1e10 ohm cured both. That holds for those repeats only. The complete runs of the bench on the extracted netlist at tt -40 C, 1.14 V and 1.17 V still fail with "timestep too small" in the trip-point search, and signoff voids them.

A step that does not resolve, a wrong decision, or a full-scale decision that is not made within its phase before a history phase makes the figure that rests on it ``nan``, and the post script prints a ``note:`` line with the reason. Signoff then reports the row as failed with no value. A missing or garbled file, a missing column or a search with no trip line stops the post script with an error, so the point cannot pass. The post script has its own tests on made-up waveforms in ``tests/test_decision.py``.

Results on the first cut
------------------------

The table gives the bench's figures at the 33 points of the binding rows, from the ``signoff run`` that ``.ci/run`` made on a clean clone of commit d607004. The first cut does not finish its reset within a 640 MHz phase at any point, so every stretched 1 mV phase starts with the latch still leaning towards the full-scale decision before it, and it decides the wrong way or not at all. The rows stayed on ``signoff/pending`` until the structure of the speed study was built. The block is now that structure, and *Extracted against schematic* in the design notes compares its extracted figures with the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - figure
     - limit
     - best point
     - worst point
   * - ``delay_ps``
     - 600 ps
     - no value at any point
     - no value at any point
   * - ``tau_ps``
     - 80 ps
     - 95.4 ps, ff -40 C, 1.20 V
     - 633 ps, ss -40 C, 1.17 V, and no value at ss -40 C, 1.14 V, where a search run did not resolve in 10 ns
   * - ``energy_fj``
     - 150 fJ
     - 337 fJ, ss 125 C, 1.14 V
     - 748 fJ, fs 125 C, 1.17 V
   * - ``valid_overlap_ps``
     - 0 ps
     - 0 ps at 10 points
     - 992 ps, sf -40 C, 1.17 V
   * - ``valid_stale_ps``
     - 0 ps
     - 0 ps at 10 points
     - 5058 ps, ff -40 C, 1.20 V
   * - ``valid_metastable_ps``
     - 0 ps
     - 0 ps at 14 points
     - 1259 ps, fs -40 C, 1.20 V
   * - ``kickback_mv`` (stretch)
     - 5 mV
     - 120 mV, fs 125 C, 1.14 V
     - 182 mV, sf -40 C, 1.20 V
   * - ``residue_mv``
     - recorded
     - 138 mV, ff -40 C, 1.20 V
     - 1096 mV, ss 125 C, 1.17 V
   * - ``trip_mv``
     - recorded
     - 0.94 mV, fs 125 C, 1.14 V
     - 2.51 mV, sf 125 C, 1.14 V

The valid figures are 0 only where nothing decides within a phase, at the slow corners. At 1.05 V no point gives a delay either, with residues of 735 to 1019 mV.

Run cost
--------

One run of the bench on the extracted netlist of the first cut takes far more than its budget of 20 s of CPU, so ``snelatch:decision_run_cost`` stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - point
     - CPU time
   * - tt 27 C, 1.20 V
     - 354 s user, 1.4 s system
   * - ss -40 C, 1.14 V
     - 360 s user, 1.5 s system

Each figure is from ``/usr/bin/time signoff sim signoff/sar_comparator.toml decision --corner CORNER --at vdd=VDD -j 1`` on commit 4414efe, while other runs shared the machine, and it includes about 6 s of extraction and 9 s of model loading. Most of the rest goes to the first cut itself. Its decisions near the trip point take up to several nanoseconds, its wrong or unfinished decisions let the stretched phases run to their end, and the extracted netlist has 2863 resistors, so each nanosecond costs more than ten times as much as on the schematic. The bench also pays about 2 s a run for the operating point under the nodeset, and it makes about 30 runs a point.

The whole of ``.ci/run`` on a clean clone of commit d607004 took 17475 s of user CPU and 81 s of system CPU, and 3358 s of wall time on this 8-core machine (``/usr/bin/time bash .ci/run`` with an empty HOME). Of the wall time, the spec check took 1967 s for its 44 points and the faults check 1317 s. On 2 cores that CPU time alone is about 146 minutes, so ``snelatch:ci_budget`` stays on ``signoff/pending`` too.

