Second computation of tau and energy
====================================

The design
----------

The first cut of ``sar_comparator`` is a StrongARM latch with a native ``nfet_03v3_nvt`` input pair, driven from ``clk`` through a buffer of two inverters, with filtered claims, a set-by-NMOS SR stage and the valid logic. The ``decision`` bench gives its regeneration time constant as ``tau_ps``, its energy in the worst 1 mV cycle at 640 MHz as ``energy_fj``, and the clock source's part of that energy as ``clock_energy_fj``. These figures come out of transient runs and a post script, so a wrong window, sign or scale in either would not show by itself. Here we compute each figure a second time by hand, from operating points of the same schematic, closely enough to catch a factor of 2. The comparison covers one point, the schematic at tt, 27 C and 1.20 V.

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
     - 63.2 ps
     - 55.1 ps
     - 0.87
   * - clock part of the energy
     - 18.09 fJ
     - 24.24 fJ
     - 1.34
   * - energy of the worst 1 mV cycle
     - 510.49 fJ
     - 506.74 fJ
     - 0.99

All three agree within the factor of 2. The clock part is the only gap over 20 percent, and *Clock part* explains it. The total energy agrees more closely than its parts do, as *Energy* shows.

Tau
---

For tau we hold ``clk`` high with both inputs at 0.6 V. The latch then sits at its metastable point with ``x`` and ``y`` at 0.662 V, where ``xcross_np`` has a gm of 345.2 uS and ``xcross_pp`` 132.6 uS. The capacitance of ``x`` is the sum of the terminal capacitances that ngspice reports for each device with a terminal on ``x``. Each device adds its intrinsic terms (``cgg``, ``cdd``, ``css`` and their cross terms), its overlaps (``cgdo``, ``cgso``, ``cgbo``) and its junctions (``capbd``, ``capbs``).

.. list-table:: Capacitance of ``x`` to ground at the metastable point
   :header-rows: 1

   * - device
     - terminal on ``x``
     - C (fF)
   * - ``xlatch.xcross_pn``
     - gate
     - 8.13
   * - ``xlatch.xcross_nn``
     - gate
     - 3.51
   * - ``xlatch.xcross_pp``
     - drain
     - 2.17
   * - ``xlatch.xcross_np``
     - drain
     - 1.97
   * - ``xclaims.xclaimp_p``
     - gate
     - 1.95
   * - ``xlatch.xreset_x``
     - drain
     - 1.89
   * - ``xclaims.xclaimn_p``
     - source
     - 1.45
   * - ``xclaims.xclaimp_n``
     - gate
     - 0.48
   * - total, ``C_x``
     -
     - 21.57

Regeneration drives ``x`` and ``y`` in opposite directions, so the 4.77 fF between them counts once more, and ``tau_hand = (C_x + C_xy) / (gm_n + gm_p)`` comes to 55.1 ps. Counting the coupling only once would give 45.1 ps.

The plain formula is 13 percent short of the bench, and two effects that it leaves out account for that at this point. The source of ``xcross_np`` sits on ``p``, which the input device holds to the differential ground only through its triode conductance of 4.28 mS, so the cross-coupled NMOS is degenerated to 316.7 uS. The output conductances of the pair, 37.8 uS together, also take from the gain. With both, the same capacitance gives 64.0 ps. An AC analysis at the same point, with a current injected into ``x`` and drawn from ``y`` at 1 GHz, gives 25.91 fF and -403.4 uS from each node to the differential ground, or 64.2 ps. That also confirms our capacitance sum within 2 percent.

Clock part
----------

Only the gates of the first clock stage, ``xfirst_n`` and ``xfirst_p``, sit on ``clk``. Their capacitance at the pin is 13.81 fF with ``clk`` high and 19.86 fF with it low, and we take the mean of 16.83 fF. ``C_clk VDD^2`` is then 24.24 fJ against 18.09 fJ from the bench.

The gap lies in the 500 ohm, not in the capacitance. The replay under *Energy* moves 23.83 fC through the pin on each edge, so the pin is if anything larger than the mean above. But the bench's source has 20 ps edges and the pin's RC is only 8.4 ps, so the source charges the pin through a ramp rather than a step. For a linear C charged and discharged through R by linear ramps of length T, the resistor takes ``2 (RC/T) (1 - (RC/T) (1 - exp(-T/RC))) C VDD^2`` per cycle. That is 0.520 C VDD^2 here, or 12.61 fJ, and the replay meters 13.28 fJ in the resistor and 4.81 fJ delivered past the pin into the block. So a loss of C VDD^2 per cycle holds only for edges much shorter than RC. The bench's figure follows from the edges it uses, and we found nothing wrong with it.

Energy
------

The worst 1 mV cycle is the +1 mV decision after a full-scale negative one, from 1662.5 ps to 3225.0 ps of the sequence. The first cut has not finished its reset when that cycle starts, and the latch repeats the previous decision. The SR stage therefore does not flip, and ``outp`` and ``outn`` rise by less than 30 mV.

Each node that moves in the cycle costs C VDD times its rise. The rise is the upward travel of the node within the cycle, clipped to the rails, taken from a replay of the bench's sequence. The capacitance is the mean of the node's values at the metastable point and at a reset point with ``clk`` low, because the clock buffer's devices change state across the swing. ``clkb``, for instance, carries 117.36 fF with ``clk`` high and 50.12 fF with it low. A rise above 1.2 V means the node was restored more than once in the cycle. For ``q``, the previous cycle's reset is still finishing at the start of this one.

The native pair is counted by its gate charge instead. A device holds 61.39 fC at the end of evaluation (``x`` held at 0 V and ``y`` at VDD) and 29.40 fC in reset, so the supply replaces 32 fC a device each cycle, 76.79 fJ for the pair. At the reset point we hold the common source at 0.5 V, where the bench's reset phases leave it (0.487 to 0.535 V in the replay), because in a plain operating point it would float higher and empty more of the channel. The pair's own terminal capacitances are left out of ``p``, ``q`` and ``common`` so that its charge is not counted twice.

.. list-table:: Hand sum of the worst 1 mV cycle
   :header-rows: 1

   * - node
     - C, clk high (fF)
     - C, clk low (fF)
     - rise (V)
     - energy (fJ)
   * - ``clkb``
     - 117.36
     - 50.12
     - 1.204
     - 120.95
   * - ``clki``
     - 108.70
     - 77.70
     - 1.218
     - 136.24
   * - ``x``
     - 21.57
     - 24.45
     - 0.415
     - 11.45
   * - ``y``
     - 21.57
     - 24.45
     - 1.220
     - 33.69
   * - ``p``
     - 16.94
     - 22.18
     - 0.881
     - 20.68
   * - ``q``
     - 16.94
     - 22.18
     - 1.311
     - 30.77
   * - ``common``
     - 33.65
     - 25.37
     - 0.637
     - 22.55
   * - ``claimn``
     - 8.01
     - 8.03
     - 1.258
     - 12.11
   * - ``productn``
     - 5.46
     - 5.46
     - 1.147
     - 7.51
   * - ``stackn1``
     - 2.67
     - 2.67
     - 0.608
     - 1.95
   * - ``stackn2``
     - 2.57
     - 2.57
     - 0.642
     - 1.98
   * - ``lower``
     - 1.20
     - 1.20
     - 0.666
     - 0.96
   * - ``valid``
     - 1.54
     - 1.54
     - 1.205
     - 2.22
   * - native pair, gate charge
     -
     -
     -
     - 76.79
   * - ``clk`` pin, ``C_clk VDD^2``
     -
     -
     -
     - 24.24

The other eight nodes (``claimp``, ``outp``, ``outn``, ``outpb``, ``outnb``, ``productp``, ``stackp1`` and ``stackp2``) rise by less than 0.1 V and add 2.6 fJ together. The capacitances of ``outp`` and ``outn`` include their 10 fF loads.

The replay (``sequence.sp``) repeats the bench's 640 MHz sequence with one supply for each block, and its worst cycle takes 510.49 fJ with a clock part of 18.09 fJ, the bench's figures to the last digit printed. ``check.py`` stops if either differs from the bench by more than 1 percent. Metering each block lets us compare the hand sum part by part.

.. list-table:: Hand sum against the replay's supplies
   :header-rows: 1

   * - part
     - hand (fJ)
     - replay (fJ)
     - hand / replay
   * - clock buffer (``clkb``, ``clki``)
     - 257.19
     - 241.66
     - 1.06
   * - latch and claims, with the pair
     - 208.12
     - 231.60
     - 0.90
   * - SR stage and valid
     - 17.19
     - 19.14
     - 0.90
   * - ``clk`` pin
     - 24.24
     - 18.09
     - 1.34
   * - total
     - 506.74
     - 510.49
     - 0.99

The total agrees within 1 percent partly because the parts err in both directions. The largest gap in fJ is the latch's, 23.5 fJ short. Our sum has no term for current that flows through a reset device and the tail at once, which can happen while ``clki`` passes mid-supply. In the replay ``clki`` takes 67 ps to rise and 134 ps to fall, from 10 to 90 percent. We did not meter that current on its own. The clock buffer comes out 6 percent high although its own crowbar current is missing from the sum as well, so there the mean of the two capacitances overstates the charge by at least that much. With every capacitance taken at the metastable point alone, as one operating point gives it, the clock buffer comes to 328.41 fJ and the total to 571.38 fJ (1.12 of the bench), because with ``clk`` high ``xlast_p`` conducts and loads both of its nodes with its channel.

The replay also shows where the energy goes. The clock buffer takes 241.66 fJ of the cycle's 510.49 fJ, more than the whole 150 fJ row, so its last stage is the first place to look for energy.

Commands
--------

Both commands ran from the project's root, with this study's files on top of commit ``972ceb7``, with the hand-picked first cut in ``sizes/sar_comparator.json`` and its schematic netlist in ``build/netlist/sar_comparator.spice``.

.. code-block:: sh

   signoff sim signoff/sar_comparator.toml decision --corner tt_27 --at vdd=1.2 --schematic --out /tmp/second/sim -j 1
   python3 studies/second_check/check.py /tmp/second/check --bench /tmp/second/sim/spec/decision/tt_27_vdd_1.2

The first runs the bench in about 10 s and prints every bench figure. Its post script leaves them in ``post.log`` of the run folder, where ``check.py`` reads them. The second writes the model library line, the netlist and the metered top cell into its folder and runs ``operating_points.sp`` and ``sequence.sp`` side by side, one ngspice process and one thread each, with ``.option seed=1``. It takes about 12 s, prints every hand figure on this page and leaves them in ``results.txt``. It stops with an error if a device of the netlist has no values, a value is not a number, the latch is not metastable, decided and reset at the three points, or the replay misses the bench's energy figures by more than 1 percent.

``tests/test_second_check.py`` checks the arithmetic and the parsing of ``check.py`` on fixed numbers, without ngspice, and holds garbled output to an error (``.venv/bin/python -m pytest tests/test_second_check.py``).

What the check does not cover
-----------------------------

We compared one point, on the schematic. The extracted netlist and the other corners and supplies were not run. Tau is compared at the metastable operating point, while the bench takes it from delays over 1 mV to 1 uV steps, so the agreement says that both see the same latch at this point and no more.
