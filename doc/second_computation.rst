Second computation of tau and energy
====================================

The design
----------

The built ``sar_comparator`` is the speed study's ``push_pull_layout``. It is a StrongARM latch with a native ``nfet_03v3_nvt`` input pair and PMOS equalizers, with its tail, resets and equalizers on ``clk`` directly, followed by two inverters on each latch node, push-pull output drivers with a weak keeper, and the clocked valid gate. The design notes describe the blocks under *Blocks*. The ``decision`` bench gives its regeneration time constant as ``tau_ps``, its energy in the worst 1 mV cycle at 640 MHz as ``energy_fj``, and the clock source's part of that energy as ``clock_energy_fj``. These figures come out of transient runs and a post script, so a wrong window, sign or scale in either would not show by itself. Here we compute each figure a second time by hand, from operating points of the same schematic, closely enough to catch a factor of 2. The comparison covers one point, the schematic at tt, 27 C and 1.20 V.

Results
-------

The bench figures come from the ``signoff sim`` run and the hand figures from the ``check.py`` run, both given under *Commands*.

.. list-table::
   :header-rows: 1

   * - quantity
     - bench (``signoff sim``)
     - hand (``check.py``)
     - hand / bench
   * - tau
     - 129.8 ps
     - 102.7 ps
     - 0.79
   * - clock part of the energy
     - 99.85 fJ
     - 104.25 fJ
     - 1.04
   * - energy of the worst 1 mV cycle
     - 529.89 fJ
     - 504.37 fJ
     - 0.95

All three agree within the factor of 2. Tau is the only gap over 20 percent, and *Tau* explains it.

The same check was first run on the first cut, with its own clock buffer, claims and SR stage, on the schematic at the same point. Both commands then ran with the study's files on top of commit ``972ceb7``, when ``sizes/sar_comparator.json`` still held the first cut, and wrote to ``/tmp/second``. It gave 55.1 ps against the bench's 63.2 ps for tau (0.87), 24.24 fJ against 18.09 fJ for the clock part (1.34) and 506.74 fJ against 510.49 fJ for the energy (0.99). There the 20 ps source edges were long against the pin's RC of 8.4 ps, so the 500 ohm took only about half of C VDD squared. The first cut's sizes are kept in ``studies/first_cut``.

Tau
---

For tau we hold ``clk`` high with both inputs at 0.6 V. Left to itself, the operating point of the built block comes out with the latch decided, so a 0 V source ties ``x`` to ``y`` and the latch sits at its metastable point with both nodes at 0.596 V. The tie carries 3e-16 A there, which shows that the point is a true solution and the two halves match. ``xcross_np`` then has a gm of 279.3 uS and ``xcross_pp`` 77.2 uS. The capacitance of ``x`` is the sum of the terminal capacitances that ngspice reports for each device with a terminal on ``x``. Each device adds its intrinsic terms (``cgg``, ``cdd``, ``css`` and their cross terms), its overlaps (``cgdo``, ``cgso``, ``cgbo``) and its junctions (``capbd``, ``capbs``).

.. list-table:: Capacitance of ``x`` to ground at the metastable point
   :header-rows: 1

   * - device
     - terminal on ``x``
     - C (fF)
   * - ``xbuffers.xbuffer_x_p``
     - gate
     - 11.37
   * - ``xlatch.xcross_nn``
     - gate
     - 6.86
   * - ``xlatch.xcross_np``
     - drain
     - 4.02
   * - ``xlatch.xcross_pn``
     - gate
     - 3.96
   * - ``xlatch.xequal_xy``
     - drain
     - 1.85
   * - ``xlatch.xreset_x``
     - drain
     - 1.17
   * - ``xbuffers.xbuffer_x_n``
     - gate
     - 1.07
   * - ``xlatch.xcross_pp``
     - drain
     - 0.95
   * - total, ``C_x``
     -
     - 31.25

The first inverter's PMOS is the largest single load, more than a third of the node. Regeneration drives ``x`` and ``y`` in opposite directions, so the 5.35 fF between them counts once more, and ``tau_hand = (C_x + C_xy) / (gm_n + gm_p)`` comes to 102.7 ps. Counting the coupling only once would give 87.7 ps.

The plain formula is 21 percent short of the bench, and two effects that it leaves out account for most of that. The source of ``xcross_np`` sits on ``p``, which the input device holds to the differential ground only through its triode conductance of 4.31 mS, so the cross-coupled NMOS is degenerated to 260.4 uS. The output conductances of the pair, 25.7 uS together, also take from the gain. With both, the same capacitance gives 117.4 ps, or 0.90 of the bench. An AC analysis at the same point, in which the tie drives ``x`` against ``y`` at 1 GHz, gives 36.92 fF and -295.9 uS from each node to the differential ground, or 124.7 ps (0.96). That also confirms our capacitance sum of 36.60 fF within 1 percent.

Note that the bench's ``tau_ps`` is the worse of its two sides. The same run gives 91.1 ps on the plus side and 129.8 ps on the minus side, and the hand figure lies between them. A model of the symmetric metastable point cannot tell the sides apart, and we have not looked into why they differ.

Clock part
----------

Without a clock buffer, ``clk`` drives the tail, the four resets, both equalizers and the clock devices of the two valid products. Their capacitance at the pin is 40.81 fF with ``clk`` high and 103.98 fF with it low, because with ``clk`` low the PMOS resets and equalizers are on and their channels load the gate. We take the mean of 72.40 fF, and ``C_clk VDD^2`` is then 104.25 fJ against 99.85 fJ from the bench.

.. list-table:: Capacitance at ``clk``
   :header-rows: 1

   * - devices
     - clk high (fF)
     - clk low (fF)
   * - ``xtail``
     - 11.66
     - 6.58
   * - ``xreset_p``, ``xreset_q``
     - 12.80
     - 45.64
   * - ``xequal_pq``
     - 4.73
     - 17.12
   * - ``xequal_xy``
     - 3.13
     - 11.43
   * - ``xreset_x``, ``xreset_y``
     - 4.00
     - 14.30
   * - clock devices of both valid products
     - 4.50
     - 8.90
   * - total
     - 40.81
     - 103.98

The close agreement is partly a coincidence of two terms. The pin's RC is now 36.2 ps, longer than the bench's 20 ps edges, so the source charges the pin nearly as by a step. For a linear C charged and discharged through R by linear ramps of length T, the resistor takes ``2 (RC/T) (1 - (RC/T) (1 - exp(-T/RC))) C VDD^2`` per cycle, which is 0.839 C VDD^2 or 87.43 fJ here. The replay under *Energy* meters 80.20 fJ in the resistor and another 19.64 fJ delivered past the pin into the block, and it moves 95.56 fC through the pin on each edge. The pin takes 79 ps to rise and 77 ps to fall from 10 to 90 percent in the worst cycle.

Energy
------

The worst 1 mV cycle is the -1 mV decision after a full-scale positive one, from 4787.5 ps to 6350.0 ps of the sequence. The built block finishes its reset within the phase, so ``y`` falls, ``outn`` rises and the chain on the ``y`` side switches, while the ``x`` side moves only part way.

Each node that moves in the cycle costs C VDD times its rise. The rise is the upward travel of the node within the cycle, clipped to the rails, taken from a replay of the bench's sequence. The capacitance is the mean of the node's values at the metastable point and at a reset point with ``clk`` low. A rise above 1.2 V means the node dipped and was restored again within the cycle. ``q``, for instance, dips to 1.08 V when the full-scale input of the next phase steps in the middle of the reset.

The native pair is counted by its gate charge instead. A device holds 61.39 fC at the end of evaluation (``x`` held at 0 V and ``y`` at VDD) and 24.95 fC in reset, so the supply replaces 36.44 fC a device each cycle, 87.47 fJ for the pair. At the reset point we hold the common source at 0.78 V, where the replay's reset leaves it before the worst cycle (0.781 V). In a plain operating point it would float higher and empty more of the channel. Before a full-scale phase the replay leaves it at 1.03 V, because the input at 1.2 V pulls it up. ``check.py`` stops if the hold and the replay differ by more than 50 mV. The pair's own terminal capacitances are left out of ``p``, ``q`` and ``common`` so that its charge is not counted twice.

.. list-table:: Hand sum of the worst 1 mV cycle
   :header-rows: 1

   * - node
     - C, clk high (fF)
     - C, clk low (fF)
     - rise (V)
     - energy (fJ)
   * - ``x``
     - 31.25
     - 31.31
     - 0.574
     - 21.54
   * - ``y``
     - 31.25
     - 28.40
     - 1.202
     - 43.01
   * - ``p``
     - 23.83
     - 42.97
     - 1.269
     - 50.84
   * - ``q``
     - 23.83
     - 39.02
     - 1.327
     - 50.05
   * - ``common``
     - 33.67
     - 24.09
     - 1.060
     - 36.75
   * - ``yb``
     - 18.40
     - 17.16
     - 1.228
     - 26.20
   * - ``ybb``
     - 19.75
     - 14.70
     - 1.212
     - 25.05
   * - ``outn``
     - 19.19
     - 20.12
     - 1.205
     - 28.43
   * - ``productp``
     - 9.59
     - 11.13
     - 0.135
     - 1.67
   * - ``productn``
     - 9.59
     - 10.41
     - 0.934
     - 11.20
   * - ``productp_stack1``
     - 1.96
     - 2.40
     - 0.704
     - 1.84
   * - ``productn_stack1``
     - 1.96
     - 2.41
     - 0.425
     - 1.11
   * - ``productn_stack2``
     - 1.29
     - 2.18
     - 0.391
     - 0.81
   * - ``productn_stack3``
     - 2.01
     - 2.43
     - 0.387
     - 1.03
   * - ``valid_stack``
     - 4.92
     - 4.92
     - 0.625
     - 3.69
   * - ``valid``
     - 5.11
     - 5.11
     - 1.215
     - 7.44
   * - native pair, gate charge
     -
     -
     -
     - 87.47
   * - ``clk`` pin, ``C_clk VDD^2``
     -
     -
     -
     - 104.25

The other five nodes (``xb``, ``xbb``, ``outp``, ``productp_stack2`` and ``productp_stack3``) rise by less than 0.1 V and add 1.98 fJ together. The capacitances of ``outp`` and ``outn`` include their 10 fF loads.

The replay (``sequence.sp``) repeats the bench's 640 MHz sequence with one supply for each block, and its worst cycle takes 529.88 fJ with a clock part of 99.84 fJ, the bench's figures within 0.01 fJ. ``check.py`` stops if either differs from the bench by more than 1 percent. Metering each block lets us compare the hand sum part by part.

.. list-table:: Hand sum against the replay's supplies
   :header-rows: 1

   * - part
     - hand (fJ)
     - replay (fJ)
     - hand / replay
   * - latch, with the pair
     - 289.66
     - 318.59
     - 0.91
   * - buffers (``xb``, ``yb``, ``xbb``, ``ybb``)
     - 52.89
     - 56.91
     - 0.93
   * - outputs
     - 28.45
     - 30.74
     - 0.93
   * - valid flag
     - 29.12
     - 23.80
     - 1.22
   * - ``clk`` pin
     - 104.25
     - 99.84
     - 1.04
   * - total
     - 504.37
     - 529.89
     - 0.95

The largest gap in fJ is the latch's, 28.9 fJ short. Our sum has no term for current that flows through a reset device and the tail at once, which can happen for the tens of picoseconds while ``clk`` passes mid-supply. We did not meter that current on its own. The valid flag is the only part over 20 percent, 5.3 fJ high, and about as much as its four moving stack nodes add. These nodes have no path to the supply except through their product node, so we think part of their charge is shared from the product node and counted again in its rise. With every capacitance taken at the metastable point alone, as one operating point gives it, the total comes to 488.65 fJ (0.92 of the bench).

The replay also shows where the energy goes. The latch with its pair takes 318.59 fJ of the cycle's 529.89 fJ and the clock source another 99.84 fJ, so each of the two alone is above the 150 fJ row.

Wiring capacitance
------------------

The layout estimate (``python3 -m snelatch.layout.estimate``) gives each net's wiring capacitance from the drawn boxes, without Magic's extraction, and the sizer will take its wiring from it. Its formula is checked three ways. By hand, a lone metal3 track of 0.34 um carries the kit's 12.37 aF per um2 over its width and 40.99 aF per um on each long edge, 86.2 aF per um, and between two neighbours at 0.30 um it adds 74.0 aF over 0.30 + 0.40 um on each side and keeps 4.7 percent of its fringe, 212 aF per um. Against Magic, a track, a second track 0.46 um above it, a metal2 stub under both and two metal4 risers 0.76 um apart over them, extracted by Magic, agree with the estimate within 12 percent on every net (``tests/test_layout_estimate.py``). And against the extraction of the built block, net by net, in the table below. The estimate's layout is drawn from the shape table, which a test holds equal to Magic's drawing of the same block box by box, so the two columns differ by the capacitance model alone.

The figures come from the wiring study (``python3 studies/wiring/run.py``) on the extraction of ``signoff run signoff/sar_comparator.toml -j 8`` on commit 02b6075. A coupling capacitor counts on both of its nets in both columns.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
     - estimate / extracted
   * - ``x``, ``y``
     - 15.19
     - 17.57, 17.57
     - 0.86
   * - ``p``, ``q``
     - 13.38, 13.33
     - 17.69, 17.64
     - 0.76
   * - pair's common source
     - 14.11
     - 17.26
     - 0.82
   * - ``inp``, ``inn``
     - 8.70
     - 14.40, 14.42
     - 0.60
   * - ``clk``
     - 24.62
     - 29.25
     - 0.84
   * - ``xb``, ``yb``
     - 7.98
     - 8.96
     - 0.89
   * - ``xbb``, ``ybb``
     - 16.35
     - 17.57, 17.58
     - 0.93
   * - second inverters' clocked nets
     - 1.40
     - 1.92
     - 0.73
   * - ``outp``, ``outn``
     - 17.25
     - 17.98
     - 0.96
   * - ``valid``
     - 4.69
     - 4.76
     - 0.98
   * - valid products
     - 10.89, 11.23
     - 11.09, 11.38
     - 0.98, 0.99
   * - product stacks' inner nets
     - 1.01 to 7.76
     - 1.01 to 7.98
     - 0.97 to 1.06

The chain's nets, the latch nodes and the clock agree within 16 percent. The estimate reads 18 to 24 percent low on ``p``, ``q`` and the common source, 27 percent low on the small nets between the second inverters' pull-downs and their clocked NMOS, and 40 percent low on the inputs, because it counts metal1 to metal4 only, and those nets have most of their terminals in the input pair's array, where the extraction also counts the poly, the local interconnect and their coupling to the diffusion. The inputs are the pair's gates, eight fingers a side of 0.9 um poly over thick oxide. A factor of 2 in either direction would show at once, so the estimate is fit for the sizer's wiring, with the shortfall of about a fifth on the pair's nets in mind. On the layout of commit 3a41cf4, before the reset devices, the same comparison gave 0.76 to 1.05 on every net but the inputs, which gave 0.60, and on the one before it 0.77 to 1.10 (the wiring study on commit af435cf).

Commands
--------

Both commands ran from the project's root, with this study's files on top of commit ``dc90948``, the built block's sizes in ``sizes/sar_comparator.json`` and its schematic netlist in ``build/netlist/sar_comparator.spice`` as ``make netlist`` writes it.

.. code-block:: sh

   signoff sim signoff/sar_comparator.toml decision --corner tt_27 --at vdd=1.2 --schematic --out /tmp/second2/sim -j 1
   python3 studies/second_check/check.py /tmp/second2/check --bench /tmp/second2/sim/spec/decision/tt_27_vdd_1.2

The first runs the bench in about 17 s and prints every bench figure. Its post script leaves them in ``post.log`` of the run folder, where ``check.py`` reads them. The second writes the model library line, the netlist and the metered top cell into its folder and runs ``operating_points.sp`` and ``sequence.sp`` side by side, one ngspice process and one thread each, with ``.option seed=1``. It takes about 11 s, prints every hand figure on this page and leaves them in ``results.txt``.

``check.py`` stops with an error before it simulates if the netlist lacks a device or node that it names, such as ``xb`` or the product stacks, or if the top cell is not the blocks ``xlatch``, ``xbuffers``, ``xoutputs`` and ``xflag``. On the first cut's netlist it stops at the first of these. After the runs it stops if a device of the netlist has no values, a value is not a number, the tie carries more than 1 nA at the metastable point, the latch is not decided and reset at the other two points, or the replay misses the bench's energy figures by more than 1 percent.

``tests/test_second_check.py`` checks the arithmetic and the parsing of ``check.py`` on fixed numbers, without ngspice, and holds garbled netlists, output and waveforms to an error (``.venv/bin/python -m pytest tests/test_second_check.py``).

What the check does not cover
-----------------------------

We compared one point, on the schematic. The extracted netlist and the other corners and supplies were not run. The wiring capacitance was compared on one layout, the built block's, and the estimate was not tried against the extraction of other sizes or structures, which the sizer will draw. Tau is compared at the metastable operating point, while the bench took it from delays over 1 mV to 1 uV steps, so the agreement says that both see the same latch at this point and no more.

The ``decision`` bench has changed since this check ran (*Decision bench* in ``doc/``), and the check has not been run on the changed bench. Its tau steps now run from 10 mV to 10 uV, and on the schematic at this point it gives 66.0 ps (``studies/repeatability`` on commit 3061c6d), 0.64 of the hand figure. On the plus side the delay there grows by 99.6 ps over the decade from 10 mV to 1 mV and by 205.5 ps over the decade from 100 uV to 10 uV, so the wider steps read a lower slope than the small-signal figure. The changed bench also gives no energy at this point, because the built block's 1 mV decisions of the sequence finish after their 781 ps phase, and ``check.py`` stops when the bench's energy is ``nan``. ``snelatch:second_check`` on ``signoff/pending`` holds both until a design that decides within its phase is checked again.
