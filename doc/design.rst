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

The input pair is a common-centroid array, ABBA over BAAB with a dummy at each row end, inside its own closed ring of p+ tap tied to ``vss``. The latch, the clock buffer, the claims, the SR stage and the valid logic sit in rows above it. Each terminal drops a metal2 stub to a metal3 track of its net inside its row, and metal4 risers join a net's tracks in different rows. Every port is labelled on its riser in the top cell, and so are ``x`` and ``y``, without ports, so that a bench can probe them on a netlist extracted from a layout that no longer matches the schematic. The block takes 669.87 um2.

The routing is not mirror-symmetric. In the netlist that signoff extracts, ``q`` sees 1.6 fF to ``clki`` and 1.7 fF to claim P that ``p`` does not, and ``x`` sees 1.4 fF to ``outn`` against 0.4 fF to ``outp``. The ``decision`` bench puts the trip point at +0.61 mV at tt 27 C and 1.14 V (the deck run by hand with ngspice on that netlist).

We tried a layout drawn as mirror images about the pair's centre line, with every pair of nets on mirrored tracks and ``clki`` on one riser down the middle. Its pairs of nets carried equal capacitance in the extracted netlist, 16.8 fF on ``p`` and ``q`` and 17.6 fF on ``x`` and ``y``, but the bench put its trip point at +2.09 mV at the same point, because the extraction lumps the wiring capacitance of ``clki`` into four parts of 8.2 fF on four of its nodes and one of them landed behind the gate resistance of ``reset_y`` alone. With every wire resistor of that netlist set to 1 mohm the trip point fell to -0.25 mV at tt 27 C and 1.20 V. The mirrored layout also took 803 um2, its longer clock riser added about 9 fF to ``clki``, and one ``decision`` run on it took 149 s of CPU against 62 s. We went back to the layout above, and the offset work will revisit the pair's routing with the offset bench.
