caval model tree
* leakage of caval_mux2 across the window, and the path resistance of ten cells in series

* four cells with every signal terminal on the swept tap, two with each input selected,
* their ports through shared ammeters
xleak1 leak leak leak low high leak_nwell leak_pwell 0 caval_mux2
xleak2 leak leak leak high low leak_nwell leak_pwell 0 caval_mux2
xleak3 leak leak leak low high leak_nwell leak_pwell 0 caval_mux2
xleak4 leak leak leak high low leak_nwell leak_pwell 0 caval_mux2

* two cells with a0 on the swept tap and the off input a1 at either end of the window
xtop signal top ytop low high nwell pwell 0 caval_mux2
xbottom signal bottom ybottom low high nwell pwell 0 caval_mux2

* ten cells in series from the swept tap, a0 selected in each, a1 on the tap
xlevel1 signal signal level1 low high nwell pwell 0 caval_mux2
xlevel2 level1 signal level2 low high nwell pwell 0 caval_mux2
xlevel3 level2 signal level3 low high nwell pwell 0 caval_mux2
xlevel4 level3 signal level4 low high nwell pwell 0 caval_mux2
xlevel5 level4 signal level5 low high nwell pwell 0 caval_mux2
xlevel6 level5 signal level6 low high nwell pwell 0 caval_mux2
xlevel7 level6 signal level7 low high nwell pwell 0 caval_mux2
xlevel8 level7 signal level8 low high nwell pwell 0 caval_mux2
xlevel9 level8 signal level9 low high nwell pwell 0 caval_mux2
xlevel10 level9 signal level10 low high nwell pwell 0 caval_mux2

* KLU falls back to a transient on these picoampere currents, where Sparse converges directly
.options reltol=1e-6 sparse

* window ends, replaced by the string's own ends at run time
.param window_low=0.75 window_high=1.0

* Gate lines at the supply and at ground, as the code buffers drive them from vsw, which
* sits within a millivolt of vdd once the rail filter has settled.
vhigh high 0 {vdd}
vlow low 0 0

* wells on the window's ends, and the tap swept from one end to the other
vnwell nwell 0 {window_high}
vpwell pwell 0 {window_low}
vtop top 0 {window_high}
vbottom bottom 0 {window_low}
vposition position 0 0
bsignal signal 0 v = {window_low} + ({window_high} - {window_low}) * v(position) / 64

* ammeters of the four cells
vleak signal leak 0
vleak_nwell nwell leak_nwell 0
vleak_pwell leak_pwell pwell 0

* test current drawn through the ten cells
itest level10 0 10n

.control
save i(vleak) i(vleak_nwell) i(vleak_pwell) i(vtop) i(vbottom) v(signal) v(level10)

* sweep the tap across the window in 64 steps, which follow the junctions' bend near zero bias
dc vposition 0 64 1
let points = length(v(signal))
if points < 65
  echo "tree: error: the sweep stopped after $&points of 65 points"
  quit
end

* currents of one cell, positive into the tree from the tap and the n-well, out of it into the p-well
let path_ohm = (v(signal) - v(level10)) / 10n
let signal_drawn = i(vleak) / 4
let nwell_supplied = i(vleak_nwell) / 4
let pwell_absorbed = i(vleak_pwell) / 4
let top_drawn = -i(vtop)
let bottom_drawn = -i(vbottom)
setscale v(signal)
set wr_singlescale
wrdata tree.txt signal_drawn nwell_supplied pwell_absorbed top_drawn bottom_drawn path_ohm
echo "tree: wrote 65 points"
.endc
.end
