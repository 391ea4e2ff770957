caval current
* idle supply current at mid-code, averaged over a transient

.include $ROOT/benches/include/dac.sp

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code 512
.include $ROOT/benches/include/code512.sp

.save v(out) v(ready) v(xdac.ibias) v(vdd) i(vdd) i(vref)

.control
tran 1u 200u 0 2u

* check the bias is up through the whole run
let last = length(time) - 1
echo "current: ready $&v(ready)[last] V, bias gate $&v(xdac.ibias)[last] V"
if vecmin(v(ready)) < 0.9 * v(vdd)[last]
  echo "current: error: bias is not up"
  quit
end
if vecmin(v(xdac.ibias)) < 0.3
  echo "current: error: no bias current"
  quit
end

* average over the last 100 us
meas tran supply avg i(vdd) from=100u to=200u
meas tran reference avg i(vref) from=100u to=200u
let idd = -supply * 1e6
let iref = -reference * 1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&iref"
.endc
.end
