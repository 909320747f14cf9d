SAR comparator design notes
===========================

The block
---------

``sar_comparator`` decides the sign of a differential input for the 8-bit SAR back end. It evaluates while ``clk`` is high and resets while it is low, and each phase of the 640 MHz clock lasts 781 ps. A decision that has reached the outputs before ``clk`` falls is held by an SR stage through the reset phase. A decision that the reset cuts off can leave the outputs part way, or back at the previous decision, at the next evaluate edge. ``valid`` tells the SAR logic that the outputs carry the decision of the present evaluate phase.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - SAR clock. High evaluates, low resets. About 123 fF at tt 27 C, 1.20 V, of which 29.3 fF is wiring (see *Blocks* and *Layout*).
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 0.6 V
   * - ``outp``, ``outn``
     - output
     - decision, ``outp`` high when ``inp`` is above ``inn``, 10 fF load each
   * - ``valid``
     - output
     - high once the outputs agree with this phase's decision while ``clk`` is still high. At 640 MHz ``clk`` falls first at most corners, even after a full-scale input, and ``valid`` then stays low for that cycle (*Design review of the comparator plan*, *Findings on the extracted block*).
   * - ``vdd``, ``vss``
     - supply
     - 1.14 V to 1.20 V

Blocks
------

The netlist has one subcircuit a block, and the generator names them after it. The structure is the one that the speed study chose (``studies/speed``), ``push_pull_isolated``, with the reset of the chain taken from the clock (``push_pull_clocked``, see *Reset*). The sizes file selects it with its ``clock``, ``reset`` and ``chain`` entries.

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
     - two inverters on each latch node, ``x`` to ``xb`` to ``xbb`` and ``y`` to ``yb`` to ``ybb``. The second inverters are clocked, with an NMOS on ``clk`` in series with each pull-down and a PMOS on ``clk`` that raises ``xbb`` and ``ybb`` in reset
   * - ``xoutputs``
     - ``sar_comparator_outputs``
     - push-pull drivers of ``outp`` and ``outn`` and a weak keeper of two cross-coupled inverters at L 0.5 um
   * - ``xflag``
     - ``sar_comparator_valid``
     - ``valid`` = (``xb`` and ``ybb`` and ``outp``) or (``yb`` and ``xbb`` and ``outn``), each product clocked by ``clk`` and its stack precharged in reset

When ``inp`` is above ``inn`` the input device on the ``p`` side draws more current, so ``x`` falls, ``xb`` rises and ``xbb`` falls. ``xb`` pulls ``outn`` low through its NMOS and ``xbb`` pulls ``outp`` high through its PMOS, so both outputs are driven and the keeper only holds them through the reset phase. The keeper is weak enough for the drivers to overpower it at every corner, and strong enough to hold the outputs against leakage at 125 C. In reset ``clk`` raises both second inverters at once and cuts their pull-downs, ``x`` and ``y`` return to the supply, both first inverters go low, and every driver is off.

There is no clock buffer. The tail, the resets, the equalizers, the clocked second inverters and the valid flag take ``clk`` straight from the pin. That puts about 93 fF on it at tt 27 C, 1.20 V on the schematic and 123 fF on the extracted netlist, of which 29.3 fF is wiring, so the SAR's 500 ohm clock driver gives a time constant of about 61 ps. Both figures are the clock source's energy over one cycle of the ``decision`` bench's 640 MHz sequence divided by VDD squared, read by hand from the sequence runs of ``signoff sim signoff/sar_comparator.toml decision --corner tt_27 --at vdd=1.2 -j 1``, with and without ``--schematic``, on commit 02b6075.

Reset
-----

A 1 mV decision must not depend on the decision before it, so each reset phase must bring back every node that couples onto ``x`` and ``y`` before the next evaluate edge. The equalizers do this for the latch. Without them the native pair, which still sees the full-scale input in the first half of the reset, leaves ``p`` and ``q`` apart and the next 1 mV decision repeats the previous one. The ``x`` and ``y`` resets are 3.5 um wide, so that the latch node that fell is back near the supply in time for the first inverter to fall well before the edge.

The chain and the valid flag must be back too, because the layout couples ``x`` 0.67 fF to ``xbb`` and 0.20 fF to the node below the clock device of its valid product (the extraction of commit 02b6075), and a net that still moves after the evaluate edge pushes the latch nodes apart as a 1 mV input does. Left to the latch node, ``xbb`` would rise only after ``x`` had returned and ``xb`` had fallen, which at ss -40 C, 1.14 V is well into the next evaluate phase. So ``clk`` raises ``xbb`` and ``ybb`` from the reset edge through their own PMOS, while the NMOS on ``clk`` below each pull-down keeps the first inverter from fighting it. The node below each product's clock device would hold the last decision through the reset and step up when ``clk`` rises, so a PMOS on ``clk`` precharges it.

The bench's own row ``same_sign_1mv`` puts +1 mV after a positive and -1 mV after a negative decision, of full scale and of 10 mV, and holds at all 33 points (*Decision bench*). The table gives the trip point after a full-scale decision of each sign, found by bisection from +-8 mV to 2 uV on a 1 mV phase stretched to 10 ns after the full-scale phase and its 781 ps reset. These runs were made by hand with one ngspice thread on the deck head and the extraction of each point's folder of ``signoff run signoff/sar_comparator.toml -j 8`` on commit 02b6075, and they are not kept. The trip point lies within 0.10 mV of zero at 27 of the 33 points, and the largest shift is at ss 125 C, 1.14 V, where the full-scale decision ends after its phase. On the extraction of commit 3a4a22f, before the reset devices, the same bisection gave +1.26 and -1.19 mV at tt 27 C, 1.20 V, against +1.18 and -1.15 mV from an earlier bisection of that layout with 500 ohm in series with each input, and there the same-sign runs decided all four 1 mV inputs wrong.

.. list-table:: Trip point after a full-scale decision, extracted
   :header-rows: 1

   * - point
     - after a positive decision (mV)
     - after a negative decision (mV)
   * - tt 27 C, 1.20 V
     - +0.042
     - +0.048
   * - ss -40 C, 1.14 V
     - -0.036
     - +0.103
   * - sf -40 C, 1.14 V
     - +0.060
     - -0.147
   * - ss 125 C, 1.17 V
     - -0.144
     - +0.190
   * - ss 125 C, 1.14 V
     - -0.372
     - +0.345

The reset devices cost speed. The NMOS in series with each second inverter's pull-down and the larger load on ``clk`` slow a full-scale decision from the operating point by about 70 ps at sf 125 C, 1.14 V (by-hand runs on the extractions of commits 3a4a22f and 02b6075), and at 8 of the 33 points the positive full-scale decision before the bench's -1 mV phase does not end within its 781 ps phase (*Decision bench*, *Results on the built block*).

Valid flag
----------

Each product is a stack of four NMOS from its node to ``vss``. The clock device sits next to the product node, and below it the first inverter of its own side, the second inverter of the other side and its own output. A product falls only while ``clk`` is high, its own side has claimed (``xb`` high), the other side has not (``ybb`` high) and its own output is already up, so ``valid`` rises only after the output that carries this phase's decision. In reset the clock device cuts the product node off from the rest of the stack, and its ``clk`` PMOS charges that node alone. A second PMOS on ``clk`` charges the node below the clock device, so that node carries nothing of the last decision into the next phase (*Reset*).

While the latch is metastable both latch nodes sit near 0.6 V, and at the hot corners both first inverters rise part way. The product stacks are therefore kept weak (1 um) against their pull-ups, so that a stack with two inputs half on does not pull its product down. The speed study's review found both cases on an earlier sizing (``doc/design_review.rst``, findings 15 and 16), and the study's runs of ``push_pull_isolated`` give 0 ps on all three valid figures at its eight points.

Fingers and sizes
-----------------

The sizes file gives each device role a model, a total width, a length and a finger count. The netlist writes every device as one finger of width W/nf with a multiplier of nf, in both ``m`` and ``mult``. We avoid ``nf`` above 1 because the kit's ngspice models can then give far too little drive (``studies/fingers``), and ``mult`` must follow ``m`` because the kit scales its mismatch draw by it. The layout may group the fingers as it likes, because LVS merges parallel devices.

Until the sizer exists, ``sizes/sar_comparator.json`` holds hand-picked sizes, and ``make`` copies it to ``build/sizes/``, where the sizer will write its own. They are the speed study's ``push_pull_layout`` (``studies/speed/attempts/push_pull_layout.json``), its chosen structure ``push_pull_isolated`` with the resets and both inverters made stronger after the first extracted layout missed its reset at ss -40 C, 1.14 V. The clocked second inverters, the stack precharge and the wider ``x`` and ``y`` resets of *Reset* come on top. The first cut that came before it, with a clock buffer, claims, a set-by-NMOS SR stage and a standard-threshold valid gate, decided only with a stretched clock (``studies/first_cut``).

Layout
------

The latch and the logic after it are drawn as mirror images about the centre line of the input pair, so that ``p`` and ``q``, ``x`` and ``y``, ``inp`` and ``inn``, ``xb`` and ``yb`` and the two outputs each see the same wiring. Each transistor sits opposite its twin, a net and its image take the same track in every row and mirrored risers, and ``clk`` comes down a single riser on the centre line. The two equalizers join a net to its own image, so each is its own twin and sits on the centre line with a gate bar and a via on either side. The transistors on ``p``, ``q`` and the pair's common source (the tail, the cross NMOS, the resets of ``p`` and ``q`` and their equalizer) sit in the n row and the p row right above the pair. The rest of the latch and the first inverters share the next p row and n row, so that ``x`` and ``xb`` stay within those rows, and the rows of the chain after the latch follow above in the order of the signal. A net that reaches both halves, as ``x`` and ``y`` do, runs as one leg in each half, and its legs meet in a crossing band between shield tracks. The lower row of the input pair is drawn upside down, which lets a half turn map the array onto itself with the sides exchanged. The ports are labelled on their risers in the top cell, and so are ``x`` and ``y``, without ports, so that a bench can probe them on a netlist extracted from a layout that no longer matches the schematic.

Each terminal reaches a metal3 track of its net in its own row through a via stack and, where it needs one, a metal2 stub. A source or drain via sits where its metal1 strip meets its track, so a strip that its track crosses needs no stub at all. The tracks of a row are spread evenly over the height that its cells give it, and then swapped as whole tracks while that shortens the stubs. Metal4 risers join a net's tracks in different rows. The package ``snelatch.layout`` does this in steps, one module each: ``placement`` (rows and the place of each cell along them), ``routing`` (stubs, tracks, risers and crossings), ``ring`` (the pair's guard ring and the row taps), ``floorplan`` (the heights and the drawing) and ``estimate`` (route lengths and wiring capacitance without Magic).

The layout is 16.24 um by 73.16 um as its abstract ``views/sar_comparator.lef`` gives it, and 1189 um2 by signoff's bounding box. Its extracted netlist holds 1698 resistors and 725 capacitors. The area and the counts come from ``signoff run signoff/sar_comparator.toml -j 8`` and the wiring study on its extraction, on commit 02b6075. The table gives the wiring capacitance of the main nets in the netlist that signoff extracts, summed over every capacitor on the net, so a coupling capacitor counts on both of its nets. The figures come from the wiring study (``studies/wiring``), on the extraction of the signoff run of commit 02b6075 for this layout and of ``signoff run --only drc,lvs,pex`` on commit 3a41cf4 for the layout before the reset devices of *Reset*. The device capacitance of the latch nodes comes from the study's operating point at the latch's metastable point, tt 27 C, 1.20 V on the schematic.

.. list-table:: Wiring capacitance, extracted
   :header-rows: 1

   * - net
     - commit 3a41cf4 (fF)
     - this layout (fF)
     - devices on the net (fF)
   * - ``x``, ``y``
     - 18.1
     - 17.6
     - 31.7
   * - ``p``, ``q``
     - 18.0
     - 17.7
     - 61.1
   * - pair's common source
     - 17.3
     - 17.3
     -
   * - ``clk``
     - 22.2
     - 29.3
     -
   * - ``xb``, ``yb``
     - 8.0
     - 9.0
     -
   * - ``xbb``, ``ybb``
     - 12.5
     - 17.6
     -
   * - ``outp``, ``outn``
     - 19.8
     - 18.0
     -

No latch node carries more wiring than devices. Each net and its mirror image carry the same figure within 0.3 percent, and the two valid products within 2.6 percent. The reset devices added wiring to ``clk``, which reaches six more gates, and to ``xbb`` and ``ybb``, which each reach one more drain. Most of the wiring is not length but the coupling between neighbours. Metal3 and metal4 are 0.845 um thick, and the kit gives 106 aF per um between two metal3 tracks at their least spacing of 0.30 um, against 86 aF per um from a lone track to the substrate. So a track between two neighbours carries about 2.5 times the capacitance of a lone one. The estimate splits the wiring of each net by its parts, and on the layout of commit 3061c6d 59 to 74 percent of each signal net's wiring was sidewall coupling on one layer, in the tracks, the risers and the transistors' own metal1 strips. Spreading the tracks and taking the stubs off the strips cut that part, and moving the first inverters to the rows of the chain cut ``xb`` and ``yb`` from 17.8 to 8.0 fF (commit 3a41cf4). On the layout of commit 3a41cf4 the metal4 risers, which run side by side over most of the block, were the largest part of ``x``, ``xbb`` and the outputs.

The area row's 400 um2 is not met. The block grew from 987 um2 to 1112 um2 when the first inverters' rows moved apart from the latch's, and to 1189 um2 with the six reset devices. The rows are as tall as their tracks, the input pair's array sets the width, and the trials below that folded the devices or packed the p cells closer gave larger layouts, because the rows then needed more tracks or more of them.

Route lengths without Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m snelatch.layout.estimate NETLIST`` prints each net's route length on each metal, its vias and its wiring capacitance for the sizes in a netlist without Magic. On the built block's netlist it took 1.3 s of wall time and 2.0 s of user CPU (``time python3 -m snelatch.layout.estimate build/netlist/sar_comparator.spice`` on the work tree of commit 929ee4b), because the floorplan draws five widths and keeps the best. It draws the same layout as ``make layout``, with each transistor's shape taken from ``snelatch/layout/shapes.json`` in place of Magic's drawing. That table is generated by ``python3 -m snelatch.layout.shapes`` from Magic's SKY130 device generator, and a test holds its shapes equal to Magic's, box by box, at 25 sizes outside its references and at every cell of the built block. The capacitance takes the kit's own area, perimeter, sidewall and overlap figures from Magic's technology file, couples each edge of a wire to the nearest wire beside it on the same layer, and adds the crossings of one metal over another. The sizer can use the lengths with the kit's capacitance per um of each layer, ``Coefficients.per_um``, or the estimate's capacitance directly. *Second computation of tau and energy*, section *Wiring capacitance*, compares it with the extraction net by net.

Trials towards a compact floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives what each change did to the extracted layout. Each trial was drawn on a copy of the work tree, checked in DRC and LVS and extracted with ``signoff run --only drc,lvs,pex``, and the ``decision`` deck of the signoff run folder was run by hand on its extraction at tt 27 C, 1.20 V and ss -40 C, 1.14 V with one ngspice thread. None of the copies was kept. The by-hand runs use their own ``.spiceinit``, and on the layout before the landed one they gave 2449 ps at ss -40 C where the signoff run gave no value for the -1 mV phase, so the by-hand figures compare among themselves only. On the layout of commit 3a41cf4 they agree within 3 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 8 8 10 10

   * - trial
     - area (um2)
     - ``x`` (fF)
     - ``p`` (fF)
     - ``xb`` (fF)
     - ``outp`` (fF)
     - tt 27 C (ps)
     - ss -40 C (ps)
   * - earlier layout
     - 987
     - 17.9
     - 24.7
     - 17.8
     - 18.4
     - 1670
     - 3032
   * - devices folded to 2 um fingers, p cells spaced by their diffusion, crossings inside the rows between shields, rows chosen by the estimate
     - 1120
     - 17.1
     - 19.4
     - 15.4
     - 19.0
     - 1673
     - not run
   * - the same, with one latch row for each equalizer and the ``x``-``y`` equalizer in two halves
     - 1077
     - 15.1
     - 20.4
     - 14.3
     - 20.3
     - trip point 1.40 mV, +1 mV decided wrongly
     - no value
   * - earlier layout, a shield between the two nets of each crossing
     - 1019
     - 18.2
     - 24.8
     - 18.2
     - 19.1
     - not run
     - not run
   * - earlier layout, p cells spaced by their diffusion
     - 1123
     - 18.1
     - 23.5
     - 17.3
     - 19.0
     - not run
     - not run
   * - earlier layout, source and drain vias along their strips
     - 987
     - 16.8
     - 22.3
     - 17.2
     - 17.9
     - 1638
     - 3056
   * - earlier layout, tracks spread over each row
     - 987
     - 13.1
     - 23.0
     - 15.3
     - 19.0
     - 1546
     - 2352
   * - the two above together
     - 987
     - 12.5
     - 21.2
     - 15.0
     - 18.6
     - 1524
     - 2289
   * - and the pair's tracks spread and each row's tracks in the order of shortest stubs
     - 987
     - 12.3
     - 20.3
     - 14.6
     - 17.0
     - 1486
     - 2449
   * - the same, risers moved apart after they are placed
     - 993
     - 13.0
     - 21.1
     - 12.2
     - 16.3
     - 1595
     - 2895
   * - the same, with the second inverters and the output drivers in the latch's rows too
     - 1099
     - 13.3
     - 24.2
     - 14.3
     - 24.6
     - not run
     - not run
   * - the same, with only the cells of ``p``, ``q`` and the common source next to the pair, and the other cells of the latch nodes and the first inverters in the rows after them (landed on commit 3a41cf4, and kept since)
     - 1112
     - 18.1
     - 18.0
     - 8.0
     - 19.8
     - 1432
     - 1818

The second trial shows why the mirror must hold in every part of a net. Its crossings inside the rows left ``clk`` 0.91 fF from ``x`` and 0.81 fF from ``y``, and that 0.1 fF moved the trip point to 1.40 mV, so the +1 mV input decided the wrong way. The landed layout keeps every crossing in its own band, where the legs of a net and its image run mirrored. From the operating point, with no decision before it, its trip point lies within 0.07 mV of zero at 32 of the 33 points, and at ss -40 C, 1.14 V the search ends without one (signoff run of commit 02b6075). *Reset* gives the trip point after a decision of each sign.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the ``decision`` bench on the schematic and on the extracted netlist at the two points of the layout's targets. All four runs are ``signoff sim signoff/sar_comparator.toml decision --corner C --at vdd=V -j 1`` on commit 02b6075, with ``--schematic`` for the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C, 1.20 V, schematic
     - tt 27 C, 1.20 V, extracted
     - ss -40 C, 1.14 V, schematic
     - ss -40 C, 1.14 V, extracted
   * - ``delay_ps``
     - 879.1
     - 1631.1
     - 1138.7
     - 2670.4
   * - ``tau_ps``
     - 66.6
     - 218.9
     - 246.5
     - no value
   * - ``residue_mv``
     - 0.004
     - 0.20
     - 0.002
     - 0.020
   * - ``same_sign_wrong``
     - 0
     - 0
     - 0
     - 0
   * - ``wrong_decisions`` at 640 MHz
     - 0
     - 2
     - 0
     - 2

The extracted delay is 1.86 times the schematic's at tt 27 C and 2.35 times at ss -40 C, against the target of 1.25 times. At ss -40 C, 1.14 V the search run at 22.5 uV does not resolve within its 10 ns, so the extracted netlist gives no trip point and no tau there. The bench's 640 MHz sequence puts every 1 mV input after a full-scale decision of the opposite sign, and on the extracted netlist both of its 1 mV decisions are wrong at the next evaluate edge at 30 of the 33 points (``signoff run signoff/sar_comparator.toml -j 8`` on commit 02b6075). They end after their phase, the reset cuts them off, and the keeper holds the previous decision. After an opposite 1 mV decision, too, the next edge shows the previous decision at many points. In a by-hand 640 MHz sequence of a negative full-scale input and then seven 1 mV inputs of alternating sign, run with the deck head and the extraction of each point's folder of that signoff run and not kept, the positive 1 mV decisions read wrong at the next edge at 30 of the 33 points, mostly because the outputs still held the full-scale decision. All seven read right only at ff 125 C, 1.17 and 1.20 V and at ff -40 C, 1.20 V.

To see which nets cause the miss, we ran the deck by hand on the extraction of commit 3a41cf4, before the reset devices, with the capacitors of one group of nets removed at a time. There the extracted delay was 1.75 times the schematic's at tt 27 C and 1.72 times at ss -40 C, with a residue of the full-scale decision before each 1 mV phase helping the decision.

.. list-table::
   :header-rows: 1

   * - capacitors removed
     - tt 27 C, 1.20 V (ps)
     - ss -40 C, 1.14 V (ps)
   * - none
     - 1432
     - 1818
   * - chain: ``xb``, ``yb``, ``xbb``, ``ybb``, ``outp``, ``outn``, ``valid`` and the valid flag's own nets
     - 1105
     - 1862
   * - latch: ``x``, ``y``, ``p``, ``q`` and the common source
     - 1271
     - 1793
   * - ``clk``
     - 1389
     - 1805
   * - every wiring capacitor
     - 907
     - 1243

At tt 27 C the chain's nets cause most of the miss, the latch's a third of it. At ss -40 C no group alone moves the delay by more than 25 ps, and removing the chain's capacitors even lengthens it by 44 ps, so there the wiring acts through the way the stages overlap rather than through any one net, and only all of it together is worth 575 ps. The chain's gates are 1 to 6 um wide and drive 8 to 20 fF of wiring each, about their own load again, and the chain's nets run through most rows, because the valid flag's products tie ``xb``, ``ybb``, ``outp`` and ``clk`` together. Without any wiring the block is 1.11 times its schematic at tt 27 C and 1.18 times at ss -40 C, so if the delay grows in proportion to the wiring, a layout that meets the target may carry about a fifth of that layout's wiring at tt 27 C and about a tenth at ss -40 C. The compact floorplan that the target needs places the chain next to the latch in signal order with short local wiring rather than long tracks and risers, which this router does not do. ``snelatch:compact_layout`` on ``signoff/pending`` keeps the miss.

The first cut's layout taught us why the mirror matters. A first drawing ran ``q`` beside the internal clock and a claim, 1.6 fF to each that ``p`` did not see, and the ``decision`` bench put its trip point at -19.6 mV at tt 27 C and 1.20 V.

Run cost
~~~~~~~~

One ``decision`` run on the extracted netlist took 29.4 s of user CPU at tt 27 C, 1.20 V and 46.7 s at ss -40 C, 1.14 V (``/usr/bin/time signoff sim signoff/sar_comparator.toml decision --corner C --at vdd=V -j 1``, the two runs side by side on commit 02b6075). Run beside the two schematic runs of *Extracted against schematic*, the same two took 32.9 and 53.9 s. The bench's four same-sign runs are part of these figures. The ss -40 C run is over the 40 s budget, and ``snelatch:decision_run_cost`` on ``signoff/pending`` keeps it. The whole ``signoff run signoff/sar_comparator.toml -j 8`` of that tree took 1683 s of user CPU and 4 minutes 52 s of wall time.
