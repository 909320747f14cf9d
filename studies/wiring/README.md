# Wiring capacitance against the extraction

## The design

The layout generator draws `sar_comparator` with Magic, and sign-off extracts the drawn block with parasitics `rc`. The layout estimate gives each net's wiring capacitance without Magic, from the same layout built out of the committed shape table. This study checks that estimate against Magic's extraction, net by net. It also sets the extracted wiring of the latch nodes against the capacitance of their devices, to show how much the layout adds to the nodes that set tau.

## What is compared

| figure | source |
|---|---|
| estimate | the layout estimate's wiring capacitance of the net, from the schematic netlist |
| extracted | the sum of every capacitor in the extracted netlist with a node on the net |
| resistors | the resistors in the extracted netlist with a node on the net |
| devices | the net's diagonal entry in the capacitance matrix of all devices at the latch's metastable point, at tt, 27 C and 1.20 V on the schematic |

A coupling capacitor counts on both of its nets, as it does in the estimate. Note that the estimate counts metal1 to metal4 only, while the extraction counts every conductor that Magic extracts, the poly and local interconnect of the transistor cells among them.

A node of the extracted netlist belongs to the net named before its `__`, so `x__label0xt7` is on `x`. Magic writes a net below an instance as the instance's name, an underscore and the net, so `xlatch_q` is `latch.q` and `xflag_productn_stack2` is `flag.productn_stack2`. The top cell's own nets `x`, `xb` and `xbb` start with x too, so only the instance names of the schematic's top cell are taken off.

The device capacitance comes from the operating points and the capacitance matrix of the second check, described in *Second computation of tau and energy*, section *Tau*. We run only its operating point deck, with the schematic that the study is given written over the check's default one.

## Running the study

```sh
python3 studies/wiring/run.py EXTRACTED_NETLIST OUTPUT_FOLDER [--schematic SCHEMATIC]
```

The extracted netlist is the one that a sign-off run writes to `build/signoff/sar_comparator/netlists/sar_comparator.spice`. The schematic defaults to `build/netlist/sar_comparator.spice`, which `make netlist` builds, and `PDK_ROOT` must point at the kit for its models and Magic's capacitances. The script runs ngspice once, with one thread, in `OUTPUT_FOLDER/operating_points`, which takes about 10 s. It then writes `OUTPUT_FOLDER/results.md`, whose first line names the extracted netlist it read.

The script stops with an error if a netlist is missing, if the extracted netlist has no `.subckt`, if a resistor or capacitor line does not read as name, two nodes and a number, or if an extracted net maps to no net of the schematic. It also stops if a signal net is missing from either the estimate or the extraction, or if ngspice fails or does not reach the three points that the second check asks for. A missing figure never shows as zero.

## Results

`results.md` beside this page holds the tables of the last run, and its first line names the extracted netlist that was read. Run the script again rather than editing it. The tests in `tests/test_wiring.py` cover the reading of the extracted netlist and the arithmetic of the tables on a small hand-written netlist, and do not run ngspice or Magic.

Only one layout was extracted, and the devices were taken at one point on the schematic. Other corners and supplies were not compared.
