* 50 MHz control clock and reset through 50 ohm, VDD levels, 200 ps edges

vclk clk_src 0 pulse(0 {vdd_dig} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd_dig})
rrst rst_src rst_n 50
