* sar_comparator decision bench
.include "$ROOT/build/netlist/sar_comparator.phases.spice"
* solver
* KLU takes a pivot only if it is at least a tenth of the largest in its column. With its default of
* a thousandth, the round-off that the extracted netlist's 0.1 ohm wires, megaohm substrate paths and
* floating nodes left in the factors stopped some runs at their first time steps with "timestep too
* small" (tt -40 C). A tenth gave the same figures as ngspice's own Sparse solver at tt 27 C, 1.20 V.
* No shunt goes on the nodes, because the 1e10 ohm one that was tried against those failures moved
* the trip point by 13 uV and kickback by 8 percent there.
.option klu pivrel=0.1

* timeline
* Cycle k evaluates from the source's 50 percent crossing mk for ek, then resets for one phase.
* The pattern input vk of cycle k is a differential voltage. The defaults are the single
* stretched cycle of the trip-point search and the tau steps.
.param phase=781.25p edge=20p m1=100p rin=1 common=0.6
.param e1=10n e2=781.25p e3=781.25p e4=781.25p e5=781.25p e6=781.25p e7=781.25p e8=781.25p
.param v1=0 v2=0 v3=0 v4=0 v5=0 v6=0 v7=0 v8=0
.param m2={m1+e1+phase} m3={m2+e2+phase} m4={m3+e3+phase} m5={m4+e4+phase}
.param m6={m5+e5+phase} m7={m6+e6+phase} m8={m7+e7+phase} m9={m8+e8+phase}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock source, through the SAR driver's 500 ohm
vclock source 0 pwl(0 {(1-evaluate_high)*vdd}
+ {m1-edge/2} {(1-evaluate_high)*vdd} {m1+edge/2} {evaluate_high*vdd} {m1+e1-edge/2} {evaluate_high*vdd} {m1+e1+edge/2} {(1-evaluate_high)*vdd}
+ {m2-edge/2} {(1-evaluate_high)*vdd} {m2+edge/2} {evaluate_high*vdd} {m2+e2-edge/2} {evaluate_high*vdd} {m2+e2+edge/2} {(1-evaluate_high)*vdd}
+ {m3-edge/2} {(1-evaluate_high)*vdd} {m3+edge/2} {evaluate_high*vdd} {m3+e3-edge/2} {evaluate_high*vdd} {m3+e3+edge/2} {(1-evaluate_high)*vdd}
+ {m4-edge/2} {(1-evaluate_high)*vdd} {m4+edge/2} {evaluate_high*vdd} {m4+e4-edge/2} {evaluate_high*vdd} {m4+e4+edge/2} {(1-evaluate_high)*vdd}
+ {m5-edge/2} {(1-evaluate_high)*vdd} {m5+edge/2} {evaluate_high*vdd} {m5+e5-edge/2} {evaluate_high*vdd} {m5+e5+edge/2} {(1-evaluate_high)*vdd}
+ {m6-edge/2} {(1-evaluate_high)*vdd} {m6+edge/2} {evaluate_high*vdd} {m6+e6-edge/2} {evaluate_high*vdd} {m6+e6+edge/2} {(1-evaluate_high)*vdd}
+ {m7-edge/2} {(1-evaluate_high)*vdd} {m7+edge/2} {evaluate_high*vdd} {m7+e7-edge/2} {evaluate_high*vdd} {m7+e7+edge/2} {(1-evaluate_high)*vdd}
+ {m8-edge/2} {(1-evaluate_high)*vdd} {m8+edge/2} {evaluate_high*vdd} {m8+e8-edge/2} {evaluate_high*vdd} {m8+e8+edge/2} {(1-evaluate_high)*vdd}
+ {m9-edge/2} {(1-evaluate_high)*vdd} {m9+edge/2} {evaluate_high*vdd})
rclock source clk 500

* inputs about the common mode, 0.6 V unless the run sets common
* The pattern steps in the middle of each reset phase, and btrim adds the search's own input.
vpattern pattern 0 pwl(0 {v1}
+ {m2-phase/2-edge/2} {v1} {m2-phase/2+edge/2} {v2}
+ {m3-phase/2-edge/2} {v2} {m3-phase/2+edge/2} {v3}
+ {m4-phase/2-edge/2} {v3} {m4-phase/2+edge/2} {v4}
+ {m5-phase/2-edge/2} {v4} {m5-phase/2+edge/2} {v5}
+ {m6-phase/2-edge/2} {v5} {m6-phase/2+edge/2} {v6}
+ {m7-phase/2-edge/2} {v6} {m7-phase/2+edge/2} {v7}
+ {m8-phase/2-edge/2} {v7} {m8-phase/2+edge/2} {v8})
* btrim is 0 V in the operating point and ramps to vlevel over 20 ps halfway through the first
* reset, so every search and tau run starts from the same operating point whatever its input. With
* the input in the operating point, the long_tail layout at fs -40 C failed gmin and source stepping
* at one level, and ngspice then ran on for many minutes.
vlevel level 0 dc 0
btrim difference pattern v=v(level)*min(max((time-{m1/2})/{edge},0),1)
vcommon common 0 {common}
esourcep sourcep common difference 0 0.5
esourcen sourcen common difference 0 -0.5
* The inputs see 1 ohm outside the kickback run. Against the pin's 100 fF a milliohm made a pole so
* fast that ngspice's time step collapsed at the start of some runs. Scaled from the kickback run,
* 1 ohm keeps the pins within about 0.3 mV of their sources at the clock edges, a tenth of it differential.
rinp sourcep inp {rin}
rinn sourcen inn {rin}

xdut clk inp inn outp outn valid vdd vss sar_comparator
cloadp outp 0 10f
cloadn outn 0 10f

* The SR stage would otherwise start from its balanced operating point and resolve at a random moment.
* A nodeset rather than .ic, because releasing an .ic at the start collapsed the time step at some points.
.nodeset v(outp)=0 v(outn)={vdd}

* stop conditions, as fractions of the supply
* split is how far apart the latch nodes are. done is the smaller of valid and the output
* difference, and armed is done from the second cycle on.
bsplit split 0 v=abs(v(xdut.x)-v(xdut.y))/v(vdd)
bdone done 0 v=min(v(valid),abs(v(outp)-v(outn)))/v(vdd)
barmed armed 0 v=v(done)*u(time-{m2})

.control
set num_threads=1
* Every run takes steps of at most 10 ps. On the schematic at tt that kept tau and energy within
* 0.3 percent of 2 ps steps and the clock's part of the energy within 4 percent. The search and the
* tau steps must also share their step limit, because on the extracted netlist at tt 27 C, 1.20 V
* 20 ps steps put the trip point 72 uV away from where 10 ps steps put it.
set wr_singlescale
set wr_vecnames
option numdgt=9

* Values that must outlive a run are carried as variables, because destroy takes the run's vectors with it
op
let full = v(vdd)
set full = "$&full"
destroy all

* trip point
* Each search run stops once the latch nodes are half a supply apart, and prints its input, the
* side taken (y - x, positive for outp) and when it stopped. The ends start at 1 mV and widen
* eightfold until they decide apart, and bisection then halves the bracket to 1 uV. Nearer the trip
* point ngspice does not decide repeatably, because the decision then turns on the time steps.
* A run that does not resolve within its 10 ns ends the search at once, since it already leaves the
* point without a trip point. The tau steps then still run about that run's input for the valid figures.
stop when v(split) > 0.5
let width = 1m
let tries = 0
let low = 0
let high = 0
let bracketed = 0
while tries < 4
  let level = -width
  alter vlevel dc = level
  tran 1p 10.2n 0 10p
  let last = length(time) - 1
  let found = v(xdut.y)[last] - v(xdut.x)[last]
  let ended = time[last]
  set side = "$&found"
  set ended = "$&ended"
  destroy all
  let lowside = $side
  echo search $&level $side $ended
  if abs(lowside) < $full / 2
    let low = level
    let high = level
    break
  end
  let level = width
  alter vlevel dc = level
  tran 1p 10.2n 0 10p
  let last = length(time) - 1
  let found = v(xdut.y)[last] - v(xdut.x)[last]
  let ended = time[last]
  set side = "$&found"
  set ended = "$&ended"
  destroy all
  let highside = $side
  echo search $&level $side $ended
  if abs(highside) < $full / 2
    let low = level
    let high = level
    break
  end
  if lowside < 0
    if highside > 0
      let low = -width
      let high = width
      let bracketed = 1
      break
    end
  end
  let width = 8 * width
  let tries = tries + 1
end
if bracketed
  while high - low > 1u
    let level = (low + high) / 2
    alter vlevel dc = level
    tran 1p 10.2n 0 10p
    let last = length(time) - 1
    let found = v(xdut.y)[last] - v(xdut.x)[last]
    let ended = time[last]
    set side = "$&found"
    set ended = "$&ended"
    destroy all
    let side = $side
    echo search $&level $side $ended
    if abs(side) < $full / 2
      let low = level
      let high = level
      break
    end
    if side > 0
      let high = level
    else
      let low = level
    end
  end
end
let trip = (low + high) / 2
echo trip $&trip

* tau steps
* Four steps a side, each a decade from the next. The smallest is 10 uV, because within about 2 uV
* of the trip point the decision turns on the simulator's numerics. The earlier 1 uV step's delay
* jittered by up to 70 ps, and it decided differently when the runs came in another order.
* Each run stops once valid and the output difference have both passed 90 percent of the supply.
delete all
stop when v(done) > 0.9
let index = 0
foreach step 10m 1m 100u 10u
  let index = index + 1
  let level = trip + $step
  alter vlevel dc = level
  tran 1p 10.2n 0 10p
  wrdata tau_plus_$&index v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
  destroy all
  let level = trip - $step
  alter vlevel dc = level
  tran 1p 10.2n 0 10p
  wrdata tau_minus_$&index v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
  destroy all
end

* 1 mV decisions after a full-scale one of the opposite sign
* Full scale is one supply, differential. The 1 mV phase is stretched, and the run stops once
* valid and the outputs have decided in it. The stop is set after each reset, because reset
* clears it.
delete all
alterparam e1=781.25p
alterparam e2=10n
alterparam v1=-$full
alterparam v2=1m
reset
stop when v(armed) > 0.9
tran 1p 12n 0 10p
wrdata history_plus v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
destroy all
alterparam v1=$full
alterparam v2=-1m
reset
delete all
stop when v(armed) > 0.9
tran 1p 12n 0 10p
wrdata history_minus v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
destroy all

* 1 mV decisions after a decision of the same sign
* Full scale, then 10 mV, each of either sign, before a 1 mV input of that sign. The history runs
* above put every 1 mV input after a decision of the opposite sign, where a residue of that decision
* helps, so only these runs show what the reset leaves behind.
delete all
let index = 0
foreach first $full -$full 10m -10m
  let index = index + 1
  let second = 1m * $first / abs($first)
  alterparam v1=$first
  alterparam v2=$&second
  reset
  delete all
  stop when v(armed) > 0.9
  tran 1p 12n 0 10p
  wrdata same_$&index v(source) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
  destroy all
end

* the SAR's 640 MHz sequence
* 1 mV decisions after full-scale ones, then 1 uV after either sign, and the edge that ends the last
delete all
alterparam e2=781.25p
alterparam v1=-$full
alterparam v2=1m
alterparam v3=$full
alterparam v4=-1m
alterparam v5=-$full
alterparam v6=1u
alterparam v7=$full
alterparam v8=1u
reset
tran 1p 12.7n 0 10p
wrdata sequence v(source) i(vclock) i(vsupply) v(difference) v(outp) v(outn) v(valid) v(xdut.x) v(xdut.y)
destroy all

* kickback through 500 ohm, with alternating 1 mV inputs
alterparam rin=500
alterparam v1=1m
alterparam v2=-1m
alterparam v3=1m
alterparam v4=-1m
alterparam v5=0
alterparam v6=0
alterparam v7=0
alterparam v8=0
reset
tran 1p 6.4n 0 10p
wrdata kickback v(source) v(difference) v(sourcep) v(sourcen) v(inp) v(inn) v(outp) v(outn)
.endc
