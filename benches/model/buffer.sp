caval model buffer
* bias, unity-gain buffer and post-filter on the regulator's pin, input swept across the window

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

* outputs are read to 1 nV
.options reltol=1e-7 vntol=1e-9

* window ends, replaced by the string's own ends at run time
.param window_low=0.75 window_high=1.0

* supply, and the tap swept from one end of the window to the other in 16 steps
vdd vdd 0 {vdd}

* the code buffers' rail and the reference, which the bias checks before it releases the buffer
vsw vsw 0 {vdd}
vref vref 0 {vref}
vposition position 0 0
bsource source 0 v = {window_low} + ({window_high} - {window_low}) * v(position) / 16
vinput source path dc 0 ac 1

* The input reaches the buffer through a resistance like the tree's path and starts at
* mid-window with the buffer, as the tree's output does in caval_dac. Driven straight from the
* source, the input starts up to 125 mV from the buffer and needs gmin stepping at ss_cold.
rpath path input 10k
.nodeset v(input)=0.875 v(buffer)=0.875 v(out)=0.875

* start values of the blocks
.include $ROOT/benches/include/start_blocks.sp

.control
save v(input) v(buffer) v(out) v(ready) v(ibias) v(vdd) i(vinput)

* transfer across the window
dc vposition 0 16 1
let points = length(v(out))
if points < 17
  echo "buffer: error: the sweep stopped after $&points of 17 points"
  quit
end

* check the bias is up at every point
let lowest_ready = minimum(v(ready) / v(vdd))
let lowest_bias = minimum(v(ibias))
echo "buffer: ready at least $&lowest_ready of vdd, bias gate at least $&lowest_bias V"
if lowest_ready < 0.9
  echo "buffer: error: bias is not up"
  quit
end
if lowest_bias < 0.3
  echo "buffer: error: no bias current"
  quit
end

* input, buffer, output and input current at each point
let input_current = i(vinput)
setscale v(input)
set wr_singlescale
wrdata buffer.txt v(buffer) v(out) input_current
echo "buffer: wrote 17 points"

* filter response at 100 Hz, well below its corner, at mid-window
alter vposition dc = 8
ac lin 1 100 100
let ratio = v(buffer) / v(out)
let real_part = real(ratio)
let imaginary_part = imag(ratio)
let item = vector(2)
let filter = vector(2)
let filter[0] = real_part
let filter[1] = imaginary_part
setscale item
wrdata filter.txt filter
echo "buffer: wrote the filter response"
.endc
.end
