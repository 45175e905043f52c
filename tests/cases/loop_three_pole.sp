* Two three-pole loops of controlled sources, broken for double injection
.subckt loop fwd ret gain=40
* forward side loads the break with 1 kohm and 0.2 pF
rin fwd 0 1k
cin fwd 0 0.2p
einv n1 0 fwd 0 {-gain}
rp1 n1 n2 1k
cp1 n2 0 2p
ebuf1 n3 0 n2 0 1
rp2 n3 n4 1k
cp2 n4 0 0.01p
ebuf2 n5 0 n4 0 1
* return side drives the break through 300 ohm
rout n5 ret 300
.ends

* input loop: series source vinji, shunt source iinji, ammeters vfwdi and vreti
xinput fi ri loop gain=40
vreti ni ri dc 0
vinji fji ni dc 0 ac 1
vfwdi fji fi dc 0
iinji 0 ni dc 0 ac 0

* output loop, less gain
xoutput fo ro loop gain=20
vreto no ro dc 0
vinjo fjo no dc 0 ac 1
vfwdo fjo fo dc 0
iinjo 0 no dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 20 0.01G 100G
let v_fwd = v(fi)
let v_ret = v(ri)
wrdata loop_input_v.dat v_fwd v_ret
let v_fwd = v(fo)
let v_ret = v(ro)
wrdata loop_output_v.dat v_fwd v_ret

alter vinji acmag=0
alter iinji acmag=1
alter vinjo acmag=0
alter iinjo acmag=1
ac dec 20 0.01G 100G
let i_fwd = i(vfwdi)
let i_ret = i(vreti)
wrdata loop_input_i.dat i_fwd i_ret
let i_fwd = i(vfwdo)
let i_ret = i(vreto)
wrdata loop_output_i.dat i_fwd i_ret
.endc

.end
