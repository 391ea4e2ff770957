caval noise
* output noise at mid-code from .noise, filter kT/C included

.include $ROOT/benches/include/dac.sp

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

* KLU does not support .noise. The noise analysis solves its own operating point, which
* keepopinfo keeps as a plot for the checks, so no separate op is solved.
.options sparse keepopinfo

* supply, and the reference as the noise input source
vdd vdd 0 {vdd}
vref vref 0 dc {vref} ac 1

* code 512
.include $ROOT/benches/include/code512.sp

.control

* integrated output noise, 1 Hz to 10 MHz
noise v(out) vref dec 5 1 10meg 1

* check the bias was up and the output sat at mid-code, on the analysis's own operating point
setplot op1
let error = abs(v(out) - 0.875)
echo "noise: ready $&v(ready) V, bias gate $&v(xdac.ibias) V, output error $&error V"
if v(ready) < 0.9 * v(vdd)
  echo "noise: error: bias is not up"
  quit
end
if v(xdac.ibias) < 0.3
  echo "noise: error: no bias current"
  quit
end
if error > 5e-3
  echo "noise: error: output is not at mid-code"
  quit
end

setplot noise2
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
setplot noise1
let density = onoise_spectrum[0] * 1e9
echo "density_1hz_nv = $&density"

* output density for the datasheet
wrdata noise.txt onoise_spectrum
.endc
.end
