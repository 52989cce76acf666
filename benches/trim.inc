* PRODUCTION TRIM
* One code is chosen at 27 C, 1.8 V and 1 mA from a run at code 8, and is then held. The run starts
* from the held state that the fixture sets up with vsel = 0, so the loop has settled by 8 us.
* reset keeps the mismatch draw and restores the corner's temperature for the bench's own run,
* which starts from power-down.
.control
set num_threads=1
save v(vout) v(vin) v(ready) v(pgood) v(en) i(vvin) v(xdut.pg_raw) v(xdut.fb) v(xdut.ssref) v(xdut.regulate)
option temp=27
tran 1n 9u 0 2n
meas tran tregulate when v(xdut.regulate)=0.9 rise=1
meas tran vtrim avg v(vout) from=8u to=9u
meas tran vearly avg v(vout) from=8u to=8.4u
meas tran vlate avg v(vout) from=8.6u to=9u
if tregulate > tload
  echo "Error: regulate came after the trim load"
end
if abs(vlate - vearly) > 0.5m
  echo "Error: the output was still moving in the trim window"
end

* CODE NEAREST 3.00 V
* Output at each code over the output at code 8, from the divider's block bench at tt. The step
* grows from 0.45% at code 0 to 0.58% at code 15, so a fixed step can miss the nearest code.
compose ratio values 0.96177 0.96629 0.97088 0.97556 0.98028 0.98512 0.99003 0.99503 1.00000 1.00518 1.01044 1.01581 1.02124 1.02680 1.03245 1.03822
let error = abs(vtrim*ratio - 3.0)
let code = 0
let index = 1
while index < 16
  if error[index] < error[code]
    let code = index
  end
  let index = index + 1
end

let untrimmed = 100*(vtrim - 3.0)/3.0
let regulatetime = tregulate*1e6
echo "trim_regulate_us = $&regulatetime"
echo "untrimmed_pct = $&untrimmed"
set trimcode = "$&code"
echo "trim_code = $trimcode"
alterparam code = $trimcode
alterparam vsel = 1
reset
.endc
