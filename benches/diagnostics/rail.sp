caval rail coupling
* ac from vdd to tap 512 and to the tree output, vsw joined to vdd and then filtered

.include $ROOT/build/caval_tree.spice
.include $ROOT/build/caval_core.spice

* supply with the ripple, reference
vdd vdd 0 dc {vdd} ac 1
vref vref 0 {vref}

* code 512 through the bench's source impedance, shared by both copies
rcode9 vdd code9 1k
rcode 0 code0 1k

* copy A: buffers and n-wells straight on vdd
vjoin vdd vswa 0
xbufa0 code0 sa0 sba0 vswa 0 caval_codebuf
xbufa1 code0 sa1 sba1 vswa 0 caval_codebuf
xbufa2 code0 sa2 sba2 vswa 0 caval_codebuf
xbufa3 code0 sa3 sba3 vswa 0 caval_codebuf
xbufa4 code0 sa4 sba4 vswa 0 caval_codebuf
xbufa5 code0 sa5 sba5 vswa 0 caval_codebuf
xbufa6 code0 sa6 sba6 vswa 0 caval_codebuf
xbufa7 code0 sa7 sba7 vswa 0 caval_codebuf
xbufa8 code0 sa8 sba8 vswa 0 caval_codebuf
xbufa9 code9 sa9 sba9 vswa 0 caval_codebuf
xcorea vref 0 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 sba9 sba8 sba7 sba6 sba5 sba4 sba3 sba2 sba1 sba0 ya
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core
cya ya 0 0.6p

* copy B: through caval_rail
xrail vdd vswb 0 caval_rail
.nodeset v(vswb)={vdd}
xbufb0 code0 sb0 sbb0 vswb 0 caval_codebuf
xbufb1 code0 sb1 sbb1 vswb 0 caval_codebuf
xbufb2 code0 sb2 sbb2 vswb 0 caval_codebuf
xbufb3 code0 sb3 sbb3 vswb 0 caval_codebuf
xbufb4 code0 sb4 sbb4 vswb 0 caval_codebuf
xbufb5 code0 sb5 sbb5 vswb 0 caval_codebuf
xbufb6 code0 sb6 sbb6 vswb 0 caval_codebuf
xbufb7 code0 sb7 sbb7 vswb 0 caval_codebuf
xbufb8 code0 sb8 sbb8 vswb 0 caval_codebuf
xbufb9 code9 sb9 sbb9 vswb 0 caval_codebuf

* trim gates of both copies, from copy B's rail
vtrimrail vswb vsw 0
.include $ROOT/benches/include/trim_reset.sp

xcoreb vref 0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 sbb9 sbb8 sbb7 sbb6 sbb5 sbb4 sbb3 sbb2 sbb1 sbb0 yb
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core
cyb yb 0 0.6p

.control
op
echo "rail: taps $&v(xcorea.tap_512_) V and $&v(xcoreb.tap_512_) V, vsw $&v(vswb) V"
ac dec 20 1 10meg

* worst gain from vdd and the gain at 1 kHz, for each copy
let joined_tap = db(v(xcorea.tap_512_))
let joined_y = db(v(ya))
let filtered_tap = db(v(xcoreb.tap_512_))
let filtered_y = db(v(yb))
let worst = vecmax(joined_tap)
echo "joined_tap_db = $&worst"
let worst = vecmax(joined_y)
echo "joined_y_db = $&worst"
let worst = vecmax(filtered_tap)
echo "filtered_tap_db = $&worst"
let worst = vecmax(filtered_y)
echo "filtered_y_db = $&worst"
meas ac joined_y_1k_db find joined_y at=1k
meas ac filtered_y_1k_db find filtered_y at=1k
.endc
.end
