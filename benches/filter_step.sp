caval filter step
* the post-filter alone, full-scale step up and down, settling to 0.5 LSB

.options reltol=1e-5 num_threads=1

xfilter in out 0 caval_filter

* ideal buffer output: 0.75 V to 1.0 V at 100 us, back at 5.1 ms, 1 ns edges
vin in 0 pwl(0 0.75 100u 0.75 100.001u 1.0 5.1m 1.0 5.100001m 0.75)

* regulator pin
cpin out 0 20p
rpin out 0 1g

.save v(out)

.control

* Steps of up to 10 us follow the filter's time constant of about 170 us.
tran 1u 10.1m 0 10u
let points = length(time)
echo "filter_step: $&points time points"

* The last point outside the band is read on a 1 us grid, interpolated linearly between the
* solver's points, so the time resolves to 1 us whatever the step.
linearize v(out)

* final values 5 ms after each edge, about 29 time constants, band of 0.5 LSB
let band = 122.07e-6
meas tran high find v(out) at=5.099m
meas tran low find v(out) at=10.09m
let rising = (time gt 100u) * (time lt 5.099m) * (abs(v(out) - high) gt band) * (time - 100u)
let falling = (time gt 5.1m) * (abs(v(out) - low) gt band) * (time - 5.1m)
let up_ms = vecmax(rising) * 1e3
let down_ms = vecmax(falling) * 1e3
echo "filter_step: rising $&up_ms ms to $&high V, falling $&down_ms ms to $&low V"

* both edges must have left the band, or the step never reached the filter
let swing = high - low
if swing < 0.2
  echo "filter_step: error: output swing $&swing V"
  quit
end
let worst = up_ms
if down_ms > up_ms
  let worst = down_ms
end
echo "settle_ms = $&worst"
.endc
.end
