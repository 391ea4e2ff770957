* trim words at reset (bottom 62, top 49) on the core's switch gates, through code buffers on vsw
xlobuf0 0 lo_s0 gate_lo0 vsw 0 caval_codebuf
xlobuf1 vdd lo_s1 gate_lo1 vsw 0 caval_codebuf
xlobuf2 vdd lo_s2 gate_lo2 vsw 0 caval_codebuf
xlobuf3 vdd lo_s3 gate_lo3 vsw 0 caval_codebuf
xlobuf4 vdd lo_s4 gate_lo4 vsw 0 caval_codebuf
xlobuf5 vdd lo_s5 gate_lo5 vsw 0 caval_codebuf
xlobuf6 0 lo_s6 gate_lo6 vsw 0 caval_codebuf
xhibuf0 vdd hi_s0 gate_hi0 vsw 0 caval_codebuf
xhibuf1 0 hi_s1 gate_hi1 vsw 0 caval_codebuf
xhibuf2 0 hi_s2 gate_hi2 vsw 0 caval_codebuf
xhibuf3 0 hi_s3 gate_hi3 vsw 0 caval_codebuf
xhibuf4 vdd hi_s4 gate_hi4 vsw 0 caval_codebuf
xhibuf5 vdd hi_s5 gate_hi5 vsw 0 caval_codebuf
xhibuf6 0 hi_s6 gate_hi6 vsw 0 caval_codebuf
