Valid flag of sar_comparator while the latch stays metastable after a positive decision

* run.py writes models.spice, comparator.spice and settings.spice into the run folder.
* settings.spice gives the length of the reset phase before the measured evaluate
* phase (reset), the length of that phase (evaluate) and its differential input (second).
.include models.spice
.include comparator.spice
.include settings.spice
.temp 27
.option seed=1

.param supply=1.2 common=0.6 first=0.6 phase=781.25p edge=20p
.param rise1=phase fall1=2*phase rise2=fall1+reset fall2=rise2+evaluate stop=fall2+100p
.param switch=fall1+reset/2

* Clock pin, low for reset first, then a first evaluate phase of 781.25 ps as at 640 MHz
vsupply vdd 0 {supply}
vground vss 0 0
vclock clk 0 pwl(0 0 {rise1-edge/2} 0 {rise1+edge/2} {supply} {fall1-edge/2} {supply} {fall1+edge/2} 0
+ {rise2-edge/2} 0 {rise2+edge/2} {supply} {fall2-edge/2} {supply} {fall2+edge/2} 0)

* Full-scale positive input in the first evaluate phase, the second input from the
* middle of the reset phase on
vinp inp 0 pwl(0 {common+first/2} {switch-25p} {common+first/2} {switch+25p} {common+second/2})
vinn inn 0 pwl(0 {common-first/2} {switch-25p} {common-first/2} {switch+25p} {common-second/2})

xcomparator clk inp inn outp outn valid vdd vss sar_comparator
cloadp outp 0 10f
cloadn outn 0 10f

.tran 1p {stop}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata waveforms.txt v(clk) v(xcomparator.x) v(xcomparator.y) v(xcomparator.claimp) v(xcomparator.claimn) v(outp) v(outn) v(valid)
quit
.endc

.end
