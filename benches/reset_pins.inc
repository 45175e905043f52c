* logic pins held with RST_N low, so the IP stays in mode 00

vrst rst_src 0 0
rrst rst_src rst_n 1k
vclk clk_src 0 0
rclk clk_src clk 1k
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 1k
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 1k
