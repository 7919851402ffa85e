* ----------------------------------------------------------------------------------------------
* weight_logic.inc: weight and enable lines through kit buffers
* ----------------------------------------------------------------------------------------------
* Each line reaches the multiplier through 1 kOhm and 0.2 pF and a sg13g2_buf_2. The code -0.5
* stands for negative zero (s = 1, m = 0), which the code sweep passes through so that the sign
* and the magnitude never switch at the same point.
* weight on node code, decoded at the logic level
Bd_s  d_s  0 V = v(vdl_s) * (v(code) < -0.25 ? 1 : 0)
Bd_7  d_7  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/128) - 2*floor((abs(v(code))+0.25)/256))
Bd_6  d_6  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/64)  - 2*floor((abs(v(code))+0.25)/128))
Bd_5  d_5  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/32)  - 2*floor((abs(v(code))+0.25)/64))
Bd_4  d_4  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/16)  - 2*floor((abs(v(code))+0.25)/32))
Bd_3  d_3  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/8)   - 2*floor((abs(v(code))+0.25)/16))
Bd_2  d_2  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/4)   - 2*floor((abs(v(code))+0.25)/8))
Bd_1  d_1  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/2)   - 2*floor((abs(v(code))+0.25)/4))
Bd_0  d_0  0 V = v(vdl_s) * (floor((abs(v(code))+0.25)/1)   - 2*floor((abs(v(code))+0.25)/2))
Bd_en d_en 0 V = v(vdl_s) * (v(enq) > 0.5 ? 1 : 0)
Rd_s  d_s  r_s  1k
Rd_7  d_7  r_7  1k
Rd_6  d_6  r_6  1k
Rd_5  d_5  r_5  1k
Rd_4  d_4  r_4  1k
Rd_3  d_3  r_3  1k
Rd_2  d_2  r_2  1k
Rd_1  d_1  r_1  1k
Rd_0  d_0  r_0  1k
Rd_en d_en r_en 1k
Cd_s  r_s  0 0.2p
Cd_7  r_7  0 0.2p
Cd_6  r_6  0 0.2p
Cd_5  r_5  0 0.2p
Cd_4  r_4  0 0.2p
Cd_3  r_3  0 0.2p
Cd_2  r_2  0 0.2p
Cd_1  r_1  0 0.2p
Cd_0  r_0  0 0.2p
Cd_en r_en 0 0.2p
xb_s  s  r_s  vdd_logic 0 sg13g2_buf_2
xb_7  m7 r_7  vdd_logic 0 sg13g2_buf_2
xb_6  m6 r_6  vdd_logic 0 sg13g2_buf_2
xb_5  m5 r_5  vdd_logic 0 sg13g2_buf_2
xb_4  m4 r_4  vdd_logic 0 sg13g2_buf_2
xb_3  m3 r_3  vdd_logic 0 sg13g2_buf_2
xb_2  m2 r_2  vdd_logic 0 sg13g2_buf_2
xb_1  m1 r_1  vdd_logic 0 sg13g2_buf_2
xb_0  m0 r_0  vdd_logic 0 sg13g2_buf_2
xb_en en r_en vdd_logic 0 sg13g2_buf_2
