divider ratio, trim steps, power-good taps and feed-forward
.include ../../cir/divider.sp
.include ../../cir/bias.sp
.include ../../cir/pgood.sp

.param vdd=1.8 vref=1.2 b0=0 b1=0 b2=0 b3=1
.csparam vref={vref}

* SOURCES
vin vin 0 {vdd}
vrs vrefs 0 {vref}
rref vrefs vref 2k
vo vout 0 dc 3.0 ac 1
ven ens 0 {vdd}
ren ens en 1k
vt0 t0s 0 {vdd*b0}
vt1 t1s 0 {vdd*b1}
vt2 t2s 0 {vdd*b2}
vt3 t3s 0 {vdd*b3}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k

* DEVICES
xdiv vout 0 fb pgr pgf t0 t1 t2 t3 en fbb divider
xbias vin 0 vref en nb bias
xpg vin 0 vref pgr pgf nb pg_raw pgood
cfb fb 0 0.1p    $ amplifier input, estimated

.control
set num_threads=1

* TRIM SWEEP
* The string is linear, so the output that puts fb at vref is vref times the ratio found at 3 V.
* Results are kept in variables, because every op starts a new plot.
let code = 0
set lsb_min = 100
set lsb_max = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  set code_now = $&code
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  op
  let level = $&const.vref*v(vout)/v(fb)
  if $code_now = 0
    set vout_code0 = $&level
  end
  if $code_now = 8
    set vout_code8 = $&level
    let pgr_level = $&const.vref*v(vout)/v(pgr)
    let pgf_level = $&const.vref*v(vout)/v(pgf)
    let bleed_level = $&const.vref*v(vout)/v(fbb)
    let current = -i(vo)*1e6
    set pgr_level = $&pgr_level
    set pgf_level = $&pgf_level
    set bleed_level = $&bleed_level
    set idiv_ua = $&current
  end
  if $code_now = 15
    set vout_code15 = $&level
  end
  if $code_now > 0
    let step = level - $previous
    if step < $lsb_min
      set lsb_min = $&step
    end
    if step > $lsb_max
      set lsb_max = $&step
    end
  end
  set previous = $&level
  let code = $code_now + 1
end
let lsb_min_pct = $lsb_min/$vout_code8*100
let lsb_max_pct = $lsb_max/$vout_code8*100
let pgr_pct = $pgr_level/$vout_code8*100
let pgf_pct = $pgf_level/$vout_code8*100
let bleed_pct = $bleed_level/$vout_code8*100
echo "vout_code0 = $vout_code0"
echo "vout_code8 = $vout_code8"
echo "vout_code15 = $vout_code15"
echo "lsb_min_pct = $&lsb_min_pct"
echo "lsb_max_pct = $&lsb_max_pct"
echo "pgr_pct = $&pgr_pct"
echo "bleed_pct = $&bleed_pct"
echo "pgf_pct = $&pgf_pct"
echo "idiv_ua = $idiv_ua"

* FEED-FORWARD
* Largest deviation of the fb ratio up to 20 MHz from its DC value, at code 8.
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
ac dec 20 1k 20meg
let ratio = mag(v(fb))
let deviation = abs(ratio/ratio[0] - 1)
let ffwd_dev_pct = vecmax(deviation)*100
echo "ffwd_dev_pct = $&ffwd_dev_pct"
.endc
.end
