* sar_comparator first cut, 640 MHz decisions at {process} {temp} C and {vdd} V
.lib "{library}" {process}
.include "{netlist}"
.temp {temp}
.option seed=1

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench bench 0 {vdd}

* clock through the bench's own two inverters, on a supply of their own
vclock source 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {clock_width} {period})
xbench_first_n early source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbench_first_p early source bench bench sky130_fd_pr__pfet_01v8 w=2 l=0.15
xbench_last_n clk early 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xbench_last_p clk early bench bench sky130_fd_pr__pfet_01v8 w=8 l=0.15

* ideal inputs about the 0.6 V common mode
vinp inp 0 pwl({positive})
vinn inn 0 pwl({negative})

xdut clk inp inn outp outn valid vdd vss sar_comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {step} {stop} 0 {step}
wrdata waves.txt v(clk) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y) v(xdut.xlatch.p) v(xdut.xlatch.q) i(vsupply) v(xdut.clki) v(xdut.xlatch.common) v(xdut.claimp) v(xdut.claimn) v(xdut.xclock.clkb)
quit
.endc
.end
