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
     - SAR clock. High evaluates, low resets. About 98 fF at tt 27 C, 1.20 V, of which 28.8 fF is wiring (see *Blocks*).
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

The netlist has one subcircuit a block, and the generator names them after it. The structure is the one that the speed study chose (``studies/speed``), ``push_pull_isolated``, and the sizes file selects it with its ``clock``, ``reset`` and ``chain`` entries.

.. list-table::
   :header-rows: 1

   * - instance
     - subcircuit
     - contents
   * - ``xlatch``
     - ``sar_comparator_latch``
     - StrongARM latch with a native ``nfet_03v3_nvt`` input pair, tail, cross-coupled pair on ``x`` and ``y``, reset switches on ``p``, ``q``, ``x`` and ``y``, and PMOS equalizers between ``x`` and ``y`` and between ``p`` and ``q``, every clocked gate on ``clk`` itself
   * - ``xbuffers``
     - ``sar_comparator_buffers``
     - two inverters on each latch node, ``x`` to ``xb`` to ``xbb`` and ``y`` to ``yb`` to ``ybb``
   * - ``xoutputs``
     - ``sar_comparator_outputs``
     - push-pull drivers of ``outp`` and ``outn`` and a weak keeper of two cross-coupled inverters at L 0.5 um
   * - ``xflag``
     - ``sar_comparator_valid``
     - ``valid`` = (``xb`` and ``ybb`` and ``outp``) or (``yb`` and ``xbb`` and ``outn``), each product clocked by ``clk``

When ``inp`` is above ``inn`` the input device on the ``p`` side draws more current, so ``x`` falls, ``xb`` rises and ``xbb`` falls. ``xb`` pulls ``outn`` low through its NMOS and ``xbb`` pulls ``outp`` high through its PMOS, so both outputs are driven and the keeper only holds them through the reset phase. The keeper is weak enough for the drivers to overpower it at every corner, and strong enough to hold the outputs against leakage at 125 C. In reset ``x`` and ``y`` return to the supply, both first inverters go low and both second inverters high, and every driver is off.

There is no clock buffer. The tail, the resets and the equalizers take ``clk`` straight from the pin, which puts about 69 fF on it at tt 27 C, 1.20 V on the schematic (the ``decision`` bench's ``clock_energy_fj`` of 99.8 fJ over VDD squared, ``studies/speed/results/push_pull_layout.md``), and the layout adds 28.8 fF of wiring. The SAR's 500 ohm clock driver then gives a time constant of about 49 ps. The equalizers are what lets the latch reset within a 781 ps phase after a full-scale decision. Without them the native pair, which still sees the full-scale input in the first half of the reset, leaves ``p`` and ``q`` apart and the next 1 mV decision repeats the previous one.

Valid flag
----------

Each product is a stack of four NMOS from its node to ``vss``. The clock device sits next to the product node, and below it the first inverter of its own side, the second inverter of the other side and its own output. A product falls only while ``clk`` is high, its own side has claimed (``xb`` high), the other side has not (``ybb`` high) and its own output is already up, so ``valid`` rises only after the output that carries this phase's decision. In reset the clock device cuts the product node off from the rest of the stack, its ``clk`` PMOS charges that node alone, and ``valid`` falls soon after the reset edge.

While the latch is metastable both latch nodes sit near 0.6 V, and at the hot corners both first inverters rise part way. The product stacks are therefore kept weak (1 um) against their pull-ups, so that a stack with two inputs half on does not pull its product down. The speed study's review found both cases on an earlier sizing (``doc/design_review.rst``, findings 15 and 16), and the study's runs of ``push_pull_isolated`` give 0 ps on all three valid figures at its eight points.

Fingers and sizes
-----------------

The sizes file gives each device role a model, a total width, a length and a finger count. The netlist writes every device as one finger of width W/nf with a multiplier of nf, in both ``m`` and ``mult``. We avoid ``nf`` above 1 because the kit's ngspice models can then give far too little drive (``studies/fingers``), and ``mult`` must follow ``m`` because the kit scales its mismatch draw by it. The layout may group the fingers as it likes, because LVS merges parallel devices.

Until the sizer exists, ``sizes/sar_comparator.json`` holds hand-picked sizes, and ``make`` copies it to ``build/sizes/``, where the sizer will write its own. They are the speed study's ``push_pull_layout`` (``studies/speed/attempts/push_pull_layout.json``), its chosen structure ``push_pull_isolated`` with the resets and both inverters made stronger after the first extracted layout missed its reset at ss -40 C, 1.14 V. The first cut that came before it, with a clock buffer, claims, a set-by-NMOS SR stage and a standard-threshold valid gate, decided only with a stretched clock (``studies/first_cut``).

Layout
------

The latch and the logic after it are drawn as mirror images about the centre line of the input pair, so that ``p`` and ``q``, ``x`` and ``y``, ``inp`` and ``inn``, ``xb`` and ``yb`` and the two outputs each see the same wiring. Each transistor sits opposite its twin, a net and its image take the same track in every row and mirrored risers, and ``clk`` comes down a single riser on the centre line. The two equalizers join a net to its own image, so each is its own twin and sits on the centre line with a gate bar and a via on either side. Every transistor on ``x`` and ``y`` (the cross pair, the resets of ``x`` and ``y``, the equalizer and the first inverters) sits in the n row and the p row right above the pair, with the crossing band of ``x`` and ``y`` between them. The rows of the chain after the latch follow above. The lower row of the input pair is drawn upside down, which lets a half turn map the array onto itself with the sides exchanged. The ports are labelled on their risers in the top cell, and so are ``x`` and ``y``, without ports, so that a bench can probe them on a netlist extracted from a layout that no longer matches the schematic.

The layout is 16.36 um by 59.47 um, 987 um2 by signoff's bounding box, and its abstract is ``views/sar_comparator.lef``. The table gives the wiring capacitance of the main nets in the netlist that ``signoff extract`` writes, summed over every capacitor on the net. Each net and its mirror image carry the same figure within 0.12 percent, and the two valid products within 0.4 percent.

.. list-table:: Wiring capacitance, extracted
   :header-rows: 1

   * - net
     - fF
   * - ``x``, ``y``
     - 17.9
   * - ``clk``
     - 28.8
   * - ``p``, ``q``
     - 24.7
   * - pair's common source
     - 18.4
   * - ``xb``, ``yb``
     - 17.8
   * - ``xbb``, ``ybb``
     - 13.8
   * - ``outp``, ``outn``
     - 18.4

Most of it is not the transistors' own. Putting the latch rows beside the pair and the equalizers on the centre line took ``x`` from 37.5 to 14.5 fF and ``clk`` from 42.9 to 25.4 fF at the study's sizes (``push_pull_isolated``), and the stronger resets of the built sizes add back about 3 fF. The chain's nets cross most rows, because the valid gate's products tie ``xb``, ``ybb``, ``outp`` and ``clk`` together, and most of the capacitance of ``xb`` is to the full-width supply tracks of the rows it crosses.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the ``decision`` bench on the extracted netlist (``signoff sim signoff/sar_comparator.toml decision --corner C --at vdd=V -j 1``) with the speed study's run of the same sizes on the schematic (``studies/speed/results/push_pull_layout.md``). The stage times are the study's, read from the bench's history files of each run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C, 1.20 V, schematic
     - tt 27 C, 1.20 V, extracted
     - ss -40 C, 1.14 V, schematic
     - ss -40 C, 1.14 V, extracted
   * - ``delay_ps``
     - 809
     - 1670
     - 1056
     - 3049
   * - clock, latch and chain stages (ps)
     - 188, 246, 376
     - 261, 677, 732
     - 194, 297, 565
     - 277, 1591, 1180
   * - ``tau_ps``
     - 123
     - 263
     - 430
     - no value, search steps unresolved in 10 ns
   * - ``energy_fj``
     - 530
     - 683
     - 406
     - 429
   * - ``clock_energy_fj``
     - 100
     - 147
     - 68
     - 110
   * - ``residue_mv``
     - 0.001
     - 0.082
     - 0.018
     - 0.62
   * - ``wrong_decisions`` at 640 MHz
     - 0
     - 1
     - 0
     - 2

Every shift is well over 10 percent, and the wiring capacitance causes most of it. We ran the history and sequence parts of the bench's deck by hand on the extracted netlist twice more, once with every wiring capacitor removed and once with every wiring resistor set to 1 mohm. Without the capacitors the delay fell from 1670 to 908 ps at tt 27 C, 1.20 V and from 3049 to 1240 ps at ss -40 C, 1.14 V, and the clock's energy went back to 101 and 69 fJ. With the resistors shorted it fell only to 1451 and 2262 ps. The clock's extra 47 fJ at tt is the 28.8 fF of ``clk`` wiring charged to 1.20 V. The latch stage grows most, because ``x``, ``y``, ``p``, ``q`` and the common source all carry wiring, and at ss -40 C the regeneration that already runs in weak inversion slows in proportion. At ss -40 C the slower reset also leaves 0.6 mV between ``x`` and ``y``, and two of the 640 MHz decisions are wrong.

The first cut's layout taught us why the mirror matters. A first drawing ran ``q`` beside the internal clock and a claim, 1.6 fF to each that ``p`` did not see, and the ``decision`` bench put its trip point at -19.6 mV at tt 27 C and 1.20 V.
