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
     - SAR clock. High evaluates, low resets. About 91 fF at tt 27 C, 1.20 V, of which 22.2 fF is wiring (see *Blocks* and *Layout*).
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

There is no clock buffer. The tail, the resets and the equalizers take ``clk`` straight from the pin, which puts about 69 fF on it at tt 27 C, 1.20 V on the schematic (the ``decision`` bench's ``clock_energy_fj`` of 99.8 fJ over VDD squared, ``studies/speed/results/push_pull_layout.md``), and the layout adds 22.2 fF of wiring. The SAR's 500 ohm clock driver then gives a time constant of about 46 ps. The equalizers are what lets the latch reset within a 781 ps phase after a full-scale decision. Without them the native pair, which still sees the full-scale input in the first half of the reset, leaves ``p`` and ``q`` apart and the next 1 mV decision repeats the previous one.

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

The latch and the logic after it are drawn as mirror images about the centre line of the input pair, so that ``p`` and ``q``, ``x`` and ``y``, ``inp`` and ``inn``, ``xb`` and ``yb`` and the two outputs each see the same wiring. Each transistor sits opposite its twin, a net and its image take the same track in every row and mirrored risers, and ``clk`` comes down a single riser on the centre line. The two equalizers join a net to its own image, so each is its own twin and sits on the centre line with a gate bar and a via on either side. The transistors on ``p``, ``q`` and the pair's common source (the tail, the cross NMOS, the resets of ``p`` and ``q`` and their equalizer) sit in the n row and the p row right above the pair. The rest of the latch and the first inverters share the next p row and n row, so that ``x`` and ``xb`` stay within those rows, and the rows of the chain after the latch follow above in the order of the signal. A net that reaches both halves, as ``x`` and ``y`` do, runs as one leg in each half, and its legs meet in a crossing band between shield tracks. The lower row of the input pair is drawn upside down, which lets a half turn map the array onto itself with the sides exchanged. The ports are labelled on their risers in the top cell, and so are ``x`` and ``y``, without ports, so that a bench can probe them on a netlist extracted from a layout that no longer matches the schematic.

Each terminal reaches a metal3 track of its net in its own row through a via stack and, where it needs one, a metal2 stub. A source or drain via sits where its metal1 strip meets its track, so a strip that its track crosses needs no stub at all. The tracks of a row are spread evenly over the height that its cells give it, and then swapped as whole tracks while that shortens the stubs. Metal4 risers join a net's tracks in different rows. The package ``snelatch.layout`` does this in steps, one module each: ``placement`` (rows and the place of each cell along them), ``routing`` (stubs, tracks, risers and crossings), ``ring`` (the pair's guard ring and the row taps), ``floorplan`` (the heights and the drawing) and ``estimate`` (route lengths and wiring capacitance without Magic).

The layout is 16.06 um by 68.26 um, 1112 um2 by signoff's bounding box, and its abstract is ``views/sar_comparator.lef``. Its extracted netlist holds 1570 resistors and 701 capacitors, against 2430 and 734 on the earlier layout. The table gives the wiring capacitance of the main nets in the netlist that signoff extracts, summed over every capacitor on the net, so a coupling capacitor counts on both of its nets. The figures of this layout come from the wiring study (``studies/wiring``, on the extraction of ``signoff run --only drc,lvs,pex`` on commit 3a41cf4), those of the earlier layout from the design notes of commit 3061c6d, and the device capacitance of the latch nodes from the study's operating point at the latch's metastable point, tt 27 C, 1.20 V on the schematic.

.. list-table:: Wiring capacitance, extracted
   :header-rows: 1

   * - net
     - earlier layout (fF)
     - this layout (fF)
     - devices on the net (fF)
   * - ``x``, ``y``
     - 17.9
     - 18.1
     - 31.3
   * - ``p``, ``q``
     - 24.7
     - 18.0
     - 61.1
   * - pair's common source
     - 18.4
     - 17.3
     -
   * - ``clk``
     - 28.8
     - 22.2
     -
   * - ``xb``, ``yb``
     - 17.8
     - 8.0
     -
   * - ``xbb``, ``ybb``
     - 13.8
     - 12.5
     -
   * - ``outp``, ``outn``
     - 18.4
     - 19.8
     -

No latch node carries more wiring than devices. Each net and its mirror image carry the same figure within 0.3 percent, and the two valid products within 2.7 percent. Most of the wiring is not length but the coupling between neighbours. Metal3 and metal4 are 0.845 um thick, and the kit gives 106 aF per um between two metal3 tracks at their least spacing of 0.30 um, against 86 aF per um from a lone track to the substrate. So a track between two neighbours carries about 2.5 times the capacitance of a lone one. The estimate splits the wiring of each net by its parts, and on the earlier layout 59 to 74 percent of each signal net's wiring was sidewall coupling on one layer, in the tracks, the risers and the transistors' own metal1 strips. Spreading the tracks and taking the stubs off the strips cut that part, and moving the first inverters to the rows of the chain cut ``xb`` and ``yb`` to less than half. The metal4 risers, which run side by side over most of the block, are now the largest part of ``x``, ``xbb`` and the outputs.

The area row's 400 um2 is not met, and the block grew from 987 um2, because the first inverters' rows are now apart from the latch's. The rows are as tall as their tracks, the input pair's array sets the width, and the trials below that folded the devices or packed the p cells closer gave larger layouts, because the rows then needed more tracks or more of them.

Route lengths without Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m snelatch.layout.estimate NETLIST`` prints each net's route length on each metal, its vias and its wiring capacitance for the sizes in a netlist without Magic. On the built block's netlist it took 1.3 s of wall time and 2.0 s of user CPU (``time python3 -m snelatch.layout.estimate build/netlist/sar_comparator.spice`` on the work tree of commit 929ee4b), because the floorplan draws five widths and keeps the best. It draws the same layout as ``make layout``, with each transistor's shape taken from ``snelatch/layout/shapes.json`` in place of Magic's drawing. That table is generated by ``python3 -m snelatch.layout.shapes`` from Magic's SKY130 device generator, and a test holds its shapes equal to Magic's, box by box, at 25 sizes outside its references and at every cell of the built block. The capacitance takes the kit's own area, perimeter, sidewall and overlap figures from Magic's technology file, couples each edge of a wire to the nearest wire beside it on the same layer, and adds the crossings of one metal over another. The sizer can use the lengths with the kit's capacitance per um of each layer, ``Coefficients.per_um``, or the estimate's capacitance directly. *Second computation of tau and energy*, section *Wiring capacitance*, compares it with the extraction net by net.

Trials towards a compact floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives what each change did to the extracted layout. Each trial was drawn on a copy of the work tree, checked in DRC and LVS and extracted with ``signoff run --only drc,lvs,pex``, and the ``decision`` deck of the signoff run folder was run by hand on its extraction at tt 27 C, 1.20 V and ss -40 C, 1.14 V with one ngspice thread. None of the copies was kept. The by-hand runs use their own ``.spiceinit``, and on the layout before the landed one they gave 2449 ps at ss -40 C where the signoff run gave no value for the -1 mV phase, so the by-hand figures compare among themselves only. On the landed layout they agree within 3 ps.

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
   * - the same, with only the cells of ``p``, ``q`` and the common source next to the pair, and the other cells of the latch nodes and the first inverters in the rows after them (landed)
     - 1112
     - 18.1
     - 18.0
     - 8.0
     - 19.8
     - 1432
     - 1818

The second trial shows why the mirror must hold in every part of a net. Its crossings inside the rows left ``clk`` 0.91 fF from ``x`` and 0.81 fF from ``y``, and that 0.1 fF moved the trip point to 1.40 mV, so the +1 mV input decided the wrong way. The landed layout keeps every crossing in its own band, where the legs of a net and its image run mirrored, and its trip point lies within 0.08 mV of zero at all 33 points.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the ``decision`` bench on the schematic and on the extracted netlist at the two points of the layout's targets. All four runs are ``signoff sim signoff/sar_comparator.toml decision --corner C --at vdd=V -j 1``, with ``--schematic`` for the schematic, the extracted ones on the work tree of commit 3a41cf4 and the schematic ones on that of commit 78c220a, whose schematic is the same.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 27 C, 1.20 V, schematic
     - tt 27 C, 1.20 V, extracted
     - ss -40 C, 1.14 V, schematic
     - ss -40 C, 1.14 V, extracted
   * - ``delay_ps``
     - 815.8
     - 1431.5
     - 1055.9
     - 1820.6
   * - ``tau_ps``
     - 66.0
     - 222.3
     - 251.1
     - 730.1
   * - ``residue_mv``
     - 0.001
     - 1.43
     - 0.018
     - 0.70
   * - ``wrong_decisions`` at 640 MHz
     - 0
     - 0
     - 0
     - 0

The extracted delay is 1.75 times the schematic's at tt 27 C and 1.72 times at ss -40 C, against the target of 1.25 times, and on the earlier layout it was 2.05 times at tt 27 C with no value at ss -40 C. Tau grew, because ``x`` and ``y`` now reach the first inverters in the rows above the latch, but against the trial before the landed one the delay fell at every point where both give a value, three points that gave none now give one, and no decision of the 640 MHz sequence is wrong at any of the 33 points (*Decision bench*, *Results on the built block*). To see which nets cause the miss, we ran the deck by hand on the landed extraction with the capacitors of one group of nets removed at a time.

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

At tt 27 C the chain's nets cause most of the miss, the latch's a third of it. At ss -40 C no group alone moves the delay by more than 25 ps, and removing the chain's capacitors even lengthens it by 44 ps, so there the wiring acts through the way the stages overlap rather than through any one net, and only all of it together is worth 575 ps. The chain's gates are 1 to 6 um wide and drive 8 to 20 fF of wiring each, about their own load again, and the chain's nets run through most rows, because the valid flag's products tie ``xb``, ``ybb``, ``outp`` and ``clk`` together. Without any wiring the block is 1.11 times its schematic at tt 27 C and 1.18 times at ss -40 C, so if the delay grows in proportion to the wiring, a layout that meets the target may carry about a fifth of today's wiring at tt 27 C and about a tenth at ss -40 C. The compact floorplan that the target needs places the chain next to the latch in signal order with short local wiring rather than long tracks and risers, which this router does not do. ``snelatch:compact_layout`` on ``signoff/pending`` keeps the miss.

The first cut's layout taught us why the mirror matters. A first drawing ran ``q`` beside the internal clock and a claim, 1.6 fF to each that ``p`` did not see, and the ``decision`` bench put its trip point at -19.6 mV at tt 27 C and 1.20 V.

Run cost
~~~~~~~~

One ``decision`` run on the extracted netlist took 27.7 s of user CPU at tt 27 C, 1.20 V and 43.9 s at ss -40 C, 1.14 V (``/usr/bin/time signoff sim signoff/sar_comparator.toml decision --corner C --at vdd=V -j 1``, the two runs side by side on the work tree of commit 3a41cf4). A second pair, run side by side with the same two points of the layout before it, gave 35.0 and 44.9 s against 32.3 and 48.7 s, so the machine ran about a quarter slower than in the first pair, and the ss -40 C run stays over the 40 s budget in both. ``snelatch:decision_run_cost`` on ``signoff/pending`` keeps it. The whole ``signoff run signoff/sar_comparator.toml -j 6`` of that tree took 1343 s of user CPU and 5 minutes 30 s of wall time.
