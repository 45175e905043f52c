* Loop gain of both feedback loops by double injection, 0.01 to 100 GHz, normal mode
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reset_pins.inc

rport1 p1 0 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 fb1o fb1i fb2o fb2i uwb_lna_probe

* input loop broken between its feedback capacitor and Q1's base
vret_in fb1o_j fb1o dc 0
vinj_in fb1i_j fb1o_j dc 0 ac 1
vfwd_in fb1i_j fb1i dc 0
iinj_in 0 fb1o_j dc 0 ac 0

* output loop broken between its feedback capacitor and Q2's base
vret_out fb2o_j fb2o dc 0
vinj_out fb2i_j fb2o_j dc 0 ac 0
vfwd_out fb2i_j fb2i dc 0
iinj_out 0 fb2o_j dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

ac dec 50 0.01G 100G
let v_fwd = v(fb1i)
let v_ret = v(fb1o)
wrdata loop_input_v.dat v_fwd v_ret
alter vinj_in acmag=0
alter iinj_in acmag=1
ac dec 50 0.01G 100G
let i_fwd = i(vfwd_in)
let i_ret = i(vret_in)
wrdata loop_input_i.dat i_fwd i_ret

alter iinj_in acmag=0
alter vinj_out acmag=1
ac dec 50 0.01G 100G
let v_fwd = v(fb2i)
let v_ret = v(fb2o)
wrdata loop_output_v.dat v_fwd v_ret
alter vinj_out acmag=0
alter iinj_out acmag=1
ac dec 50 0.01G 100G
let i_fwd = i(vfwd_out)
let i_ret = i(vret_out)
wrdata loop_output_i.dat i_fwd i_ret
.endc
.end
