* caval_dac

.subckt caval_dac vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready out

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

* ladder, string and tree
xcore vref vss s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 tap caval_core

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
