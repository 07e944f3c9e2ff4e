* SYSTEM CLOCK
Rsource_clk clk_src clk_in 200
Xclk_buf1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__clkbuf_4
Xclk_buf2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16
Cwire_clk clk 0 50f
