* sar_comparator offset staircase
.include "$ROOT/build/netlist/sar_comparator.phases.spice"
.option klu

* timeline
* Cycle k evaluates from first + (k - 1) period and takes the k-th level of the staircase.
* The phases are stretched to 1.5 ns, so every reset finishes before the next decision.
.param phase=1.5n edge=20p first=100p period={2*phase}
.param lowest=-24m size=1m levels=49
.param stop={first+(levels-1)*period+1.5*phase}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock source, through the SAR driver's 500 ohm
vclock source 0 pulse({(1-evaluate_high)*vdd} {evaluate_high*vdd} {first-edge/2} {edge} {edge} {phase-edge} {period})
rclock source clk 500

* staircase about the 0.6 V common mode
* count is the number of reset midpoints passed, so each level changes in the middle of a reset
* phase, and the step is ramped over the clock's edge time. Every brace below sits in parentheses,
* because ngspice pastes a B source's brace expressions in as text: without them the first level
* came out 1 mV high.
bcount count 0 v=(time-({first+1.5*phase}))/({period})
bstair difference 0 v=({lowest})+({size})*min(({levels-1}),max(0,floor(v(count)+0.5)+min(1,max(0,(v(count)-floor(v(count)+0.5))*({period/edge})+0.5))))
vcommon common 0 0.6
esourcep sourcep common difference 0 0.5
esourcen sourcen common difference 0 -0.5
rinp sourcep inp 1
rinn sourcen inn 1

xdut clk inp inn outp outn valid vdd vss sar_comparator
cloadp outp 0 10f
cloadn outn 0 10f

.nodeset v(outp)=0 v(outn)={vdd}

.tran 1p {stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata staircase v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
.endc
