en deglitch filter, shortest low pulse that acts and longest that is ignored
.include ../../cir/deglitch.sp
.include ../../cir/clockgen.sp

.param vdd=1.8 width=100n ramp=1n
.csparam vdd={vdd}

* SOURCES
* en is high from the start, falls at 100 ns and rises again after width.
vvin vin 0 {vdd}
vload vinl 0 {vdd}
ven ens 0 pwl(0 {vdd} 100n {vdd} {100n+ramp} 0 {100n+width} 0 {100n+width+ramp} {vdd})
ren ens en 1k

* FILTER AND ITS LOAD
* The clock generator is the load on enf; the sequencer's input bridge adds none.
xdg vin 0 en enf deglitch
vvh vh 0 {2*vdd}
xload vinl 0 vh 0 enf 0 pl nl pr nr sell sellb selr selrb clkg clockgen
cwenf enf 0 30f    $ estimated wire load

.control
set num_threads=1
save v(en) v(enf) v(xdg.x) v(xdg.s) i(vvin)
let half = 0.5*const.vdd
set level = "$&half"

* EDGE DELAYS AND THRESHOLDS
* A 1 us low pulse with 1 ns edges, then slow edges for the Schmitt thresholds at the RC node.
alterparam width = 1u
reset
tran 0.1n 1.5u
meas tran tfall when v(enf)=$level fall=1
meas tran trise when v(enf)=$level rise=1
let fall_delay_ns = (tfall - 100.5n)*1e9
let rise_delay_ns = (trise - 1100.5n)*1e9
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"

alterparam width = 5.2u
alterparam ramp = 5u
reset
tran 5n 10.4u
meas tran xhigh find v(xdg.x) when v(xdg.s)=$level fall=1
meas tran xlow find v(xdg.x) when v(xdg.s)=$level rise=1
let upper_pct = 100*xhigh/const.vdd
let lower_pct = 100*xlow/const.vdd
let hysteresis_mv = (xhigh - xlow)*1e3
echo "upper_pct = $&upper_pct"
echo "lower_pct = $&lower_pct"
echo "hysteresis_mv = $&hysteresis_mv"
alterparam ramp = 1n

* POWER-DOWN CURRENT
* en held low for 4 us, the filter's own supply averaged over the last microsecond once the
* capacitor has charged
alterparam width = 5u
reset
tran 1n 4.1u
meas tran idown avg i(vvin) from=3.1u to=4.1u
let iq_na = -idown*1e9
echo "iq_na = $&iq_na"

* PULSE WIDTH SEARCH
* A run acts when enf falls below half the supply. A 10 ns pulse must be ignored and a 400 ns
* pulse must act, or the search has no answer and prints no figure. Then 8 halvings.
set ignored = 10e-9
set acts = 400e-9
set bracket = 1
alterparam width = $ignored
reset
tran 0.1n 410n
meas tran enf_min min v(enf)
if enf_min < $level
  set bracket = 0
end
alterparam width = $acts
reset
tran 0.1n 800n
meas tran enf_min min v(enf)
if enf_min > $level
  set bracket = 0
end
if $bracket = 0
  echo "Error: the 10 ns pulse acted or the 400 ns pulse was ignored"
else
  repeat 8
    let middle = ($ignored + $acts)/2
    set width = "$&middle"
    alterparam width = $width
    reset
    let stop = $width + 400e-9
    tran 0.1n $&stop
    meas tran enf_min min v(enf)
    if enf_min < $level
      set acts = $width
    else
      set ignored = $width
    end
  end
  let ignored_ns = $ignored*1e9
  let acts_ns = $acts*1e9
  echo "ignored_ns = $&ignored_ns"
  echo "acts_ns = $&acts_ns"

* SHORTEST OUTPUT PULSE
* At the shortest pulse that acts, the hysteresis must still take enf below 10% of VIN for a
* while. A runt that stops short of that level fails the measure.
  alterparam width = $acts
  reset
  let stop = $acts + 400e-9
  tran 0.1n $&stop
  let tenth = 0.1*const.vdd
  meas tran out_fall when v(enf)=$&tenth fall=1
  meas tran out_rise when v(enf)=$&tenth rise=1
  let shortest_low_ns = (out_rise - out_fall)*1e9
  echo "shortest_low_ns = $&shortest_low_ns"
end
.endc

.end
