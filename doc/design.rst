SAR comparator design notes
===========================

The block
---------

``sar_comparator`` decides the sign of a differential input for the 8-bit SAR back end. It evaluates while ``clk`` is high and resets while it is low, and each phase of the 640 MHz clock lasts 781 ps. The decision is held by an SR stage through the reset phase, and ``valid`` tells the SAR logic that the outputs carry the decision of the present evaluate phase.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - SAR clock. High evaluates, low resets.
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 0.6 V
   * - ``outp``, ``outn``
     - output
     - decision, ``outp`` high when ``inp`` is above ``inn``, 10 fF load each
   * - ``valid``
     - output
     - high once the outputs agree with this phase's decision, low in reset
   * - ``vdd``, ``vss``
     - supply
     - 1.14 V to 1.20 V

Blocks
------

The netlist has one subcircuit a block, and the generator names them after it.

.. list-table::
   :header-rows: 1

   * - instance
     - subcircuit
     - contents
   * - ``xclock``
     - ``sar_comparator_clock``
     - two inverters from ``clk`` to the internal clock ``clki``
   * - ``xlatch``
     - ``sar_comparator_latch``
     - StrongARM latch with a native ``nfet_03v3_nvt`` input pair, tail, cross-coupled pair on ``x`` and ``y``, reset switches on ``p``, ``q``, ``x`` and ``y``
   * - ``xclaims``
     - ``sar_comparator_claims``
     - the two claims, each an inverter on one latch node
   * - ``xsr``
     - ``sar_comparator_sr``
     - SR stage driving ``outp`` and ``outn``, a pair of cross-coupled inverters that each claim sets through an NMOS
   * - ``xflag``
     - ``sar_comparator_valid``
     - ``valid`` = (claim P and ``outp`` and not ``outn``) or (claim N and ``outn`` and not ``outp``)

When ``inp`` is above ``inn`` the input device on the ``p`` side draws more current, so ``x`` falls and claim P rises. Claim P pulls ``outn`` low against its keeper, and the other inverter of the pair then raises ``outp`` through a single PMOS. We use this set-by-NMOS latch rather than a NOR latch because a NOR latch raises its output through two PMOS in series, which at 1.14 V and ss -40 C is the slowest stage of the block (``studies/first_cut``). Both claims are low in reset, so the SR stage holds and ``valid`` falls.

Claims
------

Each claim is an inverter on its own latch node whose PMOS takes its source from the other node. Claim P therefore rises only once ``x`` is a PMOS threshold below ``y``. While the latch is metastable the two nodes sit together, both pull-ups are off and both claims stay low, so the SR stage keeps the previous decision and ``valid`` stays low. A plain inverter would let a claim rise on a metastable node that has fallen past its threshold, and ``valid`` would then present the previous decision as the new one. The case is described in the design review table and simulated in ``studies/valid_metastable``.

Fingers and sizes
-----------------

The sizes file gives each device role a model, a total width, a length and a finger count. The netlist writes every device as one finger of width W/nf with a multiplier of nf, in both ``m`` and ``mult``. We avoid ``nf`` above 1 because the kit's ngspice models can then give far too little drive (``studies/fingers``), and ``mult`` must follow ``m`` because the kit scales its mismatch draw by it. The layout may group the fingers as it likes, because LVS merges parallel devices.

Until the sizer exists, ``sizes/sar_comparator.json`` holds a hand-picked first cut, and ``make`` copies it to ``build/sizes/``, where the sizer will write its own. On the schematic the first cut decides and resets correctly at every corner with a 6 ns clock period, but at 640 MHz it neither resolves a 1 mV input nor finishes its reset within a 781 ps phase (``studies/first_cut``). The stages after the latch alone take 719 ps at ss -40 C and 1.14 V, so the delay and energy rows wait for a faster topology from the sizer.

Layout
------

The latch and the logic after it are drawn as mirror images about the centre line of the input pair, so that ``p`` and ``q``, ``x`` and ``y``, ``inp`` and ``inn``, the two claims and the two outputs each see the same wiring. Each transistor sits opposite its twin, a net and its image take the same track in every row and mirrored risers, and ``clki`` comes down a single riser on the centre line, so both halves see the same clock coupling and the same clock arrival. The lower row of the input pair is drawn upside down, which lets a half turn map the whole array onto itself with the sides exchanged, and every riser through the array runs its full height. The cross-coupled nodes and the outputs reach both halves, so each runs as one leg a side, and the legs meet in a crossing band between ``vss`` shield tracks. The clock buffer and the valid NAND stack have no twins and sit in plain rows at the top, where every track is widened to its own mirror image so that the output risers cross them alike. We do this because the first layout ran ``q`` beside ``clki`` and a claim, 1.6 fF to each that ``p`` did not see, and put 1.4 fF between ``x`` and ``outn`` against 0.4 fF between ``x`` and ``outp``. In the mirrored layout each pair of nets carries the same total capacitance in the netlist that signoff extracts, 16.8 fF on ``p`` and on ``q`` and 17.6 fF on ``x`` and on ``y``. The ports are labelled on their risers in the top cell, and so are ``x`` and ``y``, without ports, so that a bench can probe them on a netlist extracted from a layout that no longer matches the schematic.

On the first layout the search of the ``decision`` bench put the trip point at -19.6 mV at tt 27 C and 1.20 V, so a -1 mV input decided the wrong way there. On the mirrored layout the same bench finds +1.67 mV at tt 27 C and +1.06 mV at ss -40 C, both at 1.20 V (``signoff sim signoff/sar_comparator.toml decision --corner tt_27,ss_m40 --at vdd=1.2``, with 1 mohm input resistors that the bench has since raised to 1 ohm). A mirrored drawing does not give a mirrored extraction. The extracted netlist lumps the wiring capacitance of ``clki`` into four equal parts of 8.2 fF on four of its resistor nodes, and one of them sits behind the gate resistance of ``reset_y`` with none behind ``reset_x``, so ``y`` is released later than ``x``. With every wire resistor of the extracted netlist set to 1 mohm, the same deck run by hand with ngspice gives -0.25 mV at tt 27 C, 1.20 V. The mirrored layout takes 803 um2, against 670 um2 before, and its longer ``clki`` riser adds about 9 fF to that net. Its extracted netlist has 2863 resistors against 2286, and one ``decision`` run on it costs more than twice the CPU time (*Decision bench* in ``doc/`` gives the figures).
