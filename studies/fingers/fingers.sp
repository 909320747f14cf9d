* drive of a pfet_01v8 written with nf against one-finger devices with a multiplier
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.2
vg g 0 0

* same total width, two ways
xfingers a g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3
xmultiplier b g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=3
xsingle c g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1
xwide d g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3
va a 0 0.6
vb b 0 0.6
vc c 0 0.6
vd d 0 0.6

.control
set num_threads=1
op
echo "fingers_ua = $&i(va)"
echo "multiplier_ua = $&i(vb)"
echo "single_ua = $&i(vc)"
echo "wide_ua = $&i(vd)"
.endc
.end
