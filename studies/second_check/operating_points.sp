Operating points of sar_comparator for the second computation of tau and energy

* check.py writes models.spice and comparator.spice into the run folder
.include models.spice
.include comparator.spice
.temp 27
.option seed=1

vsupply vdd 0 1.2
vground vss 0 0
vclock clk 0 1.2
vinp inp 0 0.6
vinn inn 0 0.6
xdut clk inp inn outp outn valid vdd vss sar_comparator

* tie and holds
* Left to itself the operating point of the built block settles with the latch decided, so a source
* ties x to y for the metastable point and drives their difference in the AC analysis. It sets y a
* supply above x for the decided point. Each hold is a resistor from a node below the instance to its
* level, open at 1e15 ohm until a point closes it. In reset the common source is held at 0.78 V,
* where the bench's reset phases leave it before a 1 mV decision. A plain operating point lets it
* float higher and empties more of the pair's channel. check.py holds this level to the replay's.
vtie xdut.x xdut.y dc 0 ac 0
rholdx xdut.x 0 1e15
rholdcommon xdut.xlatch.common held 1e15
vheld held 0 0.78

* The output keeper holds a decision, as it does between cycles, instead of settling at its balanced point
.nodeset v(outp)=0 v(outn)=1.2

.control
set num_threads=1

* every transistor of the netlist, which check.py holds to the netlist's own list
set devices = ( xlatch.xtail.msky130_fd_pr__nfet_01v8_lvt
+ xlatch.xinput_p.msky130_fd_pr__nfet_03v3_nvt xlatch.xinput_n.msky130_fd_pr__nfet_03v3_nvt
+ xlatch.xcross_np.msky130_fd_pr__nfet_01v8_lvt xlatch.xcross_nn.msky130_fd_pr__nfet_01v8_lvt
+ xlatch.xcross_pp.msky130_fd_pr__pfet_01v8_lvt xlatch.xcross_pn.msky130_fd_pr__pfet_01v8_lvt
+ xlatch.xreset_p.msky130_fd_pr__pfet_01v8_lvt xlatch.xreset_q.msky130_fd_pr__pfet_01v8_lvt
+ xlatch.xreset_x.msky130_fd_pr__pfet_01v8_lvt xlatch.xreset_y.msky130_fd_pr__pfet_01v8_lvt
+ xlatch.xequal_xy.msky130_fd_pr__pfet_01v8_lvt xlatch.xequal_pq.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xbuffer_x_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xbuffer_x_p.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xbuffer_y_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xbuffer_y_p.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xsecond_x_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xsecond_x_p.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xsecond_y_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xsecond_y_p.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xsecond_x_clock_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xsecond_x_reset_p.msky130_fd_pr__pfet_01v8_lvt
+ xbuffers.xsecond_y_clock_n.msky130_fd_pr__nfet_01v8_lvt xbuffers.xsecond_y_reset_p.msky130_fd_pr__pfet_01v8_lvt
+ xoutputs.xoutp_drive_p.msky130_fd_pr__pfet_01v8_lvt xoutputs.xoutp_drive_n.msky130_fd_pr__nfet_01v8_lvt
+ xoutputs.xoutp_keep_p.msky130_fd_pr__pfet_01v8_lvt xoutputs.xoutp_keep_n.msky130_fd_pr__nfet_01v8_lvt
+ xoutputs.xoutn_drive_p.msky130_fd_pr__pfet_01v8_lvt xoutputs.xoutn_drive_n.msky130_fd_pr__nfet_01v8_lvt
+ xoutputs.xoutn_keep_p.msky130_fd_pr__pfet_01v8_lvt xoutputs.xoutn_keep_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xproductp_clock_n.msky130_fd_pr__nfet_01v8_lvt xflag.xproductp_claim_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xproductp_loser_n.msky130_fd_pr__nfet_01v8_lvt xflag.xproductp_own_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xproductp_claim_p.msky130_fd_pr__pfet_01v8_lvt xflag.xproductp_loser_p.msky130_fd_pr__pfet_01v8_lvt
+ xflag.xproductp_own_p.msky130_fd_pr__pfet_01v8_lvt xflag.xproductp_clock_p.msky130_fd_pr__pfet_01v8_lvt
+ xflag.xproductn_clock_n.msky130_fd_pr__nfet_01v8_lvt xflag.xproductn_claim_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xproductn_loser_n.msky130_fd_pr__nfet_01v8_lvt xflag.xproductn_own_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xproductn_claim_p.msky130_fd_pr__pfet_01v8_lvt xflag.xproductn_loser_p.msky130_fd_pr__pfet_01v8_lvt
+ xflag.xproductn_own_p.msky130_fd_pr__pfet_01v8_lvt xflag.xproductn_clock_p.msky130_fd_pr__pfet_01v8_lvt
+ xflag.xproductp_stack_p.msky130_fd_pr__pfet_01v8_lvt xflag.xproductn_stack_p.msky130_fd_pr__pfet_01v8_lvt
+ xflag.xvalid_p_n.msky130_fd_pr__nfet_01v8_lvt xflag.xvalid_n_n.msky130_fd_pr__nfet_01v8_lvt
+ xflag.xvalid_p_p.msky130_fd_pr__pfet_01v8_lvt xflag.xvalid_n_p.msky130_fd_pr__pfet_01v8_lvt )

* small-signal quantities, terminal capacitances and gate charge
set quantities = ( id gm gds gmbs qg cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb
+ cgdo cgso cgbo capbd capbs )

* evaluating with equal inputs, the latch at its metastable point
op
echo "point metastable"
print all
foreach device $devices
  foreach quantity $quantities
    let value = @m.xdut.{$device}[$quantity]
    echo "device $device $quantity $&value"
  end
end
destroy all

* admittance of one latch node to the differential ground at 1 GHz
* The tie drives x against y, and half its voltage falls on each node.
alter vtie acmag = 1
ac lin 1 1g 1g
let admittance = -2 * i(vtie) / (v(xdut.x) - v(xdut.y))
let capacitance = imag(admittance) / (2 * pi * real(frequency))
let conductance = real(admittance)
echo "differential $&capacitance $&conductance"
destroy all

* end of evaluation, decided with x low
alter vtie acmag = 0
alter vtie dc = -1.2
alter rholdx = 1
op
echo "point decided"
print all
foreach device $devices
  foreach quantity $quantities
    let value = @m.xdut.{$device}[$quantity]
    echo "device $device $quantity $&value"
  end
end
destroy all

* reset, the clock pin low
alter vtie dc = 0
alter rholdx = 1e15
alter rholdcommon = 1
alter vclock dc = 0
op
echo "point reset"
print all
foreach device $devices
  foreach quantity $quantities
    let value = @m.xdut.{$device}[$quantity]
    echo "device $device $quantity $&value"
  end
end
.endc

.end
