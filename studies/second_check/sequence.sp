Energy of sar_comparator in the decision bench's 640 MHz sequence, one supply a block

* check.py writes models.spice, comparator.spice and metered.spice into the run folder.
* metered.spice is sar_comparator with the vdd pin of each block brought out on its own.
.include models.spice
.include comparator.spice
.include metered.spice
.temp 27
.option seed=1
.option klu pivrel=0.1

.param vdd=1.2 phase=781.25p edge=20p first=100p

* the bench's 640 MHz sequence
* 1 mV decisions after full-scale ones of the opposite sign, then 1 uV after either sign. The timeline,
* the solver's pivot threshold, the input resistors, the step limit and the stop time are the bench's,
* and check.py holds the replay to its energy figures.
.param v1={-vdd} v2=1m v3={vdd} v4=-1m v5={-vdd} v6=1u v7={vdd} v8=1u

* supplies
vlatch_supply supply_latch 0 {vdd}
vbuffers_supply supply_buffers 0 {vdd}
voutputs_supply supply_outputs 0 {vdd}
vflag_supply supply_flag 0 {vdd}
vground vss 0 0

* clock, high to evaluate, through the SAR driver's 500 ohm
vclock source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {phase-edge} {2*phase})
rclock source clk 500

* inputs about the 0.6 V common mode
* Each input steps in the middle of the reset phase before its evaluate phase.
vpattern difference 0 pwl(0 {v1}
+ {first+1.5*phase-edge/2} {v1} {first+1.5*phase+edge/2} {v2}
+ {first+3.5*phase-edge/2} {v2} {first+3.5*phase+edge/2} {v3}
+ {first+5.5*phase-edge/2} {v3} {first+5.5*phase+edge/2} {v4}
+ {first+7.5*phase-edge/2} {v4} {first+7.5*phase+edge/2} {v5}
+ {first+9.5*phase-edge/2} {v5} {first+9.5*phase+edge/2} {v6}
+ {first+11.5*phase-edge/2} {v6} {first+11.5*phase+edge/2} {v7}
+ {first+13.5*phase-edge/2} {v7} {first+13.5*phase+edge/2} {v8})
vcommon common 0 0.6
esourcep sourcep common difference 0 0.5
esourcen sourcen common difference 0 -0.5
rinp sourcep inp 1
rinn sourcen inn 1

xdut clk inp inn outp outn valid supply_latch supply_buffers supply_outputs supply_flag vss
+ sar_comparator_metered
cloadp outp 0 10f
cloadn outn 0 10f
.nodeset v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 12.7n 0 10p
wrdata sequence.txt v(source) i(vclock) i(vlatch_supply) i(vbuffers_supply) i(voutputs_supply)
+ i(vflag_supply) v(difference) v(clk) v(xdut.x) v(xdut.y) v(xdut.xlatch.p) v(xdut.xlatch.q)
+ v(xdut.xlatch.common) v(xdut.xb) v(xdut.yb) v(xdut.xbb) v(xdut.ybb) v(outp) v(outn)
+ v(xdut.xflag.productp) v(xdut.xflag.productn) v(xdut.xflag.productp_stack1)
+ v(xdut.xflag.productp_stack2) v(xdut.xflag.productp_stack3) v(xdut.xflag.productn_stack1)
+ v(xdut.xflag.productn_stack2) v(xdut.xflag.productn_stack3) v(xdut.xflag.valid_stack) v(valid)
.endc

.end
