* ----------------------------------------------------------------------------------------------
* loader_lines.inc: loader and enable lines through kit buffers
* ----------------------------------------------------------------------------------------------
* Each line reaches the chip through 1 kOhm and 0.2 pF and a sg13g2_buf_2 on vdd_logic, and the
* loader's gate netlist drives the weight drivers directly, as it does on the chip.
Bd_clk d_clk 0 V = v(vdl_s) * v(clkq)
Bd_sdi d_sdi 0 V = v(vdl_s) * v(sdiq)
Bd_ld  d_ld  0 V = v(vdl_s) * v(ldq)
Bd_rst d_rst 0 V = v(vdl_s) * v(rstq)
Bd_en  d_en  0 V = v(vdl_s) * v(enq)
Rd_clk d_clk r_clk 1k
Rd_sdi d_sdi r_sdi 1k
Rd_ld  d_ld  r_ld  1k
Rd_rst d_rst r_rst 1k
Rd_en  d_en  r_en  1k
Cd_clk r_clk 0 0.2p
Cd_sdi r_sdi 0 0.2p
Cd_ld  r_ld  0 0.2p
Cd_rst r_rst 0 0.2p
Cd_en  r_en  0 0.2p
xb_clk clk   r_clk vdd_logic 0 sg13g2_buf_2
xb_sdi sdi   r_sdi vdd_logic 0 sg13g2_buf_2
xb_ld  ld    r_ld  vdd_logic 0 sg13g2_buf_2
xb_rst rst_n r_rst vdd_logic 0 sg13g2_buf_2
xb_en  en    r_en  vdd_logic 0 sg13g2_buf_2

* loader, gate netlist from the flow (w8 is the sign)
xload clk rst_n sdi ld s m7 m6 m5 m4 m3 m2 m1 m0 vdd_logic 0 mul_loader_gates
