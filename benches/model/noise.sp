caval model noise
* noise of the bias and buffer referred to the buffer's input, and at the pin, at mid-window

* bias, buffer and post-filter, in caval_dac's order
xbias ibias ready hold vsw vref vdd 0 caval_bias
xota input buffer buffer ibias hold ready vdd 0 caval_ota
xfilter buffer out 0 caval_filter

* estimated top-level wiring, as in caval_dac
cwtap input 0 50f
cwbias ibias 0 50f
cwbuffer buffer 0 50f
cwout out 0 100f

* regulator's reference pin
cpin out 0 20p
rpin out 0 1g

* the small-signal analysis linearises an operating point read to 1 uV
.options reltol=1e-6

* KLU does not support .noise
.options sparse

* window ends, replaced by the string's own ends at run time
.param window_low=0.75 window_high=1.0

* supply, and a noiseless source at mid-window in place of the tap
vdd vdd 0 {vdd}

* the code buffers' rail and the reference, which the bias checks before it releases the buffer
vsw vsw 0 {vdd}
vref vref 0 {vref}
vinput input 0 dc {(window_low + window_high) / 2} ac 1

* start the buffer and the filter at mid-window, as caval_dac does
.nodeset v(buffer)=0.875 v(out)=0.875

* start values of the blocks
.include $ROOT/benches/include/start_blocks.sp

.control
op

* check the bias is up
echo "noise: ready $&v(ready) V, bias gate $&v(ibias) V"
if v(ready) < 0.9 * v(vdd)
  echo "noise: error: bias is not up"
  quit
end
if v(ibias) < 0.3
  echo "noise: error: no bias current"
  quit
end

* buffer noise referred to its input, then the noise at the pin
noise v(buffer) vinput dec 10 1 10meg 1
setplot noise1
let buffer_density = inoise_spectrum
noise v(out) vinput dec 10 1 10meg 1
setplot noise3
let buffer_density = noise1.buffer_density
let output_density = onoise_spectrum
let points = length(frequency)
if points < 71
  echo "noise: error: $&points frequencies, expected 71"
  quit
end
wrdata noise.txt buffer_density output_density
echo "noise: wrote $&points frequencies"
.endc
.end
