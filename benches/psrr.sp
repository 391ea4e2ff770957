caval psrr
* rejection of the 1.8 V rail at mid-code, one vdd source on every vdd pin

.include $ROOT/benches/include/dac.sp

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

* The ac analysis solves its own operating point, which keepopinfo keeps as a plot for the
* checks, so no separate op is solved.
.options keepopinfo

* supply with the ripple, reference
vdd vdd 0 dc {vdd} ac 1
vref vref 0 {vref}

* code 512
.include $ROOT/benches/include/code512.sp

.save v(out) v(ready) v(xdac.ibias) v(vdd)

.control

* gain from the rail to the pin
ac dec 20 1 10meg
set sweep = $curplot

* check the bias was up and the output sat at mid-code, on the analysis's own operating point
setplot previous
let error = abs(v(out) - 0.875)
echo "psrr: ready $&v(ready) V, bias gate $&v(xdac.ibias) V, output error $&error V"
if v(ready) < 0.9 * v(vdd)
  echo "psrr: error: bias is not up"
  quit
end
if v(xdac.ibias) < 0.3
  echo "psrr: error: no bias current"
  quit
end
if error > 5e-3
  echo "psrr: error: output is not at mid-code"
  quit
end

* worst gain over the sweep
setplot $sweep
let gain = db(v(out))
let worst = vecmax(gain)
let psrr = -worst
echo "psrr_db = $&psrr"

* gain against frequency for the datasheet
wrdata psrr.txt gain
.endc
.end
