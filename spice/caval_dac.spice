* caval_dac

.subckt caval_dac vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 trim_lo5 trim_lo6
+ trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_hi5 trim_hi6 ready out

* filtered rail for the code buffers
xrail vdd vsw vss caval_rail

* code buffers
xbuf0 code0 s0 sb0 vsw vss caval_codebuf
xbuf1 code1 s1 sb1 vsw vss caval_codebuf
xbuf2 code2 s2 sb2 vsw vss caval_codebuf
xbuf3 code3 s3 sb3 vsw vss caval_codebuf
xbuf4 code4 s4 sb4 vsw vss caval_codebuf
xbuf5 code5 s5 sb5 vsw vss caval_codebuf
xbuf6 code6 s6 sb6 vsw vss caval_codebuf
xbuf7 code7 s7 sb7 vsw vss caval_codebuf
xbuf8 code8 s8 sb8 vsw vss caval_codebuf
xbuf9 code9 s9 sb9 vsw vss caval_codebuf

* trim word buffers, their inverted outputs on the ladder's switch gates
xlobuf0 trim_lo0 lo_s0 gate_lo0 vsw vss caval_codebuf
xlobuf1 trim_lo1 lo_s1 gate_lo1 vsw vss caval_codebuf
xlobuf2 trim_lo2 lo_s2 gate_lo2 vsw vss caval_codebuf
xlobuf3 trim_lo3 lo_s3 gate_lo3 vsw vss caval_codebuf
xlobuf4 trim_lo4 lo_s4 gate_lo4 vsw vss caval_codebuf
xlobuf5 trim_lo5 lo_s5 gate_lo5 vsw vss caval_codebuf
xlobuf6 trim_lo6 lo_s6 gate_lo6 vsw vss caval_codebuf
xhibuf0 trim_hi0 hi_s0 gate_hi0 vsw vss caval_codebuf
xhibuf1 trim_hi1 hi_s1 gate_hi1 vsw vss caval_codebuf
xhibuf2 trim_hi2 hi_s2 gate_hi2 vsw vss caval_codebuf
xhibuf3 trim_hi3 hi_s3 gate_hi3 vsw vss caval_codebuf
xhibuf4 trim_hi4 hi_s4 gate_hi4 vsw vss caval_codebuf
xhibuf5 trim_hi5 hi_s5 gate_hi5 vsw vss caval_codebuf
xhibuf6 trim_hi6 hi_s6 gate_hi6 vsw vss caval_codebuf

* ladder, string and tree
xcore vref vss s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 tap
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0
+ gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_core

* bias and unity-gain buffer
xbias ibias ready hold vsw vref vdd vss caval_bias
xota tap buffer buffer ibias hold ready vdd vss caval_ota

* post-filter
xfilter buffer out vss caval_filter

* start the buffer and the filter at mid-window, because from zero the whole DAC needs gmin stepping
.nodeset v(tap)=0.875 v(buffer)=0.875 v(out)=0.875

* estimated top-level wiring
cwtap tap vss 50f
cwbias ibias vss 50f
cwbuffer buffer vss 50f
cwout out vss 100f

.ends
