* INPUT PINS, d_cosim benches
* A logic driver's output resistance. The pins end in adc_bridge, which loads nothing. Kit
* buffers here left the fine figure 0.07 LSB off its value at a 0.5 ns step
* (doc/failures/fine-time-grid.md).
rpin_clk clk_src clk 1k
rpin_rst_n rst_n_src rst_n 1k
rpin_pd pd_src pd 1k
rpin_upd upd_src upd 1k
rpin_d0 d0_src d0 1k
rpin_d1 d1_src d1 1k
rpin_d2 d2_src d2 1k
rpin_d3 d3_src d3 1k
rpin_d4 d4_src d4 1k
rpin_d5 d5_src d5 1k
rpin_d6 d6_src d6 1k
rpin_d7 d7_src d7 1k
rpin_d8 d8_src d8 1k
rpin_d9 d9_src d9 1k
