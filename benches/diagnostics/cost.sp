caval cost
* set-up, equations and peak memory of one whole-DAC run at mid-code: op and 200 us of transient

.include $ROOT/benches/include/dac.sp

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* code 512
.include $ROOT/benches/include/code512.sp

.save v(out) v(ready)

.control
op
tran 1u 200u 0 2u

* The counters cover the whole run, from reading the deck to the end of the transient.
rusage all
let last = length(time) - 1
let ready_end = v(ready)[last]
let out_end = v(out)[last]
echo "cost: ready $&ready_end V, output $&out_end V at the end"
.endc
.end
