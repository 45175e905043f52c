* Asymmetric passive two-port with 50 fF port pads, sparam runs
vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50
cpad1 p1 0 50f
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50
cpad2 p2 0 50f

* pi pad with a series resistor on the port 2 side
rshunt1 p1 0 150
rseries p1 mid 37
rshunt2 mid 0 150
rextra mid p2 20

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 20 0.1G 20G
wrdata sparam_port1.dat v(p1) v(p2) v(src1) v(src2)
alter vport1 acmag=0
alter vport2 acmag=2
ac dec 20 0.1G 20G
wrdata sparam_port2.dat v(p1) v(p2) v(src1) v(src2)
.endc

.end
