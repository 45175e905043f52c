* Nodes of the headroom bench's VCE probes, saved by the powerup and iref_off benches;
* included in their control blocks, each of which adds its own nodes
set vce_nodes = ( v(xdut.xip.idet) v(xdut.xip.mid) v(xdut.xip.vb1) v(xdut.xip.vb2) v(xdut.xip.xbias.ch1) v(xdut.xip.xbias.nref1) v(xdut.xip.xbias.cr1) v(xdut.xip.xbias.cr2) v(xdut.xip.xbias.cr3) v(xdut.xip.xbias.dd1) v(xdut.xip.xbias.dd2) v(xdut.xip.xbias.edet) v(xdut.xip.xbias.er1) v(xdut.xip.xbias.er2) v(xdut.xip.xbias.er3) v(xdut.xip.xbias.ew) v(xdut.xip.xbias.na) v(xdut.xip.xbias.wb) v(xdut.xip.xdet.col_det) v(xdut.xip.xdet.emit_det) v(xdut.xip.xdet.emit_ref) v(xdut.xip.xdet.mirror) v(xdut.xip.xin.c1) v(xdut.xip.xin.e1) v(xdut.xip.xout.b3) v(xdut.xip.xout.c2) v(xdut.xip.xout.c3) v(xdut.xip.xout.e3) v(xdut.xip.xout.out) )
